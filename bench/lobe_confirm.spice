* qualinea IM3 at the edges of the 6 dB window and at its best point, with vb_aux forced

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=trim_held
.param aux_level=1
.param pin=-25
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}
.param force_ohm=1e12
.param force_v=0
.param confirm_low=0
.param confirm_high=0
.param confirm_best=0

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}

* two tones from 50 ohm a side through the balun, as in the twotone bench
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* vb_aux forced from this deck only
* The source drives the tap side of the 5 kohm vb_aux filter, so vb_aux keeps its
* own 5 pF to the beat and the even harmonics. No DC flows in the filter, and
* 1 ohm against the 1.7 kohm tap pass leaves the forced value within 0.1 %.
vforce force 0 dc {force_v}
rforce force xdut.aux_sel {force_ohm}

* Trapezoidal at a fixed 2.5 ps step, as twotone, whose IM3 it must match.
* With the replica amplifier the aux-off operating point at ss 1.32 V -40 C failed
* every stepping method with 1 Tohm shunts, so these are 10 Gohm, as in the
* wake-up benches (about 0.1 nA a node).
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap rshunt=1e10

* vb_aux values from the lobe bench's post, given as --at options; 0 skips a window
vrequest_low request_low 0 {confirm_low}
vrequest_high request_high 0 {confirm_high}
vrequest_best request_best 0 {confirm_best}

.control
set num_threads=1
save rfout_p rfout_n xdut.vb_aux request_low request_high request_best

* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 10u 0
op
let request = v(request_low)
set request_low = "$&request"
let request = v(request_high)
set request_high = "$&request"
let request = v(request_best)
set request_best = "$&request"
echo confirm_low_request = $request_low
echo confirm_high_request = $request_high
echo confirm_best_request = $request_best
destroy all

* aux off, at the held code
alterparam aux_level = 0
reset
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata confirm_off.txt vo
destroy all

* aux on at the held code with vb_aux forced
alterparam aux_level = 1
alterparam force_ohm = 1
set names = ( low high best )
set index = 1
foreach request $request_low $request_high $request_best
  set name = $names[$index]
  let next = $index + 1
  set index = "$&next"
  if $request > 0
    alterparam force_v = $request
    reset
    tran 2.5p 50n 30n 2.5p
    let forced = mean(v(xdut.vb_aux))
    echo confirm_{$name}_vb_aux = $&forced
    let vo = v(rfout_p) - v(rfout_n)
    linearize vo
    wrdata confirm_{$name}.txt vo
    destroy all
  end
end
.endc

.end
