Design failures
===============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix.

Main pair on the wrong side of its gm3 zero
-------------------------------------------

A DC sweep of one 100 um main device at tt showed gm3 crossing zero near 50 uA/um (gm/Id about 7.4). At the planned gm/Id of 8 the main gm3 is positive, so the auxiliary pair would have added to it. The cause is the short-channel device, whose mobility degradation only takes over above that density. The main pair now runs at about 87 uA/um, where gm3 is negative at tt, ss_cold and ff_hot, and the lost gm is made up by a higher drain load.

Output swing sets IM3
---------------------

With the first L-match (8 nH shunt coils, 14 um series capacitors) the gain was 13.7 dB but OIP3 only +11.8 dBm, and the auxiliary pair did not move IM3 at all. The drain swing pushed the cascode towards triode in the troughs. Raising vcas made it worse (+8.4 dBm at 1.1 V). The match was changed to 6 nH and 20 um capacitors, which gives about 11 dB and +15.5 dBm. The auxiliary pair still moves IM3 by well under 1 dB, because the remaining product comes from the output side and not from the main gm3. This is still open.

Control vectors lost between analyses
-------------------------------------

In the two-tone deck, loop counters made with ``let`` disappeared after each transient, because ngspice makes a new plot for every analysis and ``let`` writes into the current one. The search loop and the held code now use ``set`` variables, read back with ``$&``.

Scalar ``max`` in control blocks
--------------------------------

``max`` in an ngspice control block takes exactly two arguments. The shutdown deck first passed four, then a vector, and both failed. The peak is now taken with nested two-argument calls.

Comparator crowbar and clamp current
------------------------------------

The first ready comparator used one inverter, whose input rests near 0.45 V when settled, and drew 1 to 2 uA of crowbar current. With two inverters, clamping the OTA output to vss in power-down then drew 50 to 80 uA through the input pair. A PMOS header now opens the load mirror in power-down.

Comparator headroom at ss_cold
------------------------------

With 4 um by 2 um PMOS loads the load VSG was 0.63 V at 1.08 V and -40 C, which put the vref input device in triode and left the OTA a gain of about 3. The loads were widened to 16 um, which leaves about 0.2 V across the input device.

Auxiliary pair on the main cascode source
-----------------------------------------

With the auxiliary drain on the cascode source, the drain swing reached the main device through the cascode's DIBL and the main pair sat close to triode (Vds 0.37 V against a Vdsat of 0.30 V). The cross terms of gate and drain then made the main drain current about -64 dBc, and the auxiliary contribution, seen through the same node, was 6 to 10 dB too small to reach it. The cascode was widened to 800 um with vcas about 1.1 V, and the auxiliary pair now has its own cascode. The improvement at tt went from 0.8 dB to 12 dB.

Leakage in the trim search
--------------------------

The first trim search picked code 0 while the measured windows were best at code 2. The search's in-deck DFT ran over the closed window, whose duplicated end point leaks the two -14 dBm tones into the 2.55 GHz bin at about the level of the IM3 product. The search now drops the closing point, and a 10 uV line under a 1 V tone reads within 0.1 %.

vb_aux kicked up at wake-up
---------------------------

At ss_cold the woken circuit settled 0.12 dB away from the copy held at its running point. vb_aux was 27 mV high at 1.5 us and still falling. When vb_main rises during fast charge, the coupling capacitors from the main gates push the auxiliary gates and vb_aux up, and that charge can only leave through the tap selector. At ss_cold the taps sit near 0.47 V, so the NMOS passes see about 0.6 V of gate drive against a cold threshold and are barely on. The selector passes were widened from 1 um to 16 um, the output pass to 32 um and the charge pass on vb_aux to 32 um. The bias filters were also cut from 20 to 5 kohm. A stronger fix (a pass with more gate drive, or a path that returns the kick during charge) is still open.

Two-tone IM3 read at an unconverged step
----------------------------------------

The first two-tone deck ran gear at a 5 ps step. Its IM3 readings moved by up to 6 dB between codes and between windows, and the trim search picked code 2 on that noise. A tighter vntol and abstol had given the same figures, which we wrongly took as proof that the products were above the floor. The error came from the time step. At a fixed 2.5 ps step both gear and trapezoidal integration agree with 1.25 ps within 0.02 dB, and trapezoidal stays closer at 5 ps, so the deck now uses trapezoidal at 2.5 ps, and the row ``im3_convergence`` checks it at every corner.

Held code lost the slow corner
------------------------------

On the converged bench, code 2 gave -1.9 dB of IMD3 improvement at ss_cold, and an unheld search wanted the top code at tt and ss_cold but code 4 at ff_hot. The replica sat 83 mV above vb_aux at every corner, so the auxiliary density followed exp(-83 mV/nVt) and ran 0.21, 0.42 and 0.72 uA/um at ss_cold, tt and ff_hot. Its cascode was in triode, so the replica did not see the auxiliary drain either. A sweep of vb_aux by a forced source showed that the best auxiliary density lies between 0.78 and 0.98 uA/um at every corner and crossing. The replica now runs at about 1.5 uA/um in a loop that keeps its cascode saturated, and the ladder offset is 11 to 38 mV, so the density changes by less than 15 % over temperature.

Auxiliary drain on the main cascode source, once more
-----------------------------------------------------

With the converged bench we tried again to put the auxiliary drains on the main cascode sources, as in the textbook DMGTR, and separately to pull 1 mA more through each auxiliary cascode so that its source node is stiffer. Both removed the cancellation: the best improvement fell from 7.5 to 0.7 dB at tt. The auxiliary cascode, at about 7 uA/um, is part of what cancels the third-order term, so its size and current are now fixed with the auxiliary pair, and the replica cascode copies its density.

Main current set by the PMOS mirror
-----------------------------------

The main pair carried 7.1 mA at ss_cold and 9.4 mA at ff_hot for 8.5 mA at tt. The iref copy had its enable switch at the source, which degenerated it by up to 10 % at ss_cold, and the short PMOS feeds ran within 50 mV of triode at 1.08 V. The enable moved to the drain side, the reference pair went to 4 um length, and the PMOS mirror doubled in width at 1 um length. The main current now spans 8.8 to 10.4 mA over the corners.

Gain at 1.08 V and 85 C
-----------------------

Gain at ss 1.08 V 85 C was 9.1 dB, and the main gm was 40 mS against 49 mS at tt. Besides the mirror repair, the main pair went from 100 um at 87 uA/um to 120 um at 82 uA/um, which raises gm per milliamp. A 140 um pair at 70 uA/um gave 11.7 dB there, but its higher output swing cut the IMD3 improvement to about 6 dB at tt, so 120 um is the compromise.

Extracted core simulated finger by finger
-----------------------------------------

Magic's netlist of the drawn core holds 1,228 single-finger devices, and one two-tone window on it took more than eight times as long as on the schematic. ``layout/merge_fingers.py`` joins the fingers that share every terminal into one device with its ng, summing the junction areas and keeping every wiring capacitor, and the sign-off configuration simulates that netlist.

Extracted core unstable above 6 GHz
-----------------------------------

The first sign-off run on the extracted core gave K of -2.6 at 10 GHz at ss_cold, where the schematic had given 5.3. The cascode rows put about 100 fF of wiring between each drain and its cascode source (mid_p, mid_n), and with the cascode gate held at AC ground that capacitance turns the cascode into a Colpitts-like stage whose drain reflects gain. Removing only those capacitors from the extraction restored K to 3.9. Each drain now has an rppd and cap_cmim snubber to vss (about 150 ohm and 55 fF), which holds K above 3 over the band and costs about 0.1 dB of gain at 2.4 GHz.

Extracted core detunes the match
--------------------------------

The extracted drains carry about 0.2 pF of wiring each, against the 60 fF that the schematic's wire-load estimate had given them. That raised the gain by 0.7 dB and cut the IMD3 improvement at tt from 8 to 6 dB. The shunt coils went from 4.25 to 3.8 nH and the series capacitors from 20 to 22 um a side, which brings the gain back and widens the cancellation, at ff 1.08 V 85 C most of all (2.6 to 3.8 dB).

Model IM3 off by 0.9 dB from unequal sidebands
----------------------------------------------

The first fit of the model averaged the lower and upper IM3 lines of each transistor window as complex numbers. On this circuit the lower line is 4 to 5 dB below the upper one and about 50 degrees apart in phase, so the average missed the OIP3 that the bench reads (from the larger line) by 0.9 dB. The fit now keeps the larger line, with phases referred to the carrier, and fits the output limiter together with the polynomial, because the limiter adds about 0.4 dB to IM3 at -25 dBm. The model bench at tt then agrees within 0.13 dB.

Bias time constants from a log fit
----------------------------------

vb_raw overshoots to about 1.0 V before it settles at 0.78 V, and vb_aux overshoots when the cascode comes on, so a log-linear fit of the settling gave 57 ns or 100 ns for nearly equal waveforms. model/settle_fit.py now takes each time constant from the 20 % and 80 % crossings of the final value, which repeat within 0.1 %.

Bleed at the auxiliary cascode source
-------------------------------------

To keep the phase of the auxiliary path from following the trim code, we sank a fixed bleed current from each auxiliary cascode source, so that the cascode's gm would be set by the bleed and not by the auxiliary current. An AC injection confirmed the intent: with 500 uA a side the phase of the auxiliary path moved by 4 degrees over the eight codes instead of 18. The cancellation went with it. The IMD3 improvement at code 4 fell from 11.5 to 4.7, 3.0 and 1.8 dB at tt for 125, 250 and 500 uA of bleed, and from 3.7 to 1.0, 0.5 and 0.1 dB at ff 1.08 V 85 C. The phasors show why. The auxiliary IM3 at the output is mostly made by the auxiliary cascode itself, which runs in weak inversion, so its source voltage is a logarithm of its current, and the source capacitance turns the third-order part of that logarithm into an IM3 current. The bleed linearises the cascode and removes that share, and what is left, the auxiliary pair's own gm3, is 6 to 7 dB too small and lags the needed phase by about 50 degrees. The bleed was taken out.

Pole capacitor at the auxiliary cascode source
----------------------------------------------

A cap_cmim of about 0.25 or 0.5 pF from each auxiliary cascode source to vss rotated the auxiliary IM3 by 40 to 70 degrees further behind the main residual, and the improvement at code 4 fell to -0.2 and -2.3 dB at tt. The auxiliary contribution needs less lag, not more, so no capacitor was kept.

Wider auxiliary cascode with its replica
----------------------------------------

A 64 um auxiliary cascode turned the auxiliary IM3 about 9 degrees further ahead, which raised the improvement at code 4 from 11.5 to 13.3 dB at tt and from 3.7 to 4.1 dB at ff 1.08 V 85 C. The replica cascode then had to follow the new density (12 um), and with it the improvement fell to 5.5 dB at ff_hot and 3.1 dB at ss 1.32 V -40 C, because the replica's drain no longer sat where the auxiliary drain sits. A 16 um cascode lost at every condition (5.8 dB at tt). The cascode stays at 32 um.

Temperature share of the main current
-------------------------------------

A weak-inversion beta multiplier on rppd added a share to the main current that rose by about 60 % from -40 to 85 C. At ss the rppd corner (wcs) takes most of that rise back, so the main current at ss 1.08 V 85 C grew by only 0.6 %, and the gain by 0.14 dB on the schematic. At the cold crossings the current fell instead (by 7 % at ss_cold and 6 % at ss 1.32 V -40 C), which moved the main pair's IM3 residual and took the IMD3 improvement at ss 1.32 V -40 C from 6.4 to 2.7 dB at the held code. A first cut with 1 um copies had also lost 26 % of the current at ss_cold, because the copies sat in moderate inversion at another drain voltage than their diodes. The share was taken out. The main current is again a fixed copy of iref, now 0.875 of it into a 2 um long PMOS mirror that holds its copy within 2 % at 1.08 V, and it runs 4 % higher at tt than before, so the gain at ss 1.08 V 85 C reaches 10.7 dB.

vcas target that did not follow the supply
------------------------------------------

The first vcas regulator held the main drains at a reference made of an NMOS diode and an rppd on a copy of iref, 0.48 V at tt and lower at ff and hot, so that the replica cascode stayed saturated. It met every saturation margin, but the main drains fell from 0.54 to 0.42 V at ff_hot, and the IMD3 improvement there from 10 to 4.4 dB. A plain rppd reference (0.50 V) lifted ff_hot to 7.4 dB but took ff 1.08 V 85 C from 3.6 to 2.5 dB, under its 3 dB row (copies of the two-tone window deck at code 4, run outside the benches). The IM3 residual of the main pair depends on how the drain headroom is shared between the main device and its cascode, and that headroom scales with the supply, since the drains sit at the supply through the coils. The regulator now holds the drains at 0.4 of the supply through an rppd divider, which gives 10.7 dB at ff_hot and 3.5 dB at ff 1.08 V 85 C (signoff run of commit c004f12). Two margins stay under 50 mV at ff_hot (the open items give them).

vcas regulator tail in triode
-----------------------------

The regulator's PMOS-input tail had -3 mV of margin at ss 1.08 V 85 C and 18 mV at ss_cold, because the input pair sits near 0.4 V and needs its VSG at the lowest supply. The pair was widened to 80 um, which leaves 64 mV or more.

Cascode dummies on the output node
----------------------------------

Dummies at the ends of the cascode rows have to sit on the end column's net (drain_p or drain_n), since a dummy on vss would be a real device between the output and vss. They passed DRC and LVS, but Magic gave one dummy per output the whole output node's diffusion (240 um2 and 2.3 mm of perimeter) as its source junction. In the two-tone bench at tt the gain fell from 12.3 to 11.2 dB, and the gain row at tt 1.08 V 85 C failed. The cascode rows have no dummies (Core wiring).

Drain straps and K
------------------

The first redrawn core strapped the main drains every 5 um and ran Metal4 along the whole output bus. That raised the coupling from each output to its cascode source from 101 to 120 fF, and K fell to 1.83 at ss_cold. With straps every 10 um and Metal4 only at the landings the coupling is 105 fF and K stays at 2.7 or more.

Extraction overwritten by its own merge
---------------------------------------

Once the core's configuration named the merged netlist as its extraction, ``signoff extract`` copied that netlist back over Magic's output, and the merge then failed on a netlist that had no finger left to merge. The configuration now takes the path from a [vars] entry that the Makefile's extract rule sets.

DC slice that would not converge
--------------------------------

The phasor study's DC slice first held a copy of the core at fixed running voltages. Its operating point failed at 8 of 36 points, and a ramp from zero failed at its second point. The copy's pins now follow the driver's nets through unity VCVS, so both solve together. The third difference of 8.5 mA is a fraction of a microampere, and values passed through ``set`` keep only six digits, so all five points of a difference are taken from one ``dc`` sweep and differenced as vectors, at reltol 1e-8.

Missing tone read as a tone
---------------------------

A window without one of its tones still gives a DFT bin of about 1e-18 there, so a check for a zero fundamental never fired. The phasor reader now requires each fundamental to lie above both IM3 lines.

vcas regulator slower than the fast charge
------------------------------------------

The first regulator could source only about 160 uA into the 30 pF on vcas, because its pass device was 8 times a diode that the amplifier's 20 uA tail fed. vcas then took about 250 ns to rise, and while it was low the main mirror's cascode was off, its diode starved and vb_raw ran up, so vb_main overshot to 1.04 V under the fast charge at ss_cold. The coupling capacitors carried that into vb_aux, which was still 72 mV above the held copy 1.5 us later, and the wake-up bench read 2.5 dB at 1 us and 1.5 dB over the last 100 ns against the 0.5 and 0.05 dB rows. The tail was doubled and the pass device made 16 times its diode, which slews vcas by 1 V in about 50 ns, and vb_aux then settles within 1 mV of the held copy by 800 ns. The sink first kept its ratio of 8, which gave the amplifier a systematic offset at the regulator's low loop gain and raised the main drains by 28 mV at tt and 41 mV at ff_hot, so the sink is now 16 times its diode too.

Tap decode with a NOR2 on aux_on_b
----------------------------------

The first one-hot decode was a NAND3 of the trim literals and a NOR2 with aux_on_b. In power-down the node between the NOR2's series PMOS devices floats, and the power-down operating point of the bias blocks failed at ss_cold. The decode is now a NAND4 of the three literals and aux_on with an inverter, whose output stages are always driven.

Power-down operating point with the wide passes
-----------------------------------------------

With the eight 46 um passes, the power-down operating point of the wake-up bench failed every stepping method and the transient fallback at ss 1.32 V -40 C, where the old tree and 16 um passes converged. The ladder floats in power-down between its off feed and sink, and the wide off passes tie it to aux_sel. Holding rep at vss in power-down did not help. The wake-up benches now put 10 Gohm instead of 1 Tohm from every node to ground, which converges at every corner and crossing and adds about 0.1 nA a node.

Ready seven cycles after cas_on
-------------------------------

A wait of seven cycles after cas_on (ready 556 ns after en) left vb_aux within 2 mV of the held copy at the three corners (1.12, 1.36 and 0.37 mV), but 3.35 mV off at ss 1.08 V 85 C and 2.11 mV at ss 1.32 V -40 C. There vb_main is still 10 to 20 mV low after charge, and as it creeps up through its slow filter the auxiliary gate coupling capacitors drag vb_aux along. The wait is now eleven cycles (681 ns), and both slow crossings are rows in CI. Shortening charge to six cycles instead left vb_aux 3.7 mV off at tt.

Model limiter at every drive
----------------------------

The first per-code model kept its Rapp limiter active at every drive. The fitted curve is soft (order near 1.5), so it added IM3 at small drive that the polynomial cancelled only at the two fit drives, and the model's OIP3 at code 4 and -25 dBm came out 2.3 dB off. The polynomial alone was within 0.1 dB. The power term is now held above the -20 dBm window's peak envelope power, and the limiter acts only above that point.

Running-state operating point with the decode stacks
----------------------------------------------------

With the NAND4 decode, the running-state operating point of the two-tone and convergence benches failed every stepping method at ss_cold, at ss 1.32 V -40 C and in the ss_cold mismatch samples, and ngspice fell back to a transient, which the old binary tree did not need. The figures of that CI run (commit 31bbfbf) matched the previous release's within 0.01 dB, but a fallback leaves no guarantee that a node has settled. The stacks of the unselected codes leave nodes between off devices, which at -40 C are tied only by gmin. Both benches now put 1 Tohm from every node to ground, as the wake-up benches do, and the operating point converges by gmin stepping at those conditions.

vcas sensed at the mirror node
------------------------------

The regulator held the source of the main mirror's cascode at its target, but that cascode's drain sits on vb_raw rather than near the supply, so its source read 4 to 39 mV away from the main drains. The regulator now senses a separate drain replica (one main finger under a core cascode slice with its drain on vdd), whose cascode sees the core cascode's Vds.

vcas loop broken at one gate
----------------------------

With the testbench's break at the drain replica's cascode gate alone, the loop gain read 6 to 7 dB low (22.6 against 29.4 dB at tt). The main mirror cascode's gate on vcas closes a second path to the OTA through vb_raw and vb_main. Both gates now sit on the break node.

vcas pass in strong inversion
-----------------------------

At 320 uA in 128 um the pass needed about 0.18 V to saturate and dropped out at 1.08 V (loop gain -4.8 dB at ss_cold). It is now 512 um at 30 to 45 uA in weak inversion, and a second tail switched in while cas_on is low keeps the wake-up slew.

vcas target from a fixed current through a resistor
---------------------------------------------------

An offset made by a fixed current through a resistor followed the resistors' absolute value, 10 to 25 % over the passive corners, and put the target at 0.65 V at ff_hot. The target is now a ratio divider with an NMOS diode term.

Wide diode loads in the vcas OTA
--------------------------------

With 16 um diode loads the OTA's loads kept only 47 mV of margin at ff 1.08 V 85 C. They are now 4 um, with the sink at 16 um to keep the mirror ratio.

Replica cascode drain on vcas
-----------------------------

Holding rep_fb exactly on vcas would leave the replica feed in triode at ss_cold, where vcas sits within 80 mV of the supply. A 28 kohm resistor in the amplifier's vcas leg holds rep_fb about 0.2 V under vcas instead.

Replica feed kept with a sink copy
----------------------------------

Keeping the 120 um feed and taking the ladder's 14 uA back out of rep_fb with a copy of the ladder sink moved the replica current by 2.2 to 5.2 uA through the channel-length modulation of feed and sink at their new Vds, which put vb_aux 2.4 to 6.5 mV low. A 32 um sink of 4 um length, which is no copy of the 8 um, 1 um sink, cost 7 to 19 uA and 10 to 20 mV. There is no sink now, and the feed is scaled to 93.4 um.

Replica amplifier input under a narrow diode
--------------------------------------------

With an 8 um, 0.5 um or a 16 um, 1 um PMOS diode above it, the amplifier's input device kept 35 to 49 mV of margin at ss_cold, and a 2 um, 2 um input made it 44 mV, because strong inversion raised its Vdsat more than its Vgs. A 32 um, 1 um diode in weak inversion gives 83 mV.

Replica loop without compensation
---------------------------------

With the amplifier driving rep, the loop had two high-impedance nodes and -6.7 degrees of phase margin at tt. 1 pF from rep_fb to rep splits the poles, for 85 degrees or more.

Pull-down on the replica amplifier's tail
-----------------------------------------

Pulling the amplifier's tail to vss in power-down left the power-down operating point at ss_cold without a solution. The resistor node above the tail is pulled instead, and the tail follows it through the resistor.

Measures that find nothing in a loop testbench
----------------------------------------------

signoff marks a row as not measured when any measure of its run fails, so a loop testbench that looked for an optional -180 degree crossing with meas lost every figure where there was none. The crossing is now tested on the vectors before its meas runs.

String comparison in an ngspice control block
---------------------------------------------

In the lobe testbench, ``if $name eq high`` compared nothing and was silently false, so a confirm window was skipped. The testbench now loops over a list variable and indexes it.

Lobe edge read on a steep flank
-------------------------------

At ss 1.32 V -40 C the lobe rises to 20.8 dB within about 15 mV, and with points 10 to 11 mV apart the interpolation placed the low edge where its own confirm window read 5.61 dB. The confirmed figure is the one the Auxiliary path phasors page prints, so the page shows the miss. Closer points there, or a second window at a corrected edge, would fix it.
