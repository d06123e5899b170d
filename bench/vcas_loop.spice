* qualinea vcas regulator loop gain, broken at the main mirror cascode gate

.include ../netlist/qualinea_core.spice
.include ../netlist/qualinea_input.spice
.include ../netlist/qualinea_bias.spice
.include ../netlist/qualinea_auxbias.spice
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
ldrain_p vdd drain_p 4.25n
ldrain_n vdd drain_n 4.25n
ccomparator icmp 0 0.1p

* Middlebrook injection at the mirror cascode gate. That gate is a few tens of
* fF, while vcas carries its decoupling, so the break loads nothing.
vinject vcas_gate vcas dc 0 ac 1

.option reltol=1e-5

.control
set num_threads=1
ac dec 40 10k 10g
let loop = -v(vcas)/v(vcas_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let peak_db = vecmax(loop_db)
meas ac dc_db find loop_db at=10k
echo loop_dc_db = $&dc_db

* Where the target lies above the supply (slow corner, 1.08 V) the pass device
* is in triode and the amplifier is steered to one side, so the loop gain stays
* below 0 dB at every frequency. Such a loop cannot ring, and it is given 180.
if peak_db < 0
  echo note: loop gain below 0 dB at every frequency, peak $&peak_db dB
  echo phase_margin_deg = 180
  quit 0
end

let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  echo error: no unity crossing of the loop gain
  quit 1
end
meas ac phase_deg find loop_deg at=unity_hz
let unity_mhz = unity_hz/1e6
let margin_deg = 180 + phase_deg
echo loop_unity_mhz = $&unity_mhz
echo phase_margin_deg = $&margin_deg
.endc

.end
