* qualinea auxiliary gate bias: replica loop, trim ladder, tap selector and aux_en gating

.subckt qualinea_auxbias vdd vss pbias nbias bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux

* replica loop
* The replica in the core closes the loop from rep to rep_fb through its
* cascode. The level shift lets rep_fb sit 0.3 V above the replica gate, which
* keeps the replica cascode saturated with mid_r near the auxiliary drains.
xrep_feed rep_fb pbias vdd vdd sg13_lv_pmos w=120u l=1u ng=24
xrshift rep_fb rep vss rppd w=0.5u l=46u
xcrep rep vss cap_cmim w=57u l=57u

* ladder sink, 14 uA
xlad_sink tap0 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2

* ladder, 9.2 mV to the top tap then 3.8 mV a code at tt
xr7 rep tap7 vss rppd w=2u l=4.7u
xr6 tap7 tap6 vss rppd w=2u l=1.85u
xr5 tap6 tap5 vss rppd w=2u l=1.85u
xr4 tap5 tap4 vss rppd w=2u l=1.85u
xr3 tap4 tap3 vss rppd w=2u l=1.85u
xr2 tap3 tap2 vss rppd w=2u l=1.85u
xr1 tap2 tap1 vss rppd w=2u l=1.85u
xr0 tap1 tap0 vss rppd w=2u l=1.85u

* trim inverses
xt0b_p trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt0b_n trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1b_p trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1b_n trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2b_p trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2b_n trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tap selector, binary tree of NMOS passes; no current flows, so no drop
xs00 tap0 trim0_b s01 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs01 tap1 trim0 s01 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs02 tap2 trim0_b s23 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs03 tap3 trim0 s23 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs04 tap4 trim0_b s45 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs05 tap5 trim0 s45 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs06 tap6 trim0_b s67 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs07 tap7 trim0 s67 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs10 s01 trim1_b s03 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs11 s23 trim1 s03 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs12 s45 trim1_b s47 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs13 s67 trim1 s47 vss sg13_lv_nmos w=16u l=0.13u ng=8
xs20 s03 trim2_b tap_sel vss sg13_lv_nmos w=16u l=0.13u ng=8
xs21 s47 trim2 tap_sel vss sg13_lv_nmos w=16u l=0.13u ng=8

* aux enable, aux_en and bias_on
xen_nand_p1 aux_on_b aux_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_nand_p2 aux_on_b bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_nand_n1 aux_on_b aux_en en_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_nand_n2 en_mid bias_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_inv_p aux_on aux_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_inv_n aux_on aux_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output pass and pull-downs that hold vb_aux at vss when off
xsel_pass tap_sel aux_on aux_sel vss sg13_lv_nmos w=32u l=0.13u ng=16
xsel_off aux_sel aux_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xaux_off vb_aux aux_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vb_aux filter, 5 kohm and 5 pF
xrfilt aux_sel vb_aux vss rppd w=0.5u l=9.5u
xcfilt vb_aux vss cap_cmim w=57u l=57u

.ends qualinea_auxbias
