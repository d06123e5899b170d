* qualinea input network: coupling, termination and auxiliary gate feed

.subckt qualinea_input rfin_p rfin_n gate_p gate_n aux_p aux_n vb_main vb_aux vss

* coupling, 3.8 pF is 17 ohm at 2.4 GHz against the 25 ohm port
xcin_p rfin_p gate_p cap_cmim w=50u l=50u
xcin_n rfin_n gate_n cap_cmim w=50u l=50u

* termination, 2 x 50 ohm centred on vb_main
xrterm_p gate_p vb_main vss rppd w=10u l=1.79u
xrterm_n gate_n vb_main vss rppd w=10u l=1.79u

* auxiliary gates coupled from the main gates so both see one RF phase
xcaux_p gate_p aux_p cap_cmim w=36u l=36u
xcaux_n gate_n aux_n cap_cmim w=36u l=36u

* isolation, 2.6 kohm keeps the gate load 100 times above the port
xriso_p aux_p vb_aux vss rppd w=1u l=10u
xriso_n aux_n vb_aux vss rppd w=1u l=10u

.ends qualinea_input
