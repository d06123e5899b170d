* qualinea output L-match: shunt coils to vdd and series cap_cmim
* The coils are tuned against the extracted core, whose drains carry about
* 0.2 pF of wiring each.

.subckt qualinea_match vdd vss drain_p drain_n rfout_p rfout_n
.param lmatch=3.8n cmatch_side=22u

* shunt coils, series R for Q = 12 at 2.4 GHz
lsh_p drain_p coil_p {lmatch}
rsh_p coil_p vdd {2*3.14159*2.4e9*lmatch/12}
lsh_n drain_n coil_n {lmatch}
rsh_n coil_n vdd {2*3.14159*2.4e9*lmatch/12}

* series capacitors into the 50 ohm halves of the load
xcser_p drain_p rfout_p cap_cmim w={cmatch_side} l={cmatch_side}
xcser_n drain_n rfout_n cap_cmim w={cmatch_side} l={cmatch_side}

* drain snubbers, about 150 ohm and 55 fF
* On the extracted core, the drain-to-mid wiring of the cascode rows makes the
* drains reflect gain above 6 GHz, and K falls below 1. The snubbers cost about
* 0.1 dB of gain at 2.4 GHz.
xrsnub_p drain_p snub_p vss rppd w=2u l=1.2u
xcsnub_p snub_p vss cap_cmim w=6u l=6u
xrsnub_n drain_n snub_n vss rppd w=2u l=1.2u
xcsnub_n snub_n vss cap_cmim w=6u l=6u

.ends qualinea_match
