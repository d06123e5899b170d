* qualinea auxiliary-path bleed: fixed sinks at the auxiliary cascode sources, and the pole capacitors

.subckt qualinea_bleed vss nbias auxmid_p auxmid_n

* bleed sinks, 20 times the 25 uA nbias diode, about twice the auxiliary current
* The auxiliary cascode then carries mostly this fixed current, so its gm and the
* phase of the auxiliary path hardly move with the trim code.
xsink_p auxmid_p nbias vss vss sg13_lv_nmos w=320u l=1u ng=80
xsink_n auxmid_n nbias vss vss sg13_lv_nmos w=320u l=1u ng=80

.ends qualinea_bleed
