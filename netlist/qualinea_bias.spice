* qualinea main bias: current copies, main mirror, vb_main filter, vcas regulator

.subckt qualinea_bias vdd vss iref bias_on cas_on vb_raw vb_main vcas vcas_sense cas pbias nbias icmp

* vcas_sense is the main mirror cascode's gate. The analog top ties it to vcas,
* and the loop testbench breaks the regulator loop there.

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

* main current, a 0.875 copy of iref into a long PMOS mirror
* The feed keeps only 0.22 V at 1.08 V, so the mirror is 2 um long to hold its
* copy within 2 % there. The copy is switched on its drain like xref_copy.
xmref_copy mref_sw iref vss vss sg13_lv_nmos w=28u l=4u ng=7
xmref_en pmain bias_on mref_sw vss sg13_lv_nmos w=8u l=0.13u ng=4
xmpdiode pmain pmain vdd vdd sg13_lv_pmos w=150u l=2u ng=30
xmpoff pmain bias_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* main mirror diode under its cascode, 162 uA for a 60-finger pair at 10.2 mA
* The cascode runs at the core cascode's current density, so its source
* stands for the main drains in the vcas regulator.
xmfeed vb_raw pmain vdd vdd sg13_lv_pmos w=555u l=2u ng=111
xmcas vb_raw vcas_sense mdiode_d vss sg13_lv_nmos w=14u l=0.13u ng=7
xmdiode mdiode_d vb_raw vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xraw_off vb_raw bias_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vb_main filter, 5 kohm and 10 pF
xrfilt vb_raw vb_main vss rppd w=0.5u l=9.5u
xcfilt vb_main vss cap_cmim w=81u l=81u
xmain_off vb_main bias_off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* vcas regulator
* It holds the mirror cascode's source, and with it the main drains, at 0.4 of
* the supply. The drains sit at the supply through the coils, so the main pair
* and its cascode keep the same share of the headroom at every corner, which
* holds the main pair's IM3 residual. A target that did not follow the supply
* cut the IMD3 improvement at ff_hot from 10.7 to 4.4 dB.
xrtop vdd vref vss rppd w=0.5u l=115u
xrbot vref vref_r vss rppd w=0.5u l=77u
xvref_en vref_r bias_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Pass and sink are 16 times their diodes, so the 40 uA tail slews the 30 pF
* of vcas by 1 V in about 50 ns, ahead of the fast charge. At a quarter of
* that, the starved mirror diode drove vb_main 0.2 V high during charge and
* left vb_aux 70 mV high at 1.5 us at ss_cold.
xvtail vtail pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=16
xvin_sense vreg_a mdiode_d vtail vdd sg13_lv_pmos w=80u l=0.5u ng=16
xvin_ref vreg_b vref vtail vdd sg13_lv_pmos w=80u l=0.5u ng=16
xvload_a vreg_a vreg_a vss vss sg13_lv_nmos w=2u l=1u ng=1
xvload_b vreg_b vreg_b vss vss sg13_lv_nmos w=2u l=1u ng=1
xvturn vreg_g vreg_a vss vss sg13_lv_nmos w=2u l=1u ng=1
xvpdiode vreg_g vreg_g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xvpass vcas vreg_g vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32
xvsink vcas vreg_b vss vss sg13_lv_nmos w=32u l=1u ng=16
xva_off vreg_a bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvb_off vreg_b bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvg_off vreg_g bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vcas decoupling, charged while bias_on is high
xccas vcas vss cap_cmim w=141u l=141u
xvcas_off vcas bias_off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascode gate switch, and a slow pull-down so the coils cannot kick the drains
xcas_pass_p vcas cas_off cas vdd sg13_lv_pmos w=20u l=0.13u ng=4
xcas_pass_n vcas cas_on cas vss sg13_lv_nmos w=4u l=0.13u ng=2
xcas_pull cas cas_off vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* comparator tail, 12.5 uA
xcmp_feed icmp pbias vdd vdd sg13_lv_pmos w=25u l=1u ng=5

.ends qualinea_bias
