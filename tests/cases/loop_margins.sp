Known-answer loops for the margin reading of bench/replica_loop.spice
* A loop of three real poles built from controlled sources, broken as the bench breaks
* the replica gate, read with the bench's own lines.
* Run from this folder: ngspice -b loop_margins.sp

.param gain=1000 pole1=1k pole2=10meg pole3=100meg sign=1

vinject rep_gate rep dc 0 ac 1
egain stage1 0 rep_gate 0 {gain}
rpole1 stage1 node1 1k
cpole1 node1 0 {1/(6.283185307*1k*pole1)}
ebuffer1 stage2 0 node1 0 1
rpole2 stage2 node2 1k
cpole2 node2 0 {1/(6.283185307*1k*pole2)}
ebuffer2 stage3 0 node2 0 1
rpole3 stage3 node3 1k
cpole3 node3 0 {1/(6.283185307*1k*pole3)}
eback rep 0 node3 0 {-sign}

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
