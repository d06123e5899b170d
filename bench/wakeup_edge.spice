* qualinea wake-up with the tone from en, read at the ready edge

.include ../netlist/qualinea.spice
.include host.spice
.include sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_search=0
.param en_at=100n
.param tone_amplitude={sqrt(8*100*1e-3*10**(-25/10))/2}

xsupply vdd 0 host_supply
xreference iref en 0 host_reference
xtrim trim0 trim1 trim2 0 host_trim code={trim_held}
vaux_en aux_en 0 {vdd}
vhalf half 0 {vdd/2}

* host logic through 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_source clk 50
cclk clk 0 20f
ven en_source 0 pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
ren en_source en 50
cen en 0 20f
vrst rst_n_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_n_source rst_n 50
crst rst_n 0 20f

xsequencer vdd 0 clk rst_n en settled bias_on charge cas_on ready qualinea_sequencer
cready ready 0 20f

* tone from en, 50 ohm a side through the balun
vtone_p source_p 0 sin(0 {tone_amplitude} 2.4g {en_at})
vtone_n source_n 0 sin(0 {-tone_amplitude} 2.4g {en_at})
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* reference copy held at its running levels from the start, same tone
xsupply_held vdd_held 0 host_supply
vref_held iref_en_held 0 {vdd}
xreference_held iref_held iref_en_held 0 host_reference
vbias_on_held bias_on_held 0 {vdd}
vcharge_held charge_held 0 0
vcas_on_held cas_on_held 0 {vdd}
rsource_held_p source_p rfin_held_p 50
rsource_held_n source_n rfin_held_n 50
xheld vdd_held 0 rfin_held_p rfin_held_n rfout_held_p rfout_held_n iref_held aux_en trim0 trim1 trim2 bias_on_held charge_held cas_on_held settled_held qualinea
xload_held rfout_held_p rfout_held_n 0 host_load

* quadrature mixers for the 2.4 GHz amplitude
bmix_c mix_c 0 v=(v(rfout_p)-v(rfout_n))*cos(6.283185307*2.4e9*(time-en_at))
bmix_s mix_s 0 v=(v(rfout_p)-v(rfout_n))*sin(6.283185307*2.4e9*(time-en_at))
bmix_held_c mix_held_c 0 v=(v(rfout_held_p)-v(rfout_held_n))*cos(6.283185307*2.4e9*(time-en_at))
bmix_held_s mix_held_s 0 v=(v(rfout_held_p)-v(rfout_held_n))*sin(6.283185307*2.4e9*(time-en_at))

* The figure is a ratio of two amplitudes that the same step carries alike, so
* reltol 1e-4 is enough, and the step is bound at 10 ps (42 points a period of
* the tone) from the start; 5 ps gives the same figure to 0.0001 dB. rshunt
* holds the nodes that only off devices reach in power-down, as in the wake-up
* deck.
.option reltol=1e-4 method=gear rshunt=1e10

.control
set num_threads=1

* The power-down state must converge as an operating point. ngspice would
* otherwise fall back to a transient and start the wake-up from whatever that
* left in the latches, so the fallback is deselected and a failed op stops the run.
optran 1 1 1 0 10u 0
save en ready half mix_c mix_s mix_held_c mix_held_s

* The run stops once ready has risen, or 1 us after en if it never does.
stop when v(ready) > 1
tran 10p 1102n 0 10p

* timing
meas tran en_time when v(en)=v(half) rise=1
meas tran ready_time when v(ready)=v(half) rise=1
let ready_ns = (ready_time - en_time)*1e9
echo ready_ns = $&ready_ns

* amplitude over the 10 ns before the ready edge
let edge_start = ready_time - 10n
meas tran edge_c integ v(mix_c) from=$&edge_start to=$&ready_time
meas tran edge_s integ v(mix_s) from=$&edge_start to=$&ready_time
meas tran edge_held_c integ v(mix_held_c) from=$&edge_start to=$&ready_time
meas tran edge_held_s integ v(mix_held_s) from=$&edge_start to=$&ready_time
let edge = sqrt(edge_c^2 + edge_s^2)
let edge_held = sqrt(edge_held_c^2 + edge_held_s^2)
let ready_db = abs(20*log10(edge/edge_held))
echo ready_db = $&ready_db
.endc

.end
