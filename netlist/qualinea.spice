* qualinea analog top

.include qualinea_core.spice
.include qualinea_input.spice
.include qualinea_bias.spice
.include qualinea_auxbias.spice
.include qualinea_charge.spice
.include qualinea_ready.spice
.include qualinea_match.spice

.subckt qualinea vdd vss rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled

xbias vdd vss iref bias_on cas_on vb_raw vb_main vcas vcas cas pbias nbias icmp qualinea_bias
xauxbias vdd vss pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux qualinea_auxbias
xcharge vdd vss charge vb_raw vb_main aux_sel vb_aux qualinea_charge
xready vdd vss vb_main vb_raw icmp bias_on settled qualinea_ready
xinput rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux vss qualinea_input
xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas vcas rep rep_fb vss qualinea_core
xmatch vdd vss drain_p drain_n rfout_p rfout_n qualinea_match

* wire-load estimates, 0.1 fF/um of routed length
* The core's own nets are left out, because its extraction carries them.
cw_vb_main vb_main vss 30f
cw_vb_aux vb_aux vss 20f
cw_vb_raw vb_raw vss 20f
cw_vcas vcas vss 20f
cw_pbias pbias vss 40f
cw_nbias nbias vss 20f
cw_icmp icmp vss 15f
cw_aux_sel aux_sel vss 10f
cw_bias_on bias_on vss 20f
cw_charge charge vss 15f
cw_cas_on cas_on vss 10f
cw_settled settled vss 10f

.ends qualinea
