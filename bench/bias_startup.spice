* qualinea bias start-up under supply ramps of 10 ns and 10 us

.include ../netlist/qualinea_core.spice
.include ../netlist/qualinea_input.spice
.include ../netlist/qualinea_bias.spice
.include ../netlist/qualinea_auxbias.spice
.include ../netlist/qualinea_match.spice
.include host.spice

.param trim_search=0
.param ramp=10n

* supply through the package, ramped from zero; op takes the dc value
vsupply vdd_ideal 0 dc {vdd} pwl(0 0 {ramp} {vdd})
lsupply vdd_ideal vdd_pkg 1n
rsupply vdd_pkg vdd 0.5

* en, bias_on and cas_on tied high, so they rise with the supply
ren vdd en 50
rbias_on vdd bias_on 50
rcas_on vdd cas_on 50
xreference iref en 0 host_reference
xtrim trim0 trim1 trim2 0 host_trim code={trim_held}
vaux_en aux_en 0 {vdd}
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50

xbias vdd 0 iref bias_on cas_on vb_raw vb_main vcas vcas cas pbias nbias icmp qualinea_bias
xauxbias vdd 0 pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xinput rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux 0 qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep rep_fb 0 qualinea_core
xmatch vdd 0 drain_p drain_n rfout_p rfout_n qualinea_match
xload rfout_p rfout_n 0 host_load
ccomparator icmp 0 0.1p

* main current sense, one main finger on vb_main with its drain held near the main drains
xsense sense_d vb_main 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vsense sense_held sense_d 0
vsense_level sense_held 0 0.48

.option reltol=1e-5 method=gear

.control
set num_threads=1

* settled value at the full supply
op
let settled = 0
let settled = i(vsense)
if settled < 1u
  echo error: no main current at the operating point
  quit 1
end
let settled_ua = settled*1e6
echo settled_ua = $&settled_ua
set settled_a = $&settled

* The fraction is read 2 us after the ramp ends. Without the fast charge the
* vb_main filter alone takes about 1 us to settle within 2 % at ss_cold.
save i(vsense)
tran 0.5n 2.01u 0 0.5n
let reached = -1
meas tran reached find i(vsense) at=2.01u
if reached < 0
  echo error: no reading after the 10 ns ramp
  quit 1
end
let fraction = reached/$settled_a
echo start_fraction = $&fraction

alterparam ramp=10u
reset
tran 5n 12u 0 5n
let reached = -1
meas tran reached find i(vsense) at=12u
if reached < 0
  echo error: no reading after the 10 us ramp
  quit 1
end
let fraction = reached/$settled_a
echo start_fraction = $&fraction
.endc

.end
