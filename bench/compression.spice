* qualinea single-tone compression at 2.4 GHz

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param pin=-20
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}

vtone_p source_p 0 sin(0 {tone_amplitude} 2.4g)
vtone_n source_n 0 sin(0 {-tone_amplitude} 2.4g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

bmix_c mix_c 0 v=(v(rfout_p)-v(rfout_n))*cos(6.283185307*2.4e9*time)
bmix_s mix_s 0 v=(v(rfout_p)-v(rfout_n))*sin(6.283185307*2.4e9*time)

.option reltol=1e-5 method=gear

.control
set num_threads=1
save mix_c mix_s xdut.drain_p xdut.drain_n xdut.xcore.mid_p xdut.xcore.mid_n
set gain_small = 0
set pin_previous = 0
set gain_previous = 0
set op1db = 0
set vds_peak = 0
set found = 0

* 2.5 dB steps from -20 dBm, where the gain is 0.001 dB under its value at
* -30 dBm; 10 ns window after 30 ns of settling
set pin = -20
while $pin < 12
  alterparam pin = $pin
  reset
  tran 5p 40n 0 5p

  * A failed meas keeps its old value, so each step starts from a marker
  * that no window can give, and a measure still at the marker stops the run.
  * An empty interval reads 0 without failing, so a zero stops it too.
  let window_c = 1e30
  let window_s = 1e30
  let peak_p = 1e30
  let peak_n = 1e30
  meas tran window_c integ v(mix_c) from=30n to=40n
  meas tran window_s integ v(mix_s) from=30n to=40n
  let vds_cascode_p = v(xdut.drain_p) - v(xdut.xcore.mid_p)
  let vds_cascode_n = v(xdut.drain_n) - v(xdut.xcore.mid_n)
  meas tran peak_p max vds_cascode_p from=30n to=40n
  meas tran peak_n max vds_cascode_n from=30n to=40n
  let missed = (window_c gt 1e29) + (window_s gt 1e29) + (peak_p gt 1e29) + (peak_n gt 1e29)
  let missed = missed + (window_c^2 + window_s^2 eq 0) + (peak_p le 0) + (peak_n le 0)
  if missed > 0
    echo error: a measure of the step at $pin dBm found no value
    quit 1
  end
  let amplitude = 2/10n*sqrt(window_c^2 + window_s^2)
  let pout = 10*log10(amplitude^2/200/1e-3)
  let gain = pout - $pin
  let vds_now = max(peak_p, peak_n)
  echo step pin $pin pout $&pout gain $&gain vds $&vds_now
  if $gain_small = 0
    set gain_small = "$&gain"
  end
  let compression = $gain_small - gain
  if compression >= 1
    if $found = 0
      * interpolate the 1 dB point between this step and the last
      let fraction = (1 - ($gain_small - $gain_previous))/(compression - ($gain_small - $gain_previous))
      let pin_1db = $pin_previous + fraction*($pin - $pin_previous)
      let op1db_now = pin_1db + $gain_small - 1
      set op1db = "$&op1db_now"
      set vds_peak = "$&vds_now"
      set found = 1
    end
  end
  if $found = 1
    break
  end
  set pin_previous = $pin
  set gain_previous = "$&gain"
  destroy all
  let next = $pin + 2.5
  set pin = "$&next"
end

if $found = 1
  echo op1db_dbm = $op1db
  echo vds_peak_v = $vds_peak
else
  echo no 1 dB compression point up to +10 dBm
end
.endc

.end
