* qualinea main bias: current copies, main mirror, vb_main filter, vcas regulator

.subckt qualinea_bias vdd vss iref bias_on cas_on vb_raw vb_main vcas vcas_sense cas pbias nbias icmp

* vcas_sense is the gate of the drain replica's cascode and of the main mirror's
* cascode. The analog top ties it to vcas, and the loop testbench breaks the
* regulator loop there. Both gates close a path to the OTA input, the second
* through vb_raw and vb_main, so the break must take both.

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
* The cascode runs at the core cascode's current density, so the diode's drain
* sits near the main drains and the diode copies the main pair.
xmfeed vb_raw pmain vdd vdd sg13_lv_pmos w=555u l=2u ng=111
xmcas vb_raw vcas_sense mdiode_d vss sg13_lv_nmos w=14u l=0.13u ng=7
xmdiode mdiode_d vb_raw vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xraw_off vb_raw bias_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vb_main filter, 5 kohm and 10 pF
xrfilt vb_raw vb_main vss rppd w=0.5u l=9.5u
xcfilt vb_main vss cap_cmim w=81u l=81u
xmain_off vb_main bias_off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* vcas regulator
* It holds a replica of the main drains at vref. The replica is one main finger
* under a core cascode slice with its drain on vdd, so its cascode sees the core
* cascode's Vds. The slice is 12 um rather than the 14 um of equal density: the
* 17 % denser cascode reads about 6 mV low, which cancels the OTA's offset (the
* pass runs at the edge of saturation at 1.08 V), and keeps mid_p within 8 mV of
* vref everywhere.
xsense_main sense_mid vb_main vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsense_cas vdd vcas_sense sense_mid vss sg13_lv_nmos w=12u l=0.13u ng=6
xsense_off sense_mid bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* drain target, about 0.5 vdd less 0.4 of a short-channel NMOS diode
* At 1.08 V the main pair (50 mV of margin), the core cascode and the pass fit
* only with the drains near 0.33 V when cold and 0.36 V when hot. The diode
* drops with temperature and with fast devices as the core cascode's Vgs does,
* so the target rises there. At 1.32 V and ff_hot it stays near 0.50 V, which
* keeps the main mirror cascode out of triode (vb_raw is 0.72 V there).
xvref_diode vdd vdd vref_x vss sg13_lv_nmos w=8u l=0.13u ng=4
xrtop vref_x vref vss rhigh w=0.5u l=30u
xrsupply vdd vref vss rhigh w=0.5u l=137u
xrbot vref vref_r vss rhigh w=0.5u l=25.2u
xvref_en vref_r bias_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OTA with a pass in weak inversion
* The pass runs at 30 to 45 uA in 512 um, so it saturates at about 0.09 V at
* -40 C and 0.13 V at 85 C. While cas_on is low a second tail adds 150 uA, so
* the pass still slews the 30 pF of vcas by 1 V in about 50 ns at wake-up.
* The NMOS mirrors are 2 um long to keep the sink's output resistance up, and
* narrow so that the diode loads keep 50 mV of margin at ff 1.08 V 85 C.
xvtail vtail pbias vdd vdd sg13_lv_pmos w=30u l=1u ng=6
xvboost_en vboost cas_on vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xvboost vtail pbias vboost vdd sg13_lv_pmos w=300u l=1u ng=60
xvin_sense vreg_a sense_mid vtail vdd sg13_lv_pmos w=80u l=0.5u ng=16
xvin_ref vreg_b vref vtail vdd sg13_lv_pmos w=80u l=0.5u ng=16
xvload_a vreg_a vreg_a vss vss sg13_lv_nmos w=4u l=2u ng=1
xvload_b vreg_b vreg_b vss vss sg13_lv_nmos w=4u l=2u ng=1
xvturn vreg_g vreg_a vss vss sg13_lv_nmos w=4u l=2u ng=1
xvpdiode vreg_g vreg_g vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32
xvpass vcas vreg_g vdd vdd sg13_lv_pmos w=512u l=0.5u ng=128
xvsink vcas vreg_b vss vss sg13_lv_nmos w=16u l=2u ng=4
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
