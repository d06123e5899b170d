* qualinea main bias: cascode mirror from iref, vb_main filter, vcas and current copies

.subckt qualinea_bias vdd vss iref bias_on cas_on vb_raw vb_main vcas cas pbias nbias icmp

* local inverses of the controls
xbias_off_p bias_off bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbias_off_n bias_off bias_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas_off_p cas_off cas_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcas_off_n cas_off cas_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference diode, stays on the pin in every state
xref iref iref vss vss sg13_lv_nmos w=32u l=4u ng=8

* 50 uA copy into the PMOS diode while bias_on is high
* The enable sits on the drain side, because a source-side switch degenerates
* the copy by up to 10 % at ss_cold.
xref_copy ref_sw iref vss vss sg13_lv_nmos w=32u l=4u ng=8
xref_en pbias bias_on ref_sw vss sg13_lv_nmos w=16u l=0.13u ng=8
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xpbias_off pbias bias_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* NMOS bias bus for the ladder sink, 25 uA
xnfeed nbias pbias vdd vdd sg13_lv_pmos w=50u l=1u ng=10
xndiode nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
xnbias_off nbias bias_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* main mirror diode under its cascode, 163 uA for a 60-finger pair at 9.8 mA
xmfeed vb_raw pbias vdd vdd sg13_lv_pmos w=310u l=1u ng=62
xmcas vb_raw vcas mdiode_d vss sg13_lv_nmos w=16u l=0.13u ng=8
xmdiode mdiode_d vb_raw vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xraw_off vb_raw bias_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vb_main filter, 5 kohm and 10 pF
xrfilt vb_raw vb_main vss rppd w=0.5u l=9.5u
xcfilt vb_main vss cap_cmim w=81u l=81u
xmain_off vb_main bias_off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* vcas, cascode Vgs plus 0.55 V, which puts the main drains near 0.49 V at tt
* The feed is in triode at tt and at every 1.08 V corner, where the target
* lies above what the feed can reach. A lower target saturates it at tt but
* costs up to 2 dB of IMD3 improvement, so the drains are kept high.
xcfeed vcas pbias vdd vdd sg13_lv_pmos w=400u l=1u ng=80
xcdiode vcas vcas vcas_r vss sg13_lv_nmos w=18u l=0.13u ng=9
xrcas vcas_r vss vss rppd w=4u l=42u
xccas vcas vss cap_cmim w=141u l=141u
xvcas_off vcas bias_off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascode gate switch, and a slow pull-down so the coils cannot kick the drains
xcas_pass_p vcas cas_off cas vdd sg13_lv_pmos w=20u l=0.13u ng=4
xcas_pass_n vcas cas_on cas vss sg13_lv_nmos w=4u l=0.13u ng=2
xcas_pull cas cas_off vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* comparator tail, 12.5 uA
xcmp_feed icmp pbias vdd vdd sg13_lv_pmos w=25u l=1u ng=5

.ends qualinea_bias
