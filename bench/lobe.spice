* qualinea IM3 lobe of the auxiliary contribution against a forced vb_aux

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=trim_held
.param aux_level=1
.param pin=-25
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}
.param force_ohm=1e12
.param force_v=0

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}
vheld held 0 {trim_held}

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

* replica slice, a copy of the replica device with its drain on the auxiliary
* drain's running voltage, gate stepped around the held code's vb_aux
vslice_step slice_gate slice_base dc 0
eslice_base slice_base 0 xdut.vb_aux 0 1
eslice_drain slice_drain 0 xdut.auxmid_p 0 1
vslice_sense slice_drain slice_sense 0
xslice slice_sense slice_gate 0 0 sg13_lv_nmos w=32u l=0.13u ng=16

* Trapezoidal at a fixed 2.5 ps step, as twotone, whose IM3 it must match.
* With the replica amplifier the aux-off operating point at ss 1.32 V -40 C failed
* every stepping method with 1 Tohm shunts, so these are 10 Gohm, as in the
* wake-up benches (about 0.1 nA a node).
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap rshunt=1e10

.control
set num_threads=1
save rfout_p rfout_n held xdut.vb_aux xdut.auxmid_p slice_gate slice_base slice_drain vslice_sense#branch

* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 10u 0

* generator at every code, source open
op
let held = v(held)
set held_code = "$&held"
foreach code 0 1 2 3 4 5 6 7
  alterparam trim = $code
  reset
  destroy all
  op
  let vb = v(xdut.vb_aux)
  let mid = v(xdut.auxmid_p)
  echo lobe_code_vb_aux_code{$code} = $&vb
  echo lobe_code_auxmid_code{$code} = $&mid
end

* replica slice at the held code
* 10 mV steps about vb_aux for the third difference, and a 1 mV sweep for the
* gm3 zero crossing
alterparam trim = $held_code
reset
destroy all
let points = 0
dc vslice_step -20m 20m 10m
let points = length(v(slice_gate))
if points ne 5
  echo error: slice steps did not run
  quit 1
end
let current = 1e6*i(vslice_sense)
let third = current[4] - 2*current[3] + 2*current[1] - current[0]
let vb = v(slice_base)[2]
let mid = v(slice_drain)[2]
echo lobe_held_vb_aux = $&vb
echo lobe_slice_drain = $&mid
echo lobe_slice_third_ua = $&third
set held_vb = "$&vb"
destroy all
let points = 0
dc vslice_step -300m 400m 1m
let points = length(v(slice_gate))
if points ne 701
  echo error: slice sweep did not run
  quit 1
end
let current = i(vslice_sense)
wrdata lobe_slice.txt current
destroy all

* aux off, at the held code
alterparam aux_level = 0
reset
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata lobe_off.txt vo
destroy all

* aux on at the held code with vb_aux forced, mV from the held code's own vb_aux
* The first point lies where the contribution is 12 dB or more under the residual
* and the last past the auxiliary path's IM3 null, 35 to 60 mV above the held
* code. The 6 dB windows lie from -20 to +30 mV, where the points are closest.
alterparam aux_level = 1
alterparam force_ohm = 1
set point = 0
foreach offset -120 -75 -45 -28 -17 -7 3 13 23 33 45 65
  let target = $held_vb + 1e-3*$offset
  alterparam force_v = $&target
  reset
  tran 2.5p 50n 30n 2.5p
  let forced = mean(v(xdut.vb_aux))
  echo lobe_point{$point}_offset_mv = $offset
  echo lobe_point{$point}_vb_aux = $&forced
  let vo = v(rfout_p) - v(rfout_n)
  linearize vo
  wrdata lobe_on_{$point}.txt vo
  destroy all
  let next = $point + 1
  set point = "$&next"
end
.endc

.end
