* qualinea core alone: main-device transconductance at 2.4 GHz, drains AC-grounded

.include ../netlist/qualinea_core.spice

.param main_current=8.5m
.param gate_start=0.8

vsupply vdd 0 {vdd}
vdrain_p vdd drain_p 0
vdrain_n vdd drain_n 0
vcas cas 0 1.1
vaux_p aux_p 0 0.37
vaux_n aux_n 0 0.37

* replica fed from the bench, with the bias block's 0.3 V shift from rep_fb down to rep
irep vdd rep_fb 75u
vshift rep_fb rep 0.3

* We hold the p main device at its running current with a DC servo. The n main device stays off,
* so drain_n carries the n auxiliary current alone and stands in for the p auxiliary share.
bservo servo 0 v = min(max({gate_start} + 1e4*({main_current} - (i(vdrain_p) - i(vdrain_n))), 0.4), 1.1)
lservo servo gate_p 1
vsignal signal 0 dc 0 ac 1
csignal signal gate_p 1
vgate_n gate_n 0 0

xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas cas rep rep_fb 0 qualinea_core

.nodeset v(gate_p)={gate_start}
.option reltol=1e-5

.control
set num_threads=1
op
let main_ma = 1000*(i(vdrain_p) - i(vdrain_n))
let gate_v = v(gate_p)
echo main_current_ma = $&main_ma
echo main_gate_v = $&gate_v
ac lin 1 2.4g 2.4g
let gm_ms = 1000*abs(i(vdrain_p))
echo main_gm_ms = $&gm_ms
.endc

.end
