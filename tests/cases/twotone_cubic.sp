Two tones through a cubic, written with wrdata as tones.py cases
* Run from this folder: ngspice -b twotone_cubic.sp

.param gain1 = 4
.param gain3 = -40
.param pin_dbm = -25
.param amplitude = {sqrt(2 * 100 * 1e-3 * pow(10, pin_dbm / 10))}

vtone1 x1 0 sin(0 {amplitude} 2.35g)
vtone2 in x1 sin(0 {amplitude} 2.45g)
bcubic y 0 v = gain1 * v(in) + gain3 * v(in) * v(in) * v(in)
eoutp outp 0 y 0 0.5
eoutn outn 0 y 0 -0.5

.control
tran 20p 30n 10n 1p
linearize v(outp) v(outn)
wrdata cubic/tones_on.txt v(outp,outn)

reset
tran 10p 30n 10n 1p
linearize v(outp) v(outn)
wrdata cubic/tones_half.txt v(outp,outn)

alterparam gain3 = -80
reset
tran 20p 30n 10n 1p
linearize v(outp) v(outn)
wrdata cubic/tones_off.txt v(outp,outn)

alterparam gain3 = -40
alterparam pin_dbm = -35
reset
tran 20p 30n 10n 1p
linearize v(outp) v(outn)
wrdata cubic/tones_low.txt v(outp,outn)
.endc

.end
