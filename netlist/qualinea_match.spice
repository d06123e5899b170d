* qualinea output L-match: shunt coils to vdd and series cap_cmim
* The coils are tuned against the extracted core, whose drains carry about
* 0.2 pF of wiring each.

.subckt qualinea_match vdd drain_p drain_n rfout_p rfout_n
.param lmatch=3.8n cmatch_side=22u

* shunt coils, series R for Q = 12 at 2.4 GHz
lsh_p drain_p coil_p {lmatch}
rsh_p coil_p vdd {2*3.14159*2.4e9*lmatch/12}
lsh_n drain_n coil_n {lmatch}
rsh_n coil_n vdd {2*3.14159*2.4e9*lmatch/12}

* series capacitors into the 50 ohm halves of the load
xcser_p drain_p rfout_p cap_cmim w={cmatch_side} l={cmatch_side}
xcser_n drain_n rfout_n cap_cmim w={cmatch_side} l={cmatch_side}

.ends qualinea_match
