* qualinea auxiliary gate bias: replica loop, trim ladder, tap selector and aux_en gating

.subckt qualinea_auxbias vdd vss pbias nbias vcas bias_on aux_en trim0 trim1 trim2 rep rep_fb aux_sel vb_aux

* replica loop
* An NMOS-input amplifier drives the replica gate rep and holds the replica
* cascode's drain rep_fb about 0.2 V under vcas, so the cascode keeps a Vds of
* its own Vgs less 0.2 V. rep_fb is not held on vcas itself because at ss_cold
* vcas sits within 30 mV of the supply, which would leave the feed in triode.
* The amplifier output sources the ladder current, and the feed carries the
* replica alone, scaled from the 120 um that fed replica and ladder together so
* that vb_aux stays where it was (about 2 mV at most).
xrep_feed rep_fb pbias vdd vdd sg13_lv_pmos w=93.4u l=1u ng=24
xcrep rep vss cap_cmim w=57u l=57u

* amplifier tail, a copy of the ladder sink (14 uA)
xamp_tail amp_tail nbias vss vss sg13_lv_nmos w=8u l=1u ng=2

* input pair, 7 uA a side
* The 28 kohm in the vcas leg sets the 0.2 V offset, and with the pair's 1/gm
* it sets the transconductance, so the unity frequency follows a resistor.
xamp_in_ref vdd vcas amp_shift vss sg13_lv_nmos w=4u l=1u ng=2
xamp_shift amp_shift amp_tail vss rppd w=0.5u l=54u
xamp_in_fb amp_load rep_fb amp_tail vss sg13_lv_nmos w=4u l=1u ng=2

* output mirror, 1:2, so the output carries the 14 uA of the ladder at balance
* Wide and weakly inverted, so the input device under it keeps 80 mV at ss_cold.
xamp_load amp_load amp_load vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xamp_out rep amp_load vdd vdd sg13_lv_pmos w=64u l=1u ng=16

* Miller compensation across the replica
* rep (xcrep, amplifier output) and rep_fb (feed against cascode) are both high
* impedance. 1 pF between them splits the two poles: the dominant one is set by
* this capacitor and the replica's gain, and rep_fb moves out to about gm of the
* replica on xcrep. 85 degrees or more of phase margin at every corner.
xcmiller rep_fb rep cap_cmim w=26u l=26u

* power-down pulls
* amp_shift is pulled rather than the tail, which reaches vss through the
* resistor. Pulling the tail left the power-down operating point at ss_cold
* without a solution.
xon_inv_p bias_on_b bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xon_inv_n bias_on_b bias_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrep_off rep bias_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfb_off rep_fb bias_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xshift_off amp_shift bias_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xload_off amp_load bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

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

* aux enable, aux_en and bias_on
xen_nand_p1 aux_on_b aux_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_nand_p2 aux_on_b bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_nand_n1 aux_on_b aux_en en_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_nand_n2 en_mid bias_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_inv_p aux_on aux_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_inv_n aux_on aux_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tap decode
* A NAND4 and an inverter per code, so one select line is high while aux_on is
* high and none while it is low. The code is static, so the gates are minimum
* logic. A NOR2 on aux_on_b would save the inverter, but it leaves the node
* between its off PMOS floating in power-down, and the power-down operating point
* then fails at ss_cold.

* code 0
xnand0_p0 sel0_b trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand0_p1 sel0_b trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand0_p2 sel0_b trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand0_p3 sel0_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand0_n0 sel0_b trim0_b nand0_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand0_n1 nand0_a trim1_b nand0_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand0_n2 nand0_b trim2_b nand0_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand0_n3 nand0_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv0_p sel0 sel0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv0_n sel0 sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 1
xnand1_p0 sel1_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand1_p1 sel1_b trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand1_p2 sel1_b trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand1_p3 sel1_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand1_n0 sel1_b trim0 nand1_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand1_n1 nand1_a trim1_b nand1_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand1_n2 nand1_b trim2_b nand1_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand1_n3 nand1_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv1_p sel1 sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv1_n sel1 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 2
xnand2_p0 sel2_b trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand2_p1 sel2_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand2_p2 sel2_b trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand2_p3 sel2_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand2_n0 sel2_b trim0_b nand2_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand2_n1 nand2_a trim1 nand2_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand2_n2 nand2_b trim2_b nand2_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand2_n3 nand2_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2_p sel2 sel2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv2_n sel2 sel2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 3
xnand3_p0 sel3_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand3_p1 sel3_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand3_p2 sel3_b trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand3_p3 sel3_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand3_n0 sel3_b trim0 nand3_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand3_n1 nand3_a trim1 nand3_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand3_n2 nand3_b trim2_b nand3_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand3_n3 nand3_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv3_p sel3 sel3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv3_n sel3 sel3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 4
xnand4_p0 sel4_b trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand4_p1 sel4_b trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand4_p2 sel4_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand4_p3 sel4_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand4_n0 sel4_b trim0_b nand4_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand4_n1 nand4_a trim1_b nand4_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand4_n2 nand4_b trim2 nand4_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand4_n3 nand4_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv4_p sel4 sel4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv4_n sel4 sel4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 5
xnand5_p0 sel5_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand5_p1 sel5_b trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand5_p2 sel5_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand5_p3 sel5_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand5_n0 sel5_b trim0 nand5_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand5_n1 nand5_a trim1_b nand5_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand5_n2 nand5_b trim2 nand5_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand5_n3 nand5_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv5_p sel5 sel5_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv5_n sel5 sel5_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 6
xnand6_p0 sel6_b trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand6_p1 sel6_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand6_p2 sel6_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand6_p3 sel6_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand6_n0 sel6_b trim0_b nand6_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand6_n1 nand6_a trim1 nand6_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand6_n2 nand6_b trim2 nand6_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand6_n3 nand6_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv6_p sel6 sel6_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv6_n sel6 sel6_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code 7
xnand7_p0 sel7_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand7_p1 sel7_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand7_p2 sel7_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand7_p3 sel7_b aux_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand7_n0 sel7_b trim0 nand7_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand7_n1 nand7_a trim1 nand7_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand7_n2 nand7_b trim2 nand7_c vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand7_n3 nand7_c aux_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv7_p sel7 sel7_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv7_n sel7 sel7_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tap passes, 1.7 kohm at code 4 and ss_cold, where the gate sees 1.07 V and
* the source 0.51 V
xpass0 aux_sel sel0 tap0 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass1 aux_sel sel1 tap1 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass2 aux_sel sel2 tap2 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass3 aux_sel sel3 tap3 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass4 aux_sel sel4 tap4 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass5 aux_sel sel5 tap5 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass6 aux_sel sel6 tap6 vss sg13_lv_nmos w=46u l=0.13u ng=23
xpass7 aux_sel sel7 tap7 vss sg13_lv_nmos w=46u l=0.13u ng=23

* pull-downs that hold aux_sel and vb_aux at vss when off
xsel_off aux_sel aux_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xaux_off vb_aux aux_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vb_aux filter, 5 kohm and 5 pF
xrfilt aux_sel vb_aux vss rppd w=0.5u l=9.5u
xcfilt vb_aux vss cap_cmim w=57u l=57u

.ends qualinea_auxbias
