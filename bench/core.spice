* qualinea core alone: transconductance of each main device at 2.4 GHz, drains AC-grounded

.include ../netlist/qualinea_core.spice

.param main_current=8.5m
.param gate_start=0.8
.param main_on=0
.param aux_share_p=0
.param aux_share_n=0

vsupply vdd 0 {vdd}
vdrain_p vdd drain_p 0
vdrain_n vdd drain_n 0
vcas cas 0 1.1
vaux_p aux_p 0 0.37
vaux_n aux_n 0 0.37

* replica fed from the bench, its cascode drain held 0.3 V above its gate
irep vdd rep_fb 75u
vshift rep_fb rep 0.3

* Both main devices run at once, each held at main_current by a DC servo on its drain current less
* its auxiliary share. The shares are read first with both main gates at 0 V (main_on=0).
bservo_p servo_p 0 v = {main_on}*min(max({gate_start} + 1e4*({main_current} + {aux_share_p} - i(vdrain_p)), 0.4), 1.1)
lservo_p servo_p gate_p 1
vsignal_p signal_p 0 dc 0 ac 1
csignal_p signal_p gate_p 1

bservo_n servo_n 0 v = {main_on}*min(max({gate_start} + 1e4*({main_current} + {aux_share_n} - i(vdrain_n)), 0.4), 1.1)
lservo_n servo_n gate_n 1
vsignal_n signal_n 0 dc 0 ac 0
csignal_n signal_n gate_n 1

vtarget target 0 {main_current}

xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas cas rep rep_fb 0 qualinea_core

.nodeset v(gate_p)={gate_start} v(gate_n)={gate_start}
.option reltol=1e-5

.control
set num_threads=1

* auxiliary shares
op
let share = i(vdrain_p)
set share_p = "$&share"
let share = i(vdrain_n)
set share_n = "$&share"
alterparam main_on = 1
alterparam aux_share_p = $share_p
alterparam aux_share_n = $share_n
reset

* both halves at their running current
op
let target_ma = 1000*v(target)
let aux_p_ma = 1000*$share_p
let aux_n_ma = 1000*$share_n
let main_p_ma = 1000*i(vdrain_p) - aux_p_ma
let main_n_ma = 1000*i(vdrain_n) - aux_n_ma
echo aux_share_p_ma = $&aux_p_ma
echo aux_share_n_ma = $&aux_n_ma
let gate_p_v = v(gate_p)
let gate_n_v = v(gate_n)
echo main_current_p_ma = $&main_p_ma
echo main_current_n_ma = $&main_n_ma
echo main_gate_p_v = $&gate_p_v
echo main_gate_n_v = $&gate_n_v

* A servo stuck at its clamp leaves a half off its current, and then no gm is printed.
let missed = abs(main_p_ma - target_ma) gt 0.01*target_ma or abs(main_n_ma - target_ma) gt 0.01*target_ma
if missed
  echo servo_missed_main_current = 1
else
  ac lin 1 2.4g 2.4g
  let gm = 1000*abs(i(vdrain_p))
  set gm_p_ms = "$&gm"
  alter vsignal_p ac = 0
  alter vsignal_n ac = 1
  ac lin 1 2.4g 2.4g
  let gm = 1000*abs(i(vdrain_n))
  set gm_n_ms = "$&gm"
  echo gm_p_ms = $gm_p_ms
  echo gm_n_ms = $gm_n_ms
  if $gm_p_ms lt $gm_n_ms
    echo main_gm_ms = $gm_p_ms
  else
    echo main_gm_ms = $gm_n_ms
  end
end
.endc

.end
