* qualinea two-tone linearity at 2.35 and 2.45 GHz

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=trim_held
.param aux_level=1
.param pin=-25
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}
vsearch search 0 {trim_search}
vheld held 0 {trim_held}

* two tones from 50 ohm a side through the balun
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* Trapezoidal at a fixed 2.5 ps step reads IM3 within 0.03 dB of 1.25 ps;
* gear at 5 ps reads noise (Two-tone step convergence in the design notes).
* The decode stacks of the tap selector leave nodes between off devices, and at
* -40 C the operating point otherwise falls back to a transient. 1 Tohm from
* each node to ground adds about 1 pA a node.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap rshunt=1e12

.control
set num_threads=1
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
echo pdc_mw = $best_pdc

* aux off at the chosen code
alterparam trim = $best_code
alterparam aux_level = 0
reset
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata tones_off.txt vo

* a searched code must equal the code held at the other corners
let trim_offset = abs($best_code - $held_code)
echo trim_code = $best_code
echo trim_offset = $&trim_offset
.endc

.end
