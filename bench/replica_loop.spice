* qualinea replica loop gain, broken at the replica gate

.include ../netlist/qualinea_core.spice
.include ../netlist/qualinea_input.spice
.include ../netlist/qualinea_bias.spice
.include ../netlist/qualinea_auxbias.spice
.include ../netlist/qualinea_match.spice
.include host.spice

.param trim_search=0

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50

* the blocks of the loop, wired as in the analog top, drains on the output match and load
xbias vdd 0 iref bias_on cas_on vb_raw vb_main vcas vcas cas pbias nbias icmp qualinea_bias
xauxbias vdd 0 pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xinput rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux 0 qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep_gate rep_fb 0 qualinea_core
xmatch vdd 0 drain_p drain_n rfout_p rfout_n qualinea_match
xload rfout_p rfout_n 0 host_load
ccomparator icmp 0 0.1p

* Middlebrook injection in series with the replica gate. The gate side is
* about 0.1 pF, the amplifier side carries xcrep and the Miller capacitor, so
* the break loads nothing.
vinject rep_gate rep dc 0 ac 1

.option reltol=1e-5

.control
set num_threads=1
ac dec 20 0.1 20g

* loop margins
* The loop gain starts positive and real, and falls through 0 dB once. A loop
* that never reaches 0 dB, or one that starts with the wrong sign, is an error
* and not a margin. Above a few GHz the loop is a capacitive divider whose
* phase turns back towards 0, so where the phase never reaches -180 degrees the
* gain margin is unbounded and the least phase above unity is printed instead.
let loop = -v(rep)/v(rep_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_db = loop_db[0]
if real(loop[0]) <= 0
  echo error: the loop gain is not negative feedback at the lowest frequency
  quit 1
end
if dc_db <= 0
  echo error: no unity crossing, the loop gain is below 0 dB at the lowest frequency
  quit 1
end
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz <= 0
  echo error: no unity crossing of the loop gain
  quit 1
end
let phase_deg = 1e30
meas ac phase_deg find loop_deg at=unity_hz
if phase_deg > 1e29
  echo error: no loop phase at the unity frequency
  quit 1
end
let unity_mhz = unity_hz/1e6
let margin_deg = 180 + phase_deg
echo loop_dc_db = $&dc_db
echo loop_unity_mhz = $&unity_mhz
echo phase_margin_deg = $&margin_deg
let above = frequency ge unity_hz
let beyond = vecmax((loop_deg le -180)*above)
let before = vecmax((loop_deg le -180)*(1 - above))
if before > 0
  echo error: the loop phase reaches -180 degrees below the unity frequency
  quit 1
end
if beyond > 0
  meas ac cross_hz when loop_deg=-180 fall=1
  meas ac cross_db find loop_db at=cross_hz
  let gain_margin = -cross_db
  echo gain_margin_db = $&gain_margin
else
  let least_deg = 180 + vecmin(loop_deg + 1e6*(1 - above))
  if least_deg > margin_deg
    let least_deg = margin_deg
  end
  echo note: the loop phase stays above -180 degrees to the end of the sweep, so the gain margin is unbounded
  echo least_phase_margin_deg = $&least_deg
end
.endc

.end
