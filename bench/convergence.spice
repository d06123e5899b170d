* qualinea two-tone step convergence and IM3 slope at the held code

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param pin=-25
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}

* two tones from 50 ohm a side through the balun
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* The decode stacks of the tap selector leave nodes between off devices, and at
* -40 C the operating point otherwise falls back to a transient. With 1 Tohm from
* each node to ground the half-step window at ff_hot stalled near 0.04 ps with the
* replica amplifier and the regulated vcas, its step collapsed, and 10 Gohm (about
* 0.1 nA a node, as in the lobe and phasor testbenches) runs it through.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap rshunt=1e10

.control
set num_threads=1
save rfout_p rfout_n

* the twotone step, then half of it
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata tones_on.txt vo

reset
tran 1.25p 50n 30n 1.25p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata tones_half.txt vo

* 10 dB less drive
alterparam pin = -35
reset
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata tones_low.txt vo
.endc

.end
