* qualinea vcas regulator loop gain, broken at the gate of the drain replica's cascode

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

* the blocks around the loop, wired as in the analog top, cascode gates connected
xbias vdd 0 iref bias_on cas_on vb_raw vb_main vcas vcas_gate cas pbias nbias icmp qualinea_bias
xauxbias vdd 0 pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xinput rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux 0 qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep rep_fb 0 qualinea_core
xmatch vdd 0 drain_p drain_n rfout_p rfout_n qualinea_match
xload rfout_p rfout_n 0 host_load
ccomparator icmp 0 0.1p

* Middlebrook injection at the replica cascode's gate. That gate is a few tens
* of fF, while vcas carries its decoupling, so the break loads nothing.
vinject vcas_gate vcas dc 0 ac 1

.option reltol=1e-5

.control
set num_threads=1

* drain error from a true operating point
optran 1 1 1 0 10u 0
op
let supply = 1e30
let supply = v(vdd)
if supply > 1e29
  echo error: operating point did not converge
  quit 1
end
let offset_p = (v(xcore.mid_p) - v(xbias.vref))*1e3
let offset_n = (v(xcore.mid_n) - v(xbias.vref))*1e3
let drain_error = abs(offset_p)
if abs(offset_n) > drain_error
  let drain_error = abs(offset_n)
end
echo drain_target_v = $&v(xbias.vref)
echo drain_offset_mv = $&offset_p
echo drain_error_mv = $&drain_error

ac dec 40 1 10g
let loop = -v(vcas)/v(vcas_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_db = loop_db[0]
echo loop_dc_db = $&dc_db

* A loop gain that never reaches 0 dB means the regulator has lost its gain,
* not that it is stable, so the run fails.
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  let peak_db = vecmax(loop_db)
  echo error: no unity crossing of the vcas loop gain, peak $&peak_db dB
  quit 1
end
let phase_deg = 1e30
meas ac phase_deg find loop_deg at=unity_hz
if phase_deg > 1e29
  echo error: no loop phase at the unity crossing
  quit 1
end
let unity_mhz = unity_hz/1e6
let margin_deg = 180 + phase_deg
echo loop_unity_mhz = $&unity_mhz
echo phase_margin_deg = $&margin_deg

* gain margin where the phase reaches -180 degrees; if it never does below
* 10 GHz, the attenuation at 10 GHz is a lower bound and is printed as such
let turn_hz = -1
meas ac turn_hz when loop_deg=-180 fall=1
if turn_hz < 0
  let top = length(loop_db) - 1
  let gain_margin = -loop_db[top]
  echo note: loop phase stays above -180 degrees to 10 GHz, gain margin is a lower bound
else
  let gain_margin = 1e30
  meas ac gain_margin find loop_db at=turn_hz
  if gain_margin > 1e29
    echo error: no loop gain at the -180 degree crossing
    quit 1
  end
  let gain_margin = -gain_margin
end
echo gain_margin_db = $&gain_margin
.endc

.end
