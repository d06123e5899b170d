* qualinea wake-up: whole circuit with the sequencer, tone from 950 ns after en

.include ../netlist/qualinea.spice
.include host.spice
.include sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_search=0
.param en_at=100n
.param tone_at={en_at+950n}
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

* tone from 50 ohm a side through the balun
vtone_p source_p 0 sin(0 {tone_amplitude} 2.4g {tone_at})
vtone_n source_n 0 sin(0 {-tone_amplitude} 2.4g {tone_at})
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
bmix_c mix_c 0 v=(v(rfout_p)-v(rfout_n))*cos(6.283185307*2.4e9*(time-tone_at))
bmix_s mix_s 0 v=(v(rfout_p)-v(rfout_n))*sin(6.283185307*2.4e9*(time-tone_at))
bmix_held_c mix_held_c 0 v=(v(rfout_held_p)-v(rfout_held_n))*cos(6.283185307*2.4e9*(time-tone_at))
bmix_held_s mix_held_s 0 v=(v(rfout_held_p)-v(rfout_held_n))*sin(6.283185307*2.4e9*(time-tone_at))

* The power-down operating point has nodes that only off devices reach (the
* floating ladder and the decode stacks), and at ss and -40 C it has failed
* every stepping method. 10 Gohm from each node to ground lets it converge at
* every corner and crossing (1 Tohm did not at ss 1.32 V -40 C). It adds
* about 0.1 nA a node, far under the smallest bias current (10 uA).
.option reltol=1e-5 method=gear rshunt=1e10

.control
set num_threads=1

* The power-down state must converge as an operating point. ngspice would
* otherwise fall back to a transient and start the wake-up from whatever that
* left in the latches, so the fallback is deselected and a failed op stops the run.
optran 1 1 1 0 10u 0
save en ready half iref mix_c mix_s mix_held_c mix_held_s xdut.vb_aux xheld.vb_aux

* Until the tone starts nothing is faster than the 1 ns clock edges, so the step
* may grow to 1 ns there. From the tone on, the truncation error at reltol 1e-5
* holds the step near 5 ps, below the 10 ps that the old fixed bound gave.
tran 10p 1200n 0 1n

* timing
meas tran en_time when v(en)=v(half) rise=1
meas tran ready_time when v(ready)=v(half) rise=1
let ready_ns = (ready_time - en_time)*1e9
echo ready_ns = $&ready_ns
meas tran iref_max_v max v(iref)

* vb_aux at the ready edge against the held copy, before the tone
meas tran aux_at_ready find v(xdut.vb_aux) at=$&ready_time
meas tran aux_held_at_ready find v(xheld.vb_aux) at=$&ready_time
let aux_ready_mv = abs(aux_at_ready - aux_held_at_ready)*1e3
echo aux_ready_mv = $&aux_ready_mv

* amplitude at 1 us after en, 45 to 55 ns after the tone starts
meas tran early_c integ v(mix_c) from=1095n to=1105n
meas tran early_s integ v(mix_s) from=1095n to=1105n
meas tran early_held_c integ v(mix_held_c) from=1095n to=1105n
meas tran early_held_s integ v(mix_held_s) from=1095n to=1105n
let early = 2/10n*sqrt(early_c^2 + early_s^2)
let early_held = 2/10n*sqrt(early_held_c^2 + early_held_s^2)

* amplitude over the last 100 ns, 50 to 150 ns after the tone starts
meas tran late_c integ v(mix_c) from=1100n to=1200n
meas tran late_s integ v(mix_s) from=1100n to=1200n
meas tran late_held_c integ v(mix_held_c) from=1100n to=1200n
meas tran late_held_s integ v(mix_held_s) from=1100n to=1200n
let late = 2/100n*sqrt(late_c^2 + late_s^2)
let late_held = 2/100n*sqrt(late_held_c^2 + late_held_s^2)

* settled values come from the copy held at its running point
let settle_db = abs(20*log10(early/early_held))
let drift_db = abs(20*log10(late/late_held))
let gain_db = 10*log10(late^2/200/1e-3) + 25
echo settle_db = $&settle_db
echo drift_db = $&drift_db
echo gain_db = $&gain_db
.endc

.end
