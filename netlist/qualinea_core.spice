* qualinea matched core: DMGTR transconductor, cascode and auxiliary replica

.subckt qualinea_core drain_p drain_n gate_p gate_n aux_p aux_n cas rep vss

* main pair, 85 uA/um puts gm3 below zero at every corner
xmain_p mid_p gate_p vss vss sg13_lv_nmos w=100u l=0.13u ng=50
xmain_n mid_n gate_n vss vss sg13_lv_nmos w=100u l=0.13u ng=50

* auxiliary pair, about 1 uA/um, below the gm3 peak near 3 uA/um
xaux_p auxmid_p aux_p vss vss sg13_lv_nmos w=256u l=0.13u ng=128
xaux_n auxmid_n aux_n vss vss sg13_lv_nmos w=256u l=0.13u ng=128

* cascode pair, eight times the main width so the main drains sit near 0.55 V
xcas_p drain_p cas mid_p vss sg13_lv_nmos w=800u l=0.13u ng=400
xcas_n drain_n cas mid_n vss sg13_lv_nmos w=800u l=0.13u ng=400

* The auxiliary pair gets its own cascode on the same gate line. On the main
* cascode source its drain current lost most of its third-order term.
xauxcas_p drain_p cas auxmid_p vss sg13_lv_nmos w=32u l=0.13u ng=16
xauxcas_n drain_n cas auxmid_n vss sg13_lv_nmos w=32u l=0.13u ng=16

* replica of the auxiliary pair, same fingers, diode-connected around its cascode
xrep mid_r rep vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* replica cascode at the auxiliary cascode density so mid_r sits near auxmid_p
xrep_cas rep cas mid_r vss sg13_lv_nmos w=10u l=0.13u ng=5

.ends qualinea_core
