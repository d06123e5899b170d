* qualinea fast charge: passes across the bias filter resistors while charge is high

.subckt qualinea_charge vdd vss charge vb_raw vb_main aux_sel vb_aux

xcharge_b_p charge_b charge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcharge_b_n charge_b charge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* vb_main sits near 0.8 V, so the PMOS half carries most of the charge
xmain_p vb_raw charge_b vb_main vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmain_n vb_raw charge vb_main vss sg13_lv_nmos w=4u l=0.13u ng=1

* vb_aux sits at 0.37 to 0.47 V, an NMOS pass is enough if it is wide
xaux_n aux_sel charge vb_aux vss sg13_lv_nmos w=32u l=0.13u ng=16

.ends qualinea_charge
