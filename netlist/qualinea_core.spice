* qualinea matched core: DMGTR transconductor, cascode and auxiliary replica

.subckt qualinea_core drain_p drain_n gate_p gate_n aux_p aux_n cas rep vss

* main pair, 85 uA/um puts gm3 below zero at every corner
xmain_p mid_p gate_p vss vss sg13_lv_nmos w=100u l=0.13u ng=50
xmain_n mid_n gate_n vss vss sg13_lv_nmos w=100u l=0.13u ng=50

* auxiliary pair, about 0.15 uA/um at trim code 3, well below the gm3 peak near 3 uA/um
xaux_p mid_p aux_p vss vss sg13_lv_nmos w=64u l=0.13u ng=32
xaux_n mid_n aux_n vss vss sg13_lv_nmos w=64u l=0.13u ng=32

* cascode pair, four times the main width to keep vcas low at ss_cold
xcas_p drain_p cas mid_p vss sg13_lv_nmos w=400u l=0.13u ng=200
xcas_n drain_n cas mid_n vss sg13_lv_nmos w=400u l=0.13u ng=200

* replica of the auxiliary pair, same fingers, diode-connected around its cascode
xrep mid_r rep vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* replica cascode near the main cascode density so mid_r sits near mid_p
xrep_cas rep cas mid_r vss sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends qualinea_core
