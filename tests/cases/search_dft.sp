Known-answer case for the IM3 reading of the trim search in bench/twotone.spice
* Two -14 dBm-class tones with small lines at the IM3 frequencies, read as the search reads them.
* Run from this folder: ngspice -b search_dft.sp

.param low_amplitude=20u
.param high_amplitude=10u
vtone1 a 0 sin(0 0.09 2.35g)
vtone2 b a sin(0 0.09 2.45g)
vlow c b sin(0 {low_amplitude} 2.25g)
vhigh d c sin(0 {high_amplitude} 2.55g)
rload d 0 100

.control
tran 5p 70n 50n 5p
let vo = v(d)
linearize vo
let last = length(vo) - 2
let window = vo[0,$&last]
let moment = time[0,$&last]
let im3_low = 2*sqrt(mean(window*cos(2*pi*2.25e9*moment))^2 + mean(window*sin(2*pi*2.25e9*moment))^2)
let im3_high = 2*sqrt(mean(window*cos(2*pi*2.55e9*moment))^2 + mean(window*sin(2*pi*2.55e9*moment))^2)
let im3 = max(im3_low, im3_high)
echo im3_low = $&im3_low
echo im3_high = $&im3_high
echo im3 = $&im3
.endc

.end
