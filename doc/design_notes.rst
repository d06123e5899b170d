Design notes
============

The auxiliary pair cancels the main pair's third-order term only where its own IM3 current reaches the output with the main residual's magnitude and the opposite phase, and that must hold over process, supply and temperature with one trim code chosen at tt. These notes explain how the main bias and the auxiliary bias hold it, what the auxiliary path does to the phase, how the two-tone figures are made trustworthy, and what it costs to check in CI. The wiring of the drawn core is on its own page (Core wiring).

Main bias and vcas
------------------

The main current is a fixed copy of iref. A 0.875 copy of the reference diode feeds a PMOS mirror of 2 um length, which multiplies it by 3.7 into the main mirror diode (about 162 uA, for 10.2 mA in each 120 um main device at tt). The long mirror keeps its copy within 2 % with the 0.22 V that its output has at 1.08 V. A share of the current that rises with temperature was tried and dropped (Design failures, Temperature share of the main current), so the gain at ss 1.08 V 85 C is held by the current alone and reaches about 10.7 dB on the extracted core, short of the 11 dB we aimed at.

vcas comes from a regulator, and the regulator must stay out of dropout at every corner and crossing. A PMOS-input OTA compares a replica of the main drains with a target vref and drives a PMOS pass device from vdd against an NMOS sink. The replica is one main finger on vb_main under a 12 um slice of the core cascode, with its drain on vdd so that the slice sees the core cascode's Vds. The old sense node, the source of the main mirror's cascode, has its cascode drain on vb_raw and read 4 to 39 mV away from the main drains (Design failures). The slice is 17 % denser than the core cascode, which reads about 6 mV low and cancels the OTA's offset, so the main drains stay within 8 mV of vref everywhere.

At 1.08 V the supply must hold the main pair with 50 mV of margin, the core cascode's gate-source voltage and the pass. At ss_cold these are about 0.32, 0.66 and 0.08 V, so they barely fit, and at ss 1.08 V 85 C the main pair needs about 0.355 V while the cascode needs only about 0.61 V. A target that does not move with temperature cannot serve both, so vref is about half the supply less 0.4 of a short-channel NMOS diode. The diode's drop falls with temperature and with fast devices, as the core cascode's Vgs does, so the target rises there. It is 0.33 V at ss_cold, 0.36 V at ss 1.08 V 85 C, 0.42 V at tt, 0.50 V at ff_hot, 0.47 V at ff 1.32 V -40 C, 0.39 V at ff 1.08 V 85 C and 0.44 V at ss 1.32 V -40 C (Operating point). At ff_hot 0.50 V leaves the main mirror cascode 53 mV of margin, where the old 0.53 V left it 3 mV in triode.

The pass is 512 um at 30 to 45 uA, in weak inversion, so it saturates at about 0.08 V at -40 C and 0.13 V at 85 C. While cas_on is low a second tail of 150 uA is switched in, which keeps the wake-up slew of the 30 pF on vcas near what it was. The row ``vcas_loop_gain`` reads the DC loop gain (20 dB or more), ``vcas_drain_error`` the main drains against vref (10 mV or less) and ``vcas_loop_stability`` the phase margin (45 degrees or more), at the three corners and at both crossings of each. The testbench breaks the loop at the gates of the slice and of the mirror cascode together, because the mirror cascode closes a second path to the OTA through vb_raw and vb_main, and a break at the slice alone read 6 to 7 dB too little gain. It loads the drains with the output match and the host load, and a loop gain that never reaches unity stops it with an error. On the extracted core the loop gain is 20.8 to 34.7 dB, the drain error 0.4 to 7.6 mV and the phase margin 75 to 85 degrees (``signoff sim`` of vcas_loop at the seven conditions on commit 8c61c7a).

At ss_cold and at ss 1.08 V 85 C the pass still sits 9 and 25 mV inside triode, and at ff 1.08 V 85 C it keeps 40 mV. We gave the main pair its 50 mV rather than the pass, and the loop gain stays at 20.8 dB or more there, so the regulator holds the drains within 1 mV at both slow 1.08 V points. The open items list the pass's margin with its attempts.

The divider's foot is switched by bias_on, so it draws nothing in power-down. The row ``bias_startup`` ramps the supply of the bias blocks in 10 ns and in 10 us and checks the main mirror current 2 us later.

Auxiliary bias
--------------

On the first circuit, a sweep of vb_aux from a forced source (a copy of the converged two-tone deck, run outside the benches) put the best auxiliary density between 0.8 and 1.0 uA/um at every corner and crossing. The bias copies a current density onto the auxiliary pair, with a small offset that the trim code sets.

The replica (32 um, the auxiliary finger) carries about 49 uA, or 1.5 uA/um, under a cascode whose gate is on vcas through its own core pin (cas_rep). A PMOS feed drives its cascode drain (rep_fb), and an NMOS-input amplifier drives the replica gate (rep) so that rep_fb sits about 0.2 V under vcas. The replica cascode then keeps a Vds of its own gate-source voltage less 0.2 V at every corner, 92 mV or more of saturation margin (Operating point), where the level shift of the previous release left it 76 mV in triode at ff_hot. No fixed shift could do that, because the one that saturated the cascode at ff_hot starved the feed at ss_cold. rep_fb is not held on vcas itself, because at ss_cold vcas sits about 80 mV under the supply and the feed would be in triode. A 28 kohm resistor in the amplifier's vcas leg sets the 0.2 V.

The amplifier's output sources the ladder's 14 uA, and the feed now carries the replica alone, scaled so that vb_aux stays within 1.7 mV of where it was at every code and condition. The ladder hangs from rep, the taps sit 9 to 36 mV below it, and each code moves vb_aux by 3.8 mV, or about 8 % of auxiliary current, at tt.

Because the replica cascode's gate sits on vcas, which is charged while bias_on is high, the replica loop stays closed during the fast charge. The section Wake-up and ready below gives what this allows.

The loop has two high-impedance nodes, rep_fb (a feed against a cascode) and rep (the amplifier output with its 5 pF). Without compensation its phase margin was -6.7 degrees at tt. A 1 pF capacitor from rep_fb to rep splits the two poles. The row ``replica_loop_stability`` breaks the loop at the replica gate with a series source, at the three corners and at both crossings of each, and reads 85 to 89 degrees with a DC loop gain of 50 to 56 dB on the extracted core (``signoff sim`` of replica_loop at the seven conditions on commit 8c61c7a). Note that the replica gate lies inside the local loop that the Miller capacitor closes from rep_fb back to rep, so this is not the margin of the whole loop. Read at the amplifier's input (rep_fb), where the whole loop passes, the margin is lower. The loop's phase does not reach -180 degrees below 20 GHz, because above a few GHz it is a capacitive divider, so its gain margin is unbounded and the testbench prints the least phase margin above unity instead.

Tap selector
------------

The selector is one level of NMOS passes, one from each ladder tap to aux_sel. Each pass is 46 um wide (23 fingers of 2 um at 0.13 um), and its gate is a select line from a NAND4 of the three trim literals and aux_on, followed by an inverter. The code is static, so the decode is minimum logic, and with aux_on low every pass is off. We use a NAND4 rather than a NAND3 and a NOR2 on aux_on_b, because the node between the NOR2's off PMOS devices floats in power-down and the power-down operating point then failed at ss_cold. Transmission gates would not help, because the lv thresholds add up to about 1.2 V at ss and -40 C, above the supply.

The width is set at ss_cold, where the selected gate sees 1.07 V and tap4 sits at 0.51 V, for 1.7 kohm at code 4. The previous binary tree put three passes and an enable pass in series, 16 kohm there (0.45 kohm at tt). ``make op`` (the Operating point page) steps the code and gives 1/gds of the selected pass at Vds = 0:

.. list-table::
   :header-rows: 1

   * - Condition
     - Code 0
     - Code 4
     - Code 7
   * - tt
     - 0.043 kohm
     - 0.046 kohm
     - 0.049 kohm
   * - ss_cold
     - 1.04 kohm
     - 1.71 kohm
     - 2.58 kohm
   * - ff_hot
     - 0.021 kohm
     - 0.022 kohm
     - 0.022 kohm
   * - ss, 1.08 V, 85 C
     - 0.129 kohm
     - 0.152 kohm
     - 0.173 kohm
   * - ff, 1.32 V, -40 C
     - 0.023 kohm
     - 0.024 kohm
     - 0.025 kohm
   * - ff, 1.08 V, 85 C
     - 0.037 kohm
     - 0.039 kohm
     - 0.040 kohm
   * - ss, 1.32 V, -40 C
     - 0.054 kohm
     - 0.061 kohm
     - 0.066 kohm

The passes carry no DC current, so vb_aux at code 4 is unchanged within 1 uV at tt. In copies of the bias_settle deck run outside the benches to 4 us, vb_aux now settles after the fast charge with a 96 ns time constant at ss_cold (259 ns with the tree) and 83 ns at tt (89 ns). The shutdown current at ff_hot rose from 0.397 to 0.431 uA, because the wider off passes let the floating ladder sit lower (0.23 V), where the replica feed leaks a little more. The replica loop's phase margin at ss_cold went from 86 to 93 degrees. The stacks of the unselected codes leave nodes between off devices, so the two-tone, convergence and wake-up benches put a large resistor from every node to ground to let their operating points converge at -40 C (Design failures).

Wake-up and ready
-----------------

The sequencer raises bias_on and charge two clock cycles after en, holds charge for eight cycles, raises cas_on one cycle later, and raises ready once the comparator reports settled and at least eleven cycles have passed since cas_on. At 32 MHz that puts ready 681 ns after en at every corner and crossing (wakeup bench).

The comparator watches vb_main against the unfiltered mirror node vb_raw, with about 20 mV of offset. It cannot watch vb_aux, because neither an NMOS- nor a PMOS-input pair has input range at 0.37 to 0.47 V, and vb_aux sits at vss with aux_en low. With the fast charge working, vb_main reaches vb_raw during charge, and in the bias_settle run at tt settled is high from 172 ns after bias_on, 78 ns before charge falls. Its synchroniser is held clear while charge is high, so settled is seen two cycles after charge falls and the counter sets ready. The comparator decides only when vb_main lags the mirror. In the copy without fast charge it trips 414 ns after bias_on, still before the counter's 640 ns, so it holds ready back only if vb_main is slower than that, for example with a weak reference current. The comparator is therefore a backstop that did not bind in any run of this release.

What does bind is vb_aux. Switching the cascodes on steps the auxiliary drains up by about 0.35 V, which couples through the auxiliary devices' gate-drain capacitance into the auxiliary gates and kicks vb_aux up by 10 to 14 mV. vb_aux then relaxes through its filter, whose 5 pF also sees the 2 pF coupling capacitors of the auxiliary gates through 2.6 kohm, with a time constant near 90 ns at tt. The same coupling capacitors tie vb_aux to vb_main, whose filter is slow on purpose (the row ``bias_filter`` holds its time constant at 70 ns or more), so while vb_main creeps up after charge it drags vb_aux with it. That is worst with slow transistors at 1.08 V and 85 C, where vb_main is still 20 mV low when cas_on rises. Before the vcas regulator and the replica amplifier, vb_aux stayed within 2 mV of the held copy in the wakeup bench from these times after en:

.. list-table::
   :header-rows: 1

   * - Condition
     - Within 2 mV from
     - At the ready edge (681 ns)
   * - tt
     - 500 ns
     - 0.34 mV
   * - ss_cold
     - 344 ns
     - 0.25 mV
   * - ff_hot
     - 450 ns
     - 0.04 mV
   * - ss, 1.08 V, 85 C
     - 641 ns
     - 1.56 mV
   * - ss, 1.32 V, -40 C
     - 563 ns
     - 0.85 mV
   * - ff, 1.08 V, 85 C
     - 450 ns
     - 0.07 mV
   * - ff, 1.32 V, -40 C
     - 437 ns
     - 0.004 mV

The "within 2 mV" column comes from runs of the same circuit with the earlier wait of seven cycles (vb_aux does not depend on when ready rises), and the last column from the final RTL. Seven cycles (556 ns) met the row at the three corners (1.12, 1.36 and 0.37 mV) but left 3.35 mV at ss 1.08 V 85 C and 2.11 mV at ss 1.32 V -40 C, so the wait is eleven cycles and both slow crossings are rows in CI (``ready_aux_bias_low_supply_hot`` and ``ready_aux_bias_high_supply_cold``). A charge of six cycles instead of eight, tried with a wait of seven, left vb_aux 3.7 mV off at tt, because the fast-charge kick then has less time to decay. The 500 ns that we aimed at needs a smaller cascode kick, or a comparator with a threshold of a few mV that holds ready while vb_main still moves, and stays an open item. On the present circuit, the CI run of commit c98e227 gives vb_aux 0.07, 2.49 and 0.06 mV from the held copy at the ready edge at tt, ss_cold and ff_hot, 2.76 mV at ss 1.08 V 85 C and 0.19 mV at ss 1.32 V -40 C, so ss_cold and ss 1.08 V 85 C miss the 2 mV row (open items ready_aux_bias). In the same run, at the ready edge with the tone from en, the output sits 0.008, 0.016 and 0.004 dB from the held copy at tt, ss_cold and ff_hot (row ``ready_settled``).

The whole-circuit wake-up is split over two benches, each with a copy held at its running point. The wakeup bench applies the tone 950 ns after en and reads ready, vb_aux at the ready edge, the amplitude at 1 us and over the last 100 ns. Before the tone nothing is faster than the 1 ns clock edges, so its maximum step is 1 ns, and from the tone on the truncation error at reltol 1e-5 holds the step near 5 ps. The bench ends 150 ns after the tone starts, so the last 100 ns begin 50 ns after it, longer than the 30 ns that a two-tone window settles for. The wakeup_edge bench applies the tone from en and stops once ready has risen. Its figure is the ratio of two amplitudes that one step carries alike, so it runs at reltol 1e-4 with the step bound at 10 ps from the start, 42 points a period of the tone. At tt a copy of the wakeup bench with the old fixed 10 ps bound over the whole run (145,000 points against 44,000) gave the same figures to four digits (vb_aux 0.5937 against 0.5935 mV at the ready edge, settle 0.00711 dB, drift 0.00658 dB, gain 12.275 dB), on the earlier tap selector and wait. On commit 94abdc8, copies of both benches with the maximum step set to 2.5 ps over the whole run, half the step that the truncation error holds during the tone, gave at ss 1.08 V 85 C vb_aux 1.569 against 1.564 mV at the ready edge, settle 0.00679 against 0.00680 dB and drift 0.00561 against 0.00561 dB (wakeup). On the working tree after commit be1cbe1, the wakeup_edge deck with its 10 ps bound, and a copy with a 5 ps bound, gave ready_db 0.01405 and 0.01403 dB at tt and 0.02713 and 0.02709 dB at ss_cold, against 0.01403 and 0.02710 dB from the CI run of be1cbe1 at reltol 1e-5 (folders build/exp/we_a, we_b, we_ss and we_ss_half). The same tree's wakeup deck, ending 150 ns after the tone, gave drift 0.00672 and 0.00614 dB at tt and ss 1.08 V 85 C against 0.00652 and 0.00561 dB with the window 100 ns later, and the same gain to 0.001 dB (12.274 and 10.629 dB; folders build/exp/wk_w3_*). A copy of that deck with the maximum step set to 2.5 ps over the whole run gave, at ss 1.08 V 85 C, drift 0.00613 against 0.00614 dB, settle 0.00679 against 0.00680 dB, vb_aux 1.569 against 1.564 mV at the ready edge and gain 10.646 against 10.629 dB (folder build/exp/wk_half_ss85). So these figures are converged well inside their limits.

The auxiliary path as a phasor
------------------------------

The IM3 that reaches the load is a phasor, and the auxiliary pair cancels the main one only where its contribution has the same magnitude and the opposite phase. The phasor study (``make phasor``, the Auxiliary path phasors page) reads both from the two-tone windows at every corner and crossing: the main path alone is the aux-off window, and the auxiliary contribution is the aux-on window less the aux-off one, each referred to the tones' phases. With full cancellation the two sit 180 degrees apart at equal magnitude.

At tt and the held code the main residual's lower product is -81.5 dBm at -166 degrees, and the auxiliary contribution -82.9 dBm, 1.4 dB smaller and 10 degrees behind the opposite phase. An AC current injected at the auxiliary drains reaches the load with about 0.64 of the magnitude and 50 degrees of lag against one injected at the main drains, because the source node of the auxiliary cascode has its pole near 2.6 GHz. That lag alone would leave the auxiliary pair's gm3 about 50 degrees from the opposite phase. The auxiliary contribution is nevertheless nearly opposite, because most of it is made by the auxiliary cascode itself. That cascode runs at about 8.4 uA/um in moderate inversion, with an inversion coefficient of about 2.5 at tt. Its gm/Id is 12.8 /V in the operating point of the op testbench at tt (``signoff sim`` on commit 09a4c4a, schematic core), where the same device reaches 27.8 /V in weak inversion (n of about 1.39), and the EKV relation between the two gives the coefficient. Its source voltage is therefore a strongly curved function of its current, between the logarithm of weak inversion and the square root of strong inversion, and its source capacitance turns the third-order part of that curve into an IM3 current. That share hardly depends on the auxiliary current and leads the gm3 share by about 60 degrees. The sum of the two shares is what cancels the main residual. Going up in code, the contribution shrinks (the auxiliary pair sits past its gm3 peak) and turns ahead, so each condition's codes lie on a short arc (the plot below).

The study on this circuit (``make phasor`` on commit c004f12, except that the vcas regulator then had a quarter of its present slew current, with the main drains within 6 mV of where they sit now) gives these improvements:

.. list-table::
   :header-rows: 1

   * - Condition
     - Code 0
     - Code 4 (held)
     - Code 7
     - Contribution at code 4, against the opposite of the main residual
   * - tt
     - 6.5 dB
     - 10.7 dB
     - 7.5 dB
     - -1.4 dB, -10 degrees
   * - ss_cold
     - 3.2 dB
     - 10.4 dB
     - 8.7 dB
     - -1.2 dB, -13 degrees
   * - ff_hot
     - 8.6 dB
     - 10.8 dB
     - 7.4 dB
     - -1.9 dB, -2 degrees
   * - ss 1.08 V 85 C
     - 5.8 dB
     - 10.4 dB
     - 9.0 dB
     - -2.2 dB, -8 degrees
   * - ff 1.32 V -40 C
     - 4.5 dB
     - 6.7 dB
     - 3.0 dB
     - -2.6 dB, -23 degrees
   * - ff 1.08 V 85 C
     - 3.7 dB
     - 3.5 dB
     - 2.5 dB
     - -7.9 dB, -17 degrees
   * - ss 1.32 V -40 C
     - -1.8 dB
     - 6.1 dB
     - 17.2 dB
     - +3.0 dB, -15 degrees

The figures are those of the lower product. The Auxiliary path phasors page has both products, the drain-to-output transfers, the DC slice and the 8 mismatch samples at ff 1.08 V 85 C (3.20 to 3.89 dB on the regulated circuit, make phasor on commit 446ef51, against 2.94 to 4.28 dB on commit c004f12).

We found this by trying to pin the phase of the auxiliary path, which the second-release plan proposed. Copies of the two-tone window deck, run outside the benches on the circuit of commit 5a0fd34, gave these improvements at code 4:

.. list-table::
   :header-rows: 1

   * - Auxiliary path
     - tt
     - ff 1.08 V 85 C
     - Auxiliary contribution at tt
   * - 32 um cascode, as built
     - 11.5 dB
     - 3.7 dB
     - -82.8 dBm, +3 degrees
   * - bleed of 125 uA a side at the cascode source
     - 4.7 dB
     - 1.0 dB
     - -87.4 dBm, -12 degrees
   * - bleed of 500 uA a side
     - 1.8 dB
     - 0.1 dB
     - -89.3 dBm, -32 degrees
   * - 0.25 pF cap_cmim at the cascode source
     - -0.2 dB
     - 1.4 dB
     - -81.4 dBm, -43 degrees
   * - 64 um cascode
     - 13.3 dB
     - 4.1 dB
     - -83.1 dBm, +11 degrees
   * - 64 um cascode, replica cascode at its density
     - 11.0 dB
     - 4.1 dB
     - -82.9 dBm, +4 degrees

A bleed does hold the path's phase (4 degrees over the eight codes at 500 uA, against 18 degrees without), but it linearises the cascode, removes its share and leaves the gm3 share 6 to 7 dB too small and about 50 degrees behind. A capacitor turns the contribution the wrong way. The wider cascode helps at tt and ff 1.08 V 85 C, but its replica must follow it, and with the replica at the new density ff_hot fell to 5.5 dB and ss 1.32 V -40 C to 3.1 dB. So the auxiliary path stays as built (Design failures gives the details), and the phase of the cancellation is set by the cascode's size and current density, which the replica copies.

What limits the design is ff 1.08 V 85 C. There the auxiliary contribution is 17 degrees behind but, more to the point, 8 dB too small, because the main residual grows by about 4 dB at 1.08 V against 1.32 V at the same process and temperature, while the auxiliary contribution does not. Raising or lowering the main drains by 80 mV at that crossing made it worse (1.7 and 3.4 dB against 3.7 dB in the copies of the window deck), so the residual is set by the total headroom and not by its split. The improvement there stays near 3.5 dB, and the 6 dB row is open. At ss 1.32 V -40 C the contribution is 3 dB too large at the held code, and code 7 would give 17 dB, which is the tracking error of the replica (Trim tracking).

.. image:: plots/phasor.png
   :width: 80 %

The study also prints the DC third difference of a replica slice of the core, with the gate offsets scaled like the gates' RF coupling. The phasor_dc testbench holds the slice's auxiliary drains (auxmid) at their running voltage, so the auxiliary cascode carries a fixed current there. Its third difference is that of the main and auxiliary pairs alone, and it leaves out the cascode's share of the contribution described above. On every condition of the study it keeps its sign over the eight codes, so a DC sensor would find no null to servo to. A closed loop on the auxiliary bias would need an RF sensor.

The lobe of the auxiliary contribution
-------------------------------------

With vb_aux forced by a source in the lobe testbench (``make lobe``, outside CI), the auxiliary contribution traces a lobe. Near turn-on it is small and lags the residual by 40 to 140 degrees, between the lobe's top and the point where the contribution turns back it stays within about 30 degrees of the opposite phase, and past its top its magnitude falls steeply. The figure that combines the circuit's capacity with the generator's tracking is the 6 dB window, the range of vb_aux over which both products improve by 6 dB or more. The window's edges and the best point vb_aux* come from the interpolated phasor and are each confirmed by a window of their own (the Auxiliary path phasors page has the method and every point).

We ran the study twice: on the circuit before the vcas regulator and the replica amplifier were changed (``make -j 3 lobe`` on commit cc8cbd3, whose circuit is that of commit df8d982), and on the regulated circuit (``make -j 8 lobe`` on commit 446ef51). Improvements are those of the worse product, confirmed.

.. list-table::
   :header-rows: 1

   * - Condition
     - Window before (mV)
     - vb_aux* before (dB)
     - Held code from the edges before (mV)
     - Window now (mV)
     - vb_aux* now (dB)
     - Held code from the edges now (mV)
   * - tt
     - 30.4
     - 10.98
     - 15.0, 15.5
     - 30.3
     - 8.98
     - 18.3, 12.0
   * - ss_cold
     - 29.5
     - 10.96
     - 10.1, 19.5
     - 31.5
     - 10.19
     - 16.6, 14.9
   * - ff_hot
     - 37.3
     - 10.94
     - 22.4, 14.8
     - 31.4
     - 8.33
     - 19.2, 12.2
   * - ss 1.08 V 85 C
     - 37.8
     - 10.32
     - 15.9, 21.9
     - 35.7
     - 9.10
     - 18.4, 17.3
   * - ff 1.32 V -40 C
     - 12.4
     - 7.21
     - 9.9, 2.5
     - 18.6
     - 7.73
     - 15.8, 2.8
   * - ff 1.08 V 85 C
     - empty
     - 3.82
     - none
     - empty
     - 3.70
     - none
   * - ss 1.32 V -40 C
     - 25.6
     - 20.61
     - 0.5, 25.2
     - 33.5
     - 24.20
     - 8.2, 25.3

Regulation moved the windows by a few mV and kept their widths, except at ff 1.32 V -40 C, which opened from 12.4 to 18.6 mV, and at ss 1.32 V -40 C, which opened from 25.6 to 33.5 mV. The best points at tt and ff_hot fell by about 2.5 dB, because the main drains there now sit 60 mV lower (0.42 and 0.51 V against 0.48 and 0.56 V), which raises the main residual by about 2 dB (-79.5 against -81.5 dBm on the lower product at tt). At ff 1.08 V 85 C the window stays empty, and no vb_aux gives more than 3.7 dB. The lobe's top there is 8.4 dB short of the residual on the lower product and 9.0 dB on the upper one (7.6 and 8.5 dB before), so the shortfall is the circuit's capacity, not its trim, and that is the next step of the plan. Before regulation the low edge at ss 1.32 V -40 C confirmed at 5.61 dB, because the lobe rose to 20.8 dB within about 15 mV there (Design failures, Lobe edge read on a steep flank).

The held code's vb_aux rose by 2 to 5 mV with the regulator, because the replica cascode's gate is on vcas and vcas moved. At tt it now sits 3.5 mV above vb_aux*, nearer code 3, and the unheld search at tt picks code 3 (0.2 dB better than code 4 in its walk), so the trim_agreement row is open until the bias law is refitted. The generator does not follow the supply: at ss -40 C the held code is 2.3 mV above vb_aux* at 1.08 V and 6.1 mV below it at 1.32 V, so vb_aux* rises about 35 mV/V faster than the generator, as the third-release review found.

The study also prints the DC quantities of a replica slice that a closed loop could sense, its gm3 zero crossing and its third difference at the held code. The slice's gm3 zero crossing sits 236 to 304 mV above vb_aux* at every condition (239 to 311 mV before regulation), and its third difference at the held code is positive everywhere (0.29 to 0.43 uA), so vb_aux* follows neither within 4 mV. A closed loop on the auxiliary bias would need an RF sensor.

Two-tone step convergence
-------------------------

The IM3 products sit near -92 dBm with the auxiliary pair on, 80 dB under the tones, where the time step and not the tolerances sets the error. We ran one settled 20 ns window at tt and the held code, with both integration methods at three steps, through ``make step-study`` on commit 7edd289. The larger IM3 product reads:

.. list-table::
   :header-rows: 1

   * - Window
     - Method
     - 5 ps
     - 2.5 ps
     - 1.25 ps
   * - aux on
     - gear
     - -76.90 dBm
     - -92.40 dBm
     - -92.39 dBm
   * - aux on
     - trapezoidal
     - -94.96 dBm
     - -92.41 dBm
     - -92.40 dBm
   * - aux off
     - gear
     - -75.55 dBm
     - -80.52 dBm
     - -80.51 dBm
   * - aux off
     - trapezoidal
     - -82.02 dBm
     - -80.51 dBm
     - -80.51 dBm

At 5 ps gear reads the aux-on product 15 dB high, which is how the first circuit's search came to pick its code on noise. Both methods agree within 0.02 dB at 2.5 ps, and trapezoidal is closer at 5 ps, so the benches use trapezoidal at a fixed 2.5 ps. The settling before the window was cut from 50 to 30 ns after a copy of the window deck, run outside the benches on an earlier cut of this circuit, gave the same IM3 within 0.01 dB after 30, 50 and 70 ns. The row ``im3_convergence`` repeats the aux-on window at 1.25 ps at every corner, on the extracted core, and must agree within 0.5 dB.

Trim tracking
-------------

The code that an unheld search would pick at each corner and crossing is the design's key figure, because the code is chosen once at tt and held everywhere else. ``make trim-track`` runs the two-tone search walk at every condition (trim_search set to 1), on the extracted core, on commit 0912a1c, before the vcas regulator and the replica amplifier (the section The lobe of the auxiliary contribution gives the code that the search at tt picks now). The penalty is how much higher the held code's IM3 lies than the best code's.

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code
     - Distance from the held code 4
     - Penalty of the held code
   * - tt, 1.2 V, 27 C
     - 4
     - 0
     - 0 dB
   * - tt, 1.08 V, 85 C
     - 3
     - -1
     - 0.08 dB
   * - tt, 1.32 V, -40 C
     - 5
     - +1
     - 0.98 dB
   * - ss_cold (1.08 V, -40 C)
     - 5
     - +1
     - 0.41 dB
   * - ss, 1.08 V, 85 C
     - 5
     - +1
     - 0.08 dB
   * - ss, 1.32 V, -40 C
     - 6
     - +2
     - 11.4 dB
   * - ff_hot (1.32 V, 85 C)
     - 3
     - -1
     - 0.33 dB
   * - ff, 1.08 V, 85 C
     - 1
     - -3
     - 0.31 dB
   * - ff, 1.32 V, -40 C
     - 3
     - -1
     - 0.52 dB

The tracking error runs from -3 to +2 codes, as on the first release, and the unheld best code lies within one code of the held one at seven of the nine conditions. The fast corners want less auxiliary current than tt, and the slow corner at high supply and cold wants more, which the replica, copying the auxiliary density alone, does not follow. Most curves are flat near their least value, so the penalty stays under 1 dB. The exception is again ss at 1.32 V and -40 C, whose null at code 6 is deep and narrow (17 dB at code 7 in the phasor study), while the held code gives 6.1 dB there. At ff, 1.08 V and 85 C the null is shallow at every code (the best code is only 0.3 dB better), and that crossing sets the least improvement of the design, near 3.5 dB.

Sequencer bench
---------------

The sequencer bench runs the RTL around the driver model in Icarus and checks every wake as it happens. charge must rise with bias_on and last exactly CHARGE_END + 1 clock cycles, cas_on must rise CASCODE_ON + 1 cycles after bias_on and after charge has fallen, and ready must follow cas_on and come no earlier than READY_MIN + 1 cycles after bias_on. Every output must clear within 0.1 ns of en or rst_n falling and stay low until the next wake. The bench reads these constants from the RTL, so a change of the wait needs no edit to it. Every wait in the bench has a time-out that counts as a failure, and a watchdog prints the count as a last resort.

The model's vb_aux follows the two kicks fitted from the bias_settle run: the fast charge leaves it 1.5 % high at tt when charge falls, and the cascodes switching on add 2.0 %, both relaxing with tau_aux. The aux-off RF set is 1 dB below the trim set with a stronger third-order term, so the bench also checks that dropping aux_en while running moves the output onto the aux-off set and that raising it brings the output back.

Four faults of the RTL are kept as test patches (``tests/test_seq_bench.py``), and each fails the bench on the final RTL: cas_on with bias_on (45 failures), cas_on one cycle before bias_on (37), charge for one cycle (14) and no charge at all (30, where the bench used to hang). The planted fault in which ready ignores settled gives 1 failure.

Driver model
------------

The model takes a1, a3 and a5 of codes 0, 4 and 7, and of aux off, from two-tone windows at -35 and -20 dBm. The other codes are linear in each complex coefficient against their running vb_aux, which at tt rises 3.87 mV a code, so this is the same as linear in the code there. DC derivative sweeps, which the first model used, cannot follow the IM3 null, because the cancellation is a phasor sum at 2.4 GHz, and they ranked the codes the wrong way. Above the peak envelope power of the -20 dBm window, \|x\|\ :sup:`2` is held, so the polynomial cannot turn the gain back up, and a Rapp limiter scaled to unity there carries compression. A limiter acting at every drive added IM3 that the polynomial cancelled only at the two fit drives, 2.3 dB off at -25 dBm.

The model bench at tt on commit 94abdc8, before the vcas regulator and the replica amplifier (``signoff sim``, run folder build/exp/f_model), gave 26.35 against 26.44 dBm of OIP3 at code 4 (0.09 dB), 23.72 against 23.79 dBm at code 0 (0.07 dB), and a P1dB of 5.79 against 5.87 dBm (0.08 dB), with the output rising with drive from -40 to +10 dBm at every code. Copies of the comparison window at the interpolated codes, run outside the benches, gave 24.98 against 25.34 dBm at code 2 and 26.01 against 26.31 dBm at code 5. ``make model-corners``, run on the working tree that became commit 94abdc8, before the vcas regulator and the replica amplifier, gave errors of 0.008 and 0.036 dB at codes 4 and 0 at ss_cold and 0.093 and 0.098 dB at ff_hot.

Simulated windows in CI
-----------------------

CI's time is counted in simulated windows and time points, because seconds depend on the machine and on what else runs on it. A two-tone window is 30 ns of settling and 20 ns of reading at a fixed 2.5 ps step, 20,000 points. The counts and wall times below are those of the clean-clone CI run on commit dcc76aa, on an otherwise idle machine with 8 cores, taken from the times of each run folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Count
     - Wall time, summed over runs
   * - twotone
     - tt, ss_cold, ff_hot; the four crossings; 8 samples at tt, 8 at ss_cold, 4 at ff_hot and 4 at ff 1.08 V 85 C
     - 86 windows: the tt search walk takes 3 or 4 windows a die (about 30 over the 8 samples), every other run 1, and each run adds its aux-off window
     - 2791 s
   * - convergence
     - tt, ss_cold, ff_hot
     - 12 window equivalents: one window at 2.5 ps, one at 1.25 ps (two windows' cost) and one at -35 dBm a corner
     - 426 s
   * - wakeup
     - tt, ss_cold, ff_hot, ss 1.08 V 85 C and ss 1.32 V -40 C
     - 5 transients of 41,000 to 45,000 points, each with two copies of the analog top and the sequencer in d_cosim
     - 790 s
   * - wakeup_edge
     - tt, ss_cold, ff_hot
     - 3 transients with the tone from en, stopped at the ready edge (about 680 ns near a 5 ps step), each with two copies of the analog top and the sequencer
     - 1570 s
   * - compression
     - tt
     - up to 17 stepped 40 ns transients at 5 ps, stopping at the 1 dB point
     - 168 s
   * - shutdown, sparam, noise, replica_loop, vcas_loop, bias_startup
     - 3 corners each (noise at tt)
     - one 1 us transient at a 1 ns step, two supply-ramp transients of the bias blocks, or small-signal sweeps
     - 46 s
   * - model
     - tt
     - 10 windows (codes 0, 4 and 7 and aux off at -35 and -20 dBm for the fit, codes 4 and 0 at -25 dBm for the comparison), 10 operating-point transients of 200 ns, one single tone stepped over 14 powers, and one bias block transient, one ngspice at a time
     - 491 s (8.2 CPU minutes)
   * - seq_bench, seq_reset
     - once each
     - one bias block transient of 1.2 us, then Icarus
     - 43 s
   * - seq_flow
     - once
     - the stock OpenROAD flow on the sequencer, then OpenSTA at the slow and fast corners
     - 38 s
   * - faults of qualinea
     - bias_filter (seq_bench once), stability_k (sparam at 3 corners), sequencer_bench (seq_bench once)
     - two bias block transients and three small-signal sweeps
     - about 1 minute
   * - qualinea_core
     - tt, ss_cold, ff_hot, and the layout fault
     - DRC, LVS, extraction and one AC sweep a corner
     - under 1 minute

The whole CI run took 19.8 minutes of wall time and 109.7 minutes of CPU time (user), so a machine with two cores needs about 55 minutes, inside the 120 minutes that CI allows and the 150 core-minutes that we budget. The first CI run of this release (commit 31bbfbf) took 106.3 CPU minutes. The longest single runs are the wakeup_edge runs (under 9 minutes each) and the model bench (8 minutes), a third or less of signoff's default 30-minute time-out, so no bench sets its own time-out any more. The wake-up benches took 79 minutes on the previous release, with three copies of the analog top at a fixed 10 ps step over 1.5 us in one run. The phasor study (44 windows), the trim tracking (9 searches) and the crossings stay make targets.

The clean-clone CI run of commit be1cbe1, which changed only documents after dcc76aa, ran on a slower machine of the same kind with 8 cores. It took 31.0 minutes of wall time and 170.5 minutes of CPU time, and every run folder took 1.5 to 1.6 times as long as on dcc76aa. A wakeup_edge run took 12.1 minutes at tt with nothing else running, more than a third of the 30-minute time-out, and the model bench took 11.6 minutes. The counts are therefore cut where the figures allow it:

* The wakeup_edge bench bounds its step at 10 ps at reltol 1e-4, which gives about 82,000 points against 136,000. Its tt run took 6.3 minutes with nothing else running.
* The wakeup bench ends 150 ns after the tone instead of 200 ns, which gives 35,000 points against 44,000.
* The compression bench steps from -20 dBm instead of -30 dBm, 7 steps against 11 at tt. The gain there is 0.001 dB under its value at -30 dBm, and the op1db figure moved from 5.879 to 5.881 dBm (build/exp/comp_tt).
* The model bench keeps one ngspice at a time and sets a time-out of 36 minutes, three times the 12 it needs on that machine.

The wake-up figures at both step bounds are in the Wake-up and ready section. On the be1cbe1 run the three changes would have saved about 24 of the 170.5 CPU minutes. The twotone windows (4335 s there), which the specification's mismatch rows set, are not cut. The clean-clone CI run of commit 2f7201f, on the same machine, took 23.2 minutes of wall time and 136.9 minutes of CPU time (user). Its longest runs were the model bench (11.8 minutes, against its time-out of 36) and the three wakeup_edge runs (6.4 to 6.6 minutes each). The wakeup runs took 935 s in all, against 1348 s on be1cbe1, and the compression run took 179 s, against 284 s.

The clean-clone CI run of commit c98e227, with the vcas regulator and the replica amplifier, took 29.5 minutes of wall time and 177 minutes of CPU time (user) on an otherwise idle machine with 8 cores. That is over the 150 core-minutes that we budget (open item ci_budget). Its longest runs were the model bench (14.8 minutes) and the three wakeup_edge runs (8.6 to 9.1 minutes each).
