* qualinea power-down: supply current about 1 us after en falls, and the drain kick

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param off_at=20n

xsupply vdd 0 host_supply
xreference iref en 0 host_reference
xtrim trim0 trim1 trim2 0 host_trim code={trim_held}
vaux_en aux_en 0 {vdd}

* en falls, and the sequencer clears bias_on, cas_on and ready at once
ven en 0 pwl(0 {vdd} {off_at} {vdd} {off_at+1n} 0)
vbias_on bias_on 0 pwl(0 {vdd} {off_at+0.2n} {vdd} {off_at+0.25n} 0)
vcas_on cas_on 0 pwl(0 {vdd} {off_at+0.2n} {vdd} {off_at+0.25n} 0)
vcharge charge 0 0
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

.option reltol=1e-5 method=gear

.control
set num_threads=1
save v.xsupply.vsupply#branch xdut.drain_p xdut.drain_n xdut.xcore.mid_p xdut.xcore.mid_n
tran 20p 1000n 0 1n
meas tran idd_average avg v.xsupply.vsupply#branch from=900n to=1000n
let idd_ua = -idd_average*1e6
echo idd_ua = $&idd_ua

* cascode and main device drain-source peaks over the whole transient
let vds_cascode_p = v(xdut.drain_p) - v(xdut.xcore.mid_p)
let vds_cascode_n = v(xdut.drain_n) - v(xdut.xcore.mid_n)
meas tran peak_cascode_p max vds_cascode_p
meas tran peak_cascode_n max vds_cascode_n
meas tran peak_main_p max v(xdut.xcore.mid_p)
meas tran peak_main_n max v(xdut.xcore.mid_n)
let vds_peak_v = max(max(peak_cascode_p, peak_cascode_n), max(peak_main_p, peak_main_n))
echo vds_peak_v = $&vds_peak_v
.endc

.end
