* qualinea bias network wake-up: bias, charge, auxbias and ready blocks with the replica core

.include ../netlist/qualinea_core.spice
.include ../netlist/qualinea_input.spice
.include ../netlist/qualinea_bias.spice
.include ../netlist/qualinea_auxbias.spice
.include ../netlist/qualinea_charge.spice
.include ../netlist/qualinea_ready.spice
.include ../netlist/qualinea_match.spice
.include host.spice

.param trim_search=0
.param en_at=20n
.param bias_at=100n
.param charge_end={bias_at+250n}
.param cas_at={bias_at+281.25n}

* host pins
xsupply vdd 0 host_supply
xtrim trim0 trim1 trim2 0 host_trim code={trim_held}
vaux_en aux_en 0 {vdd}
ven en 0 pwl(0 0 {en_at} 0 {en_at+1n} {vdd})

* sequencer outputs as buffer-like sources, 50 ohm and 1 ns edges
vbias_on bias_on_source 0 pwl(0 0 {bias_at} 0 {bias_at+1n} {vdd})
rbias_on bias_on_source bias_on 50
vcas_on cas_on_source 0 pwl(0 0 {cas_at} 0 {cas_at+1n} {vdd})
rcas_on cas_on_source cas_on 50
vcharge charge_source 0 pwl(0 0 {bias_at} 0 {bias_at+1n} {vdd} {charge_end} {vdd} {charge_end+1n} 0)
rcharge charge_source charge 50
vcharge_held charge_held 0 0

* copy with the fast charge
xreference iref en 0 host_reference
xbias vdd 0 iref bias_on cas_on vb_raw vb_main vcas vcas cas pbias nbias icmp qualinea_bias
xauxbias vdd 0 pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xcharge vdd 0 charge vb_raw vb_main aux_sel vb_aux qualinea_charge
xready vdd 0 vb_main vb_raw icmp bias_on settled qualinea_ready
xinput 0 0 gate_p gate_n aux_p aux_n vb_main vb_aux 0 qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep rep_fb 0 qualinea_core
xmatch vdd 0 drain_p drain_n rfout_p rfout_n qualinea_match
xload rfout_p rfout_n 0 host_load
csettled settled 0 20f

* copy without it, for the filter and comparator
xreference_slow iref_slow en 0 host_reference
xbias_slow vdd 0 iref_slow bias_on cas_on vb_raw_slow vb_main_slow vcas_slow vcas_slow cas_slow pbias_slow nbias_slow icmp_slow qualinea_bias
xauxbias_slow vdd 0 pbias_slow nbias_slow vcas_slow bias_on aux_en trim0 trim1 trim2 rep_slow rep_fb_slow aux_sel_slow vb_aux_slow qualinea_auxbias
xcharge_slow vdd 0 charge_held vb_raw_slow vb_main_slow aux_sel_slow vb_aux_slow qualinea_charge
xready_slow vdd 0 vb_main_slow vb_raw_slow icmp_slow bias_on settled_slow qualinea_ready
xinput_slow 0 0 gate_slow_p gate_slow_n aux_slow_p aux_slow_n vb_main_slow vb_aux_slow 0 qualinea_input
xcore_slow drain_slow_p drain_slow_n gate_slow_p gate_slow_n aux_slow_p aux_slow_n auxmid_slow_p auxmid_slow_n cas_slow vcas_slow rep_slow rep_fb_slow 0 qualinea_core
vdrain_slow vdd drain_feed_slow 0
xmatch_slow drain_feed_slow 0 drain_slow_p drain_slow_n rfout_slow_p rfout_slow_n qualinea_match
xload_slow rfout_slow_p rfout_slow_n 0 host_load
csettled_slow settled_slow 0 20f

* The power-down operating point has nodes that only off devices reach (the
* floating ladder and the decode stacks), and at ss_cold it fell back to a
* transient without this. 1 Tohm from each node to ground adds about 1 pA a node.
.option reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bias_on charge cas_on vb_raw vb_main cas vb_aux settled vb_raw_slow vb_main_slow cas_slow vb_aux_slow settled_slow i(vdrain_slow)
tran 0.1n 1200n 0 0.1n
wrdata bias_settle.txt v(bias_on) v(charge) v(cas_on) v(vb_raw) v(vb_main) v(cas) v(vb_aux) v(settled) v(vb_raw_slow) v(vb_main_slow) v(cas_slow) v(vb_aux_slow) v(settled_slow) i(vdrain_slow)
echo bias_settle_done = 1
.endc

.end
