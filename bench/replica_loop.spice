* qualinea replica loop gain, broken at the replica gate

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

* the blocks of the loop, wired as in the analog top
xbias vdd 0 iref bias_on cas_on vb_raw vb_main vcas vcas cas pbias nbias icmp qualinea_bias
xauxbias vdd 0 pbias nbias bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xinput rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux 0 qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep_gate rep_fb 0 qualinea_core
ldrain_p vdd drain_p 4.25n
ldrain_n vdd drain_n 4.25n
ccomparator icmp 0 0.1p

* Middlebrook injection in series with the replica gate. The gate side is
* a few tens of fF, the ladder side carries xcrep, so the break loads nothing.
vinject rep_gate rep dc 0 ac 1

.option reltol=1e-5

.control
set num_threads=1
ac dec 40 10k 10g
let loop = -v(rep)/v(rep_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
meas ac dc_db find loop_db at=10k
let unity_mhz = unity_hz/1e6
let margin_deg = 180 + phase_deg
echo loop_dc_db = $&dc_db
echo loop_unity_mhz = $&unity_mhz
echo phase_margin_deg = $&margin_deg
.endc

.end
