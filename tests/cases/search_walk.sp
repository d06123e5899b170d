Known-answer case for the trim search walk in bench/twotone.spice
* The IM3 lines follow a made-up convex curve of the code, with its least
* value at code {minimum}. The control lines between the markers are the
* bench's own, and tests/test_search_walk.py checks that they stay so.
* Run from this folder: ngspice -b search_walk.sp

.param trim_search=1
.param trim_held=3
.param minimum=3
.param trim=trim_held
.param aux_level=1
.param im3_amplitude={1e-6 + 2e-6*(trim - minimum)*(trim - minimum)}

.subckt case_supply vdd_chip vss_chip
vsupply vdd_ideal vss_chip 1.2
rsupply vdd_ideal vdd_chip 1
.ends case_supply

xsupply vdd 0 case_supply
rdrain vdd 0 100
vsearch search 0 {trim_search}
vheld held 0 {trim_held}
vtone1 a 0 sin(0 0.09 2.35g)
vtone2 b a sin(0 0.09 2.45g)
vlow c b sin(0 {im3_amplitude} 2.25g)
vhigh rfout_p c sin(0 {0.5*im3_amplitude} 2.55g)
vreturn rfout_n 0 0

.control
save rfout_p rfout_n v.xsupply.vsupply#branch xsupply.vdd_ideal search held
op
let searching = v(search)
let held = v(held)
set held_code = "$&held"
set search_on = 0
if searching > 0.5
  set search_on = 1
end

* search from the held code
* IM3 is convex in the code, so the walk goes up while IM3 falls, turns once
* at the held code, and stops at the first code that reads worse.
set code = $held_code
set direction = 1
set turned = 0
set best_code = -1
set best_im3 = 1
set walking = 1
while $walking > 0
  alterparam trim = $code
  reset
  tran 2.5p 50n 30n 2.5p
  let supply_power = -v(xsupply.vdd_ideal)*v.xsupply.vsupply#branch
  meas tran supply_average avg supply_power from=30n to=50n
  let pdc_now = supply_average*1e3
  set pdc_code = "$&pdc_now"
  let vo = v(rfout_p) - v(rfout_n)
  linearize vo
  wrdata tones_code_$code vo

  * Drop the closing point, or the tones leak into the IM3 bins.
  let last = length(vo) - 2
  let window = vo[0,$&last]
  let moment = time[0,$&last]
  let im3_low = 2*sqrt(mean(window*cos(2*pi*2.25e9*moment))^2 + mean(window*sin(2*pi*2.25e9*moment))^2)
  let im3_high = 2*sqrt(mean(window*cos(2*pi*2.55e9*moment))^2 + mean(window*sin(2*pi*2.55e9*moment))^2)
  let im3 = max(im3_low, im3_high)
  echo search code $code im3 $&im3

  let better = im3 lt $best_im3
  if better
    set best_im3 = "$&im3"
    set best_code = $code
    set best_pdc = $pdc_code
  end
  let next = $code + $direction
  let inside = (next ge 0) & (next le 7)
  if $search_on eq 0
    set walking = 0
  else
    if better & inside
      set code = "$&next"
    else
      let back = $held_code - 1
      let first_step = ($best_code eq $held_code) & ($turned eq 0) & (back ge 0)
      if first_step
        set direction = -1
        set turned = 1
        set code = "$&back"
      else
        set walking = 0
      end
    end
  end
end
shell cp tones_code_$best_code tones_on.txt
echo trim_code = $best_code
.endc

.end
