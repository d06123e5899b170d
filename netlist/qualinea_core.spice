* qualinea matched core: DMGTR transconductor, cascodes and auxiliary replica

.subckt qualinea_core drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas cas_rep rep rep_fb vss

* main pair, 85 uA/um at tt, where gm3 is negative at every corner
xmain_p mid_p gate_p vss vss sg13_lv_nmos w=120u l=0.13u ng=60
xmain_n mid_n gate_n vss vss sg13_lv_nmos w=120u l=0.13u ng=60

* auxiliary pair, 1.0 uA/um at the held code, near the top of its gm3 curve
xaux_p auxmid_p aux_p vss vss sg13_lv_nmos w=256u l=0.13u ng=128
xaux_n auxmid_n aux_n vss vss sg13_lv_nmos w=256u l=0.13u ng=128

* main cascodes, wide so that vcas fits under the supply at ss_cold
xcas_p drain_p cas mid_p vss sg13_lv_nmos w=800u l=0.13u ng=400
xcas_n drain_n cas mid_n vss sg13_lv_nmos w=800u l=0.13u ng=400

* auxiliary cascodes on the same gate line, sources brought out as test points
* The source pole of this cascode lags the auxiliary IM3 current by 35 to 40 degrees
* against the main path, and the main pair's residual needs that lag. With the
* auxiliary drains on the main cascode source the best improvement was 2.5 dB at tt.
xauxcas_p drain_p cas auxmid_p vss sg13_lv_nmos w=32u l=0.13u ng=16
xauxcas_n drain_n cas auxmid_n vss sg13_lv_nmos w=32u l=0.13u ng=16

* replica, same finger as the auxiliary pair, 1.5 uA/um at tt
xrep mid_r rep vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* replica cascode near the auxiliary cascode density, so mid_r follows auxmid_p
* Its gate is on vcas itself, which is charged while bias_on is high.
xrep_cas rep_fb cas_rep mid_r vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends qualinea_core
