Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand. They worked cases through it by hand and reported the faults they could show. A second reading of the plan added two more cases (15 and 16). Each row gives the failing case, its severity, what was changed, and the run or test that now covers it. Rows 17 and 18 are faults that the first simulations found in the plan itself, and rows 20 to 24 are faults that a review of the first circuit found by simulating it in copies of its own decks. Rows 28 to 43 come from a review of the drawn core and from a review of the plan for the second release, whose labels (D1 to D12, P1 to P5) the rows give where they apply. Rows 44 to 55 come from a review of the second release by simulation and from a review of the third-release plan (labels R and T), and row 56 from a reading of the documents against the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Auxiliary pair placed at its gm3 peak (inversion coefficient near 0.7). There a code step moves gm3 by under 2 % and only one way, and the weak-inversion temperature law does not hold. At ss_cold the residual left about 1.5 dB of IMD3 improvement.
     - serious
     - Auxiliary pair at 0.4 to 1 uA/um, below the top of its gm3 curve near 3 uA/um. Codes step vb_aux by 5.5 mV, which moves the auxiliary gm3 by 2 to 8 % a code, always the same way. The steps are smaller than the plan's 12 to 18 % because the pair had to be biased higher to cancel the whole third-order term (row 18).
     - ``imd3_improvement`` rows at every corner and under mismatch. The trim sweep (``make trim-sweep``) is recorded in the datasheet and shows a monotonic gm3.
   * - 2
     - With the default reltol of 1e-3 the two-tone bench cannot resolve IM3 products near 0.1 mV on a 1.15 V drain.
     - serious
     - Every deck sets reltol of 1e-5 or tighter (the two-tone deck 1e-6). A third window at 10 dB less drive must show IM3 falling by 28 to 32 dB.
     - Row ``im3_slope``, and the known-cubic tests of ``measure/tones.py``.
   * - 3
     - iref left open between en rising and bias_on rising. 50 uA into the pin capacitance drives it past 1.5 V.
     - serious
     - The reference diode sits on the pin in every state. Only its copies are gated.
     - Row ``iref_pin`` in the wake-up bench (highest pin voltage at most 1.08 V).
   * - 4
     - Power-down pulled PMOS current-source gates to vss, which turns them fully on. Shutdown current would exceed 5 uA by over 100 times.
     - serious
     - NMOS bias gates go to vss and PMOS gates to vdd. The comparator output is held low. The power-down level of each node is listed in the datasheet.
     - Row ``shutdown`` at ff_hot (0.34 uA).
   * - 5
     - An auxiliary gate fed from rfin by its own small capacitor lags the main gate by about 31 degrees, which caps the cancellation near 5.8 dB.
     - moderate
     - Each auxiliary gate is coupled from its own main gate, after the input coupling capacitor.
     - ``imd3_improvement`` rows.
   * - 6
     - A diode-connected replica at Vds = Vgs differs from the auxiliary devices at about 0.3 V by 5 to 20 mV of DIBL, and a ladder hung from its gate draws its current.
     - moderate
     - The replica sits under a small cascode on the cascode gate line, at the cascode's current density. The ladder has its own source into the replica node and its own sink at the bottom.
     - Two-tone bench at ss_cold and ff_hot.
   * - 7
     - Mismatch rows were measured on untrimmed dies.
     - moderate
     - At tt the two-tone deck searches the code for the nominal die and for each sample, then takes its windows at that code.
     - ``oip3_mismatch`` and ``imd3_improvement_mismatch`` rows, with ``trim_code`` printed.
   * - 8
     - vcas got no fast charge, ready watched vb_main only, and the charge window ignored the input coupling capacitors on vb_main.
     - moderate
     - vcas is driven by 200 uA while bias_on is high and has no filter resistor. The vb_main feed (175 uA) charges the filter and both coupling capacitors. ready rises no sooner than four cycles after cas_on.
     - Wake-up bench at every corner (rows ``function``, ``startup``, ``wakeup``, ``wakeup_drift``).
   * - 9
     - Gain at ss and 85 C came to 9.6 to 10.2 dB with 60 mS of gm, because the main current does not track temperature.
     - moderate
     - The main pair runs at higher current density (row 17) and the L-match sets a drain load above the 100 ohm of the plan to hold the gain.
     - ``gain`` rows. The ss at 85 C crossing is a listed open item.
   * - 10
     - Cascode Vds passes 1.5 V. The coils kick the drains at power-down, and at +5 dBm output the drain swings past 1.76 V.
     - moderate
     - The cascode gates are pulled down slowly (long-channel pull-down, tens of ns). The compression peak is printed.
     - Row ``vds_power_down`` (1.18 V at ff_hot). Stretch row ``vds_compression`` reads 1.61 V at the 1 dB point, listed.
   * - 11
     - vcas headroom at ss_cold with a cascode as wide as the main device.
     - moderate
     - Cascode eight times the main width. vcas is set 0.55 V above a cascode-density diode, and at ss_cold it rests about 0.1 V under the supply, where the feed runs out of headroom.
     - Two-tone and wake-up benches at ss_cold.
   * - 12
     - The OIP3 margin was 1.5 dB, and a 170:1 mirror from 50 uA has about 10 % current mismatch.
     - moderate
     - The main mirror diode is one finger of the main device, fed 3.5 times iref (175 uA), so the ratio is 50.
     - ``oip3_mismatch`` row.
   * - 13
     - The CPU count was about ten times too low.
     - moderate
     - Counts per bench. Wake-up runs at 10 ps to 1.5 us (150,000 points). The two-tone search uses eight 20 ns transients, each about 4,000 saved points.
     - CI time of each landing.
   * - 14
     - Stability was judged on the differential mode only.
     - moderate
     - The S-parameter bench also evaluates the common-mode two-port.
     - Row ``stability_k_common_mode``.
   * - 15
     - The wake-up bench took a still drifting amplitude as its settled value, so a slow bias error (a 10 us filter, vb_main 25 mV low) reads 0.04 dB and passes.
     - moderate
     - The deck holds a second copy of the analog top at its running point (bias_on and cas_on high, charge low) with the same tone, and both ``settle_db`` and ``drift_db`` compare against that copy.
     - Rows ``wakeup`` and ``wakeup_drift``.
   * - 16
     - Typical and the other corners could pass with different codes, because the code found at tt was only printed.
     - moderate
     - The nominal tt run prints ``trim_offset``, the distance between the code found and the code held in ``bench/host.spice``, and it must be zero. Mismatch samples are exempt.
     - Row ``trim_agreement``.
   * - 17
     - The plan's main pair at gm/Id of 8 (about 40 uA/um) sits below the zero of its gm3 on this kit, where gm3 is positive at every corner. An auxiliary pair would then add to the third-order term instead of cancelling it.
     - serious
     - Main pair at about 87 uA/um (100 um at 8.75 mA), where gm3 is negative at tt, ss_cold and ff_hot. gm is about 48 mS, so the drain load was raised to keep the gain.
     - ``gain`` and ``imd3_improvement`` rows.
   * - 18
     - The drain swing through the cascode and the L-match, not the main gm3, sets most of the third-order product. At tt the main gm3 accounts for about -76 dBc while the output reads about -62 dBc, so the auxiliary pair moves IMD3 by well under 3 dB.
     - serious
     - The main drains were raised to about 0.55 V (cascode 800 um) and the auxiliary pair was given its own cascode on the same gate line, with its drain joined to the main drain. The auxiliary pair grew to 256 um and its replica current to 75 uA. The improvement is now 3.6 to 13.1 dB over the three corners with one held code, and 11.3 to 16.3 dB over the mismatch samples.
     - ``imd3_improvement`` rows, and the trim sweep.
   * - 19
     - With the third-order term cancelled, IM3 fell by 25 to 27 dB (not 30) for 10 dB less drive at tt and ss_cold. A tighter vntol and abstol gave the same figures, which was read as proof that the products lay above the numerical floor. That reading was wrong: the error came from the 5 ps time step (row 20), which those tolerances do not bound.
     - minor
     - The slope is now taken on a converged bench in its own deck. Near the null the residual mixes third and fifth order, so the slope may leave 28 to 32 dB for physical reasons. Its attempts are recorded in the open items.
     - Row ``im3_slope`` on the convergence bench, with ``im3_convergence`` beside it.
   * - 20
     - The two-tone transient was not converged at 5 ps with gear. IM3 at tt read 2.47, 2.69, 1.43 and 2.05e-5 V for codes 0 to 3, against 3.83, 3.42, 2.95 and 2.45e-5 V at 2.5 ps, so the search picked code 2 on noise.
     - serious
     - Trapezoidal integration at a fixed 2.5 ps step, chosen by a study of method and step (Two-tone step convergence in the design notes). The settling before the window was cut from 50 to 30 ns after a run showed the same IM3 within 0.01 dB.
     - Row ``im3_convergence`` (half step, at most 0.5 dB) at tt, ss_cold and ff_hot; ``make step-study``.
   * - 21
     - Converged, the held code 2 gave -1.9 dB of IMD3 improvement at ss_cold, and unheld searches wanted the top code at tt and ss_cold and code 4 at ff_hot. The replica sat a fixed 83 mV above vb_aux with its cascode in triode.
     - serious
     - Replica in a loop that keeps its cascode saturated, at 1.5 uA/um, with an 11 to 38 mV ladder, so that the auxiliary density moves little with temperature. The ladder is centred so that the tt search picks code 4.
     - Rows ``imd3_improvement`` at every corner, the crossing rows and the mismatch rows at ss_cold and ff_hot, all with the held code; ``make trim-track`` records the code that an unheld search picks.
   * - 22
     - Gain missed at the hot, low-supply crossings: 9.10 dB at ss 1.08 V 85 C and 9.99 dB at ff 1.08 V 85 C, independent of trim.
     - serious
     - The main current no longer sags at 1.08 V (iref copy switched on its drain side, longer reference pair, wider PMOS mirror), and the main pair is 120 um at 82 uA/um, which gives more gm per milliamp. No temperature law was added, so no self-biased block was needed.
     - Crossing rows ``gain_low_supply_hot`` and ``gain_high_supply_cold`` at ss_cold and ff_hot.
   * - 23
     - Devices meant to be saturated were not: the vcas feed and the replica cascode in triode, the comparator input 15 mV from triode at ss_cold, the tap selector barely on at ss_cold.
     - moderate
     - The replica cascode now sits in its own loop (row 21). The vcas feed stays in triode at tt and at 1.08 V, because lowering vcas to saturate it costs up to 2 dB of IMD3 improvement. Each remaining margin under 50 mV is listed in the open items.
     - ``make op`` (the Operating point page).
   * - 24
     - ready rose about 2 dB before the output settled: with the tone from en, the output was 1.91 dB (tt) and 2.57 dB (ss_cold) above the held copy at the ready edge, because the fast-charge ramp of vb_main kicked vb_aux up through the auxiliary coupling capacitors.
     - serious
     - The comparator still watches vb_main only. The kick now lands on the replica loop, which returns it with a time constant near 90 ns, and ready waits ten clock cycles after cas_on instead of four, so it rises about 650 ns after en. Shorting the loop's level shift during charge made the kick twice as large, and a four times larger ladder current slowed the return at ss_cold, so neither was kept.
     - Row ``ready_settled`` on the wake-up bench at every corner.
   * - 25
     - Planted circuit fault: the 10 pF capacitor of the vb_main filter is left out. The linear rows do not see it (IMD3 improvement at ff_hot falls from 9.5 to 8.0 dB, still met), but the fitted time constant of vb_main for the model falls from 96 to 50 ns.
     - moderate
     - The model's bias fit is held to a project row, so the missing filter is caught there.
     - Row ``bias_filter`` on seq_bench, with the fault tests/faults/bias_no_decoupling.patch.
   * - 26
     - Planted circuit fault: the drain snubbers of the output match are left out. On the extracted core the drains then reflect gain above 6 GHz, and K falls to -2.6 at ss_cold.
     - serious
     - The snubbers stay in the match.
     - Row ``stability_k`` on the sparam bench, with the fault tests/faults/match_no_snubber.patch.
   * - 27
     - Planted sequencer fault: ready no longer waits for settled, so it rises after the step count even when the bias never settles.
     - serious
     - The sequencer gates ready with the synchronised settled.
     - Row ``sequencer_bench`` (the sequence with settled never rising), with the fault tests/faults/seq_ready_ignores_settled.patch.
   * - 28
     - The cancellation rests on a phase that nobody designed: a current injected at the auxiliary drains reaches the output with 0.73 to 0.77 of the magnitude and 141 to 147 degrees of phase, against 0.97 and 175 degrees from the main drains, and that lag moves with the code. At ff 1.08 V 85 C no code gives more than 4.05 dB of improvement.
     - serious
     - The phasor study shows that most of the auxiliary contribution is made by the auxiliary cascode's own weak-inversion nonlinearity at its source capacitance, which leads the gm3 share by about 60 degrees and does not depend on the auxiliary current. A bleed (which pins the phase) and a pole capacitor both made the cancellation worse, and a wider cascode helped only with its replica left behind, so the path stays as drawn (Design notes, The auxiliary path as a phasor). The vcas regulator keeps the split of the drain headroom, which holds the main residual over supply. ff 1.08 V 85 C stays at 3.5 dB (CI run of commit 0f68cd8), and the 6 dB target there is open.
     - ``make phasor``; rows ``imd3_improvement_design`` (6 dB at the three corners and four crossings, open at two crossings); ``make trim-track``.
   * - 29
     - Mismatch at the worst crossing is one sample from failing: four samples at ff 1.08 V 85 C with the held code gave 3.07 to 4.22 dB, and CI ran samples only at ss_cold and ff_hot.
     - serious
     - A mismatch row at that crossing, in CI with 4 samples and in the phasor study with 8.
     - Row ``imd3_improvement_mismatch_low_supply_hot``; ``make phasor``.
   * - 30
     - A DC gm3 sensor cannot find the RF null: fitted at tt, it predicts 10.9 dB at ff 1.08 V 85 C where the two-tone gives 3.6 dB, and the opposite direction of code at ff 1.32 V -40 C.
     - moderate
     - No closed loop is built. The phasor study prints the DC third difference of a replica slice of the core next to the RF improvement at every condition, and on this circuit it changes sign at no condition over the eight codes, so a DC sensor has no null to find.
     - ``make phasor`` (Auxiliary path phasors page).
   * - 31
     - The main pair's return is a 0.6 um Metal1 ring with one vss pin and no via, about 14 mA/um; 4.75 ohm of it takes core_gm from 51.6 to 40.7 mS, and the capacitance-only extraction cannot see it.
     - serious
     - A vss bus on Metal3 to TopMetal1 over the source columns, with via arrays and four pins, every core wire sized against the kit's current limits, and a return of 0.20 ohm a side at 85 C by hand. That value is placed at the main sources of the extracted netlist, because Magic's RC extraction reads 0.92 ohm through an artefact of its via merging.
     - Core wiring page; row ``core_gm`` with both halves conducting; every row on the extracted core, the gain rows at 1.08 V and 85 C among them.
   * - 32
     - The replica loop is open during the fast charge: the replica cascode's gate is on cas, at vss until cas_on, so vb_aux ends the charge 131 mV high.
     - moderate
     - The replica cascode's gate is on vcas through its own core pin (cas_rep), and vcas is charged while bias_on is high.
     - Rows ``ready_settled`` and ``wakeup_drift`` on the wake-up bench.
   * - 33
     - Gain at ss 1.08 V 85 C has 0.65 dB of margin, because the main current is a constant copy of iref and the mirror feed loses about 10 % at 1.08 V.
     - moderate
     - A 2 um long PMOS mirror with room at 1.08 V and a main current 4 % higher at tt. A share that rises with temperature was tried and dropped, because the rppd corner takes its rise back at ss and it moved the cold crossings' cancellation (Design failures). The gain there is about 10.7 dB, short of the 11 dB aim.
     - Rows ``gain_low_supply_hot`` at ss_cold and ff_hot.
   * - 34
     - Lowering vcas to saturate its feed puts the main pair in triode at ss 1.08 V 85 C.
     - serious
     - vcas comes from a regulator whose pass device may sit in triode, which holds the main drains at 0.4 of the supply. The main pair keeps 100 mV or more of margin at every corner and crossing. The regulator of row 44 replaced this one.
     - ``make op`` (Operating point page); row ``vcas_loop_stability``; row ``bias_startup``.
   * - 35
     - A capacitor alone at the auxiliary cascode source leaves the phase moving with the code, about 0.28 degrees per % of gm.
     - moderate
     - Measured, and the premise is corrected: a bleed does hold the phase, but the cascode's own nonlinearity, which the bleed removes, is what cancels. Neither is used.
     - Design notes, The auxiliary path as a phasor; Design failures.
   * - 36
     - D6: the tap selector's NMOS passes are nearly off at ss_cold (15.6 kohm, 260 ns to settle).
     - moderate
     - One-level one-hot selector, a NAND4 and an inverter per code, passes of 46 um. The operating point gave 1.71 kohm at ss_cold and code 4 with that width, which is 2.9 times one old pass rather than the four times planned. vb_aux settles with 96 ns at ss_cold.
     - ``make op`` (Tap selector table of the Operating point page); row ``ready_aux_bias`` at ss_cold.
   * - 37
     - D7: the ready comparator decides nothing. Its inputs are shorted by the charge switches, and ready comes from the counter at 650 ns at every corner.
     - moderate
     - settled stays on vb_main, and the counter's wait after cas_on is cut from ten to seven cycles (ready at 556 ns), as far as vb_aux at the ready edge allows. What the comparator decides is in the Design notes (Wake-up and ready). The 500 ns aim is not reached and is an open item.
     - Rows ``ready_aux_bias`` (vb_aux within 2 mV of the held copy at the ready edge) and ``ready_settled``, every corner.
   * - 38
     - D9: the model's per-code terms come from DC sweeps and rank the codes the wrong way (3.39 dB off at code 0).
     - serious
     - Per-code terms fitted from two-tone windows at codes 0, 4 and 7 and interpolated between them.
     - Row ``model_agreement_end`` (code 0), and the interpolation test in ``tests/test_fit.py``.
   * - 39
     - P2: transmission gates cannot replace the tap selector's NMOS passes, because the lv thresholds add up to about 1.2 V at ss and -40 C.
     - serious
     - NMOS passes, as row 36.
     - As row 36.
   * - 40
     - P3: a comparator on vb_aux has no input range (0.37 to 0.47 V) and never fires with aux_en low.
     - serious
     - The comparator stays on vb_main, as row 37.
     - As row 37.
   * - 41
     - D10: the model's compression turns back up, so its single-tone output drops from 7.87 to 6.75 dBm as the input rises.
     - moderate
     - The polynomial power term is held above the peak envelope power of the -20 dBm fit window, and the Rapp limiter acts only above that point, scaled to unity there. A limiter at every drive added IM3 that the polynomial cancelled only at the two fit drives (2.3 dB at -25 dBm).
     - Rows ``model_monotonic`` (output never falls with drive from -40 to +10 dBm at any code) and ``model_p1db`` (model P1dB within 1 dB of the stepped single tone), and the clamp test in ``tests/test_fit.py``.
   * - 42
     - D11: the sequencer bench cannot see the power-up order. Three mutants pass with no failure (cas_on with bias_on, cas_on before bias_on, charge for one cycle), and dropping the fast charge hangs the bench.
     - moderate
     - The bench checks on every wake that charge lasts exactly its cycles, that cas_on follows bias_on and the fall of charge, that ready follows cas_on, and that every output is low in power-down, with every wait bounded. Aux on and aux off have distinct RF sets, and the model carries the vb_aux kicks of the fast charge and of the cascodes.
     - The four mutants as listed cases in ``tests/test_seq_bench.py`` (45, 37, 14 and 30 failures), and row ``sequencer_bench``.
   * - 43
     - D12: three mutations of the fit code (compression wave scaled by the wrong load, settled offset doubled, saturation order pinned) leave the fit tests passing. The datasheet labels tau_main, a transistor figure, as model, and the README's tool list leaves out OpenROAD, Yosys, OpenSTA and Netgen.
     - moderate
     - Known-answer tests of compression_levels, the compression fit and settle_fit.fit. The datasheet takes its source column per row, and the README lists every tool that ``make test`` needs.
     - ``tests/test_fit.py``, ``tests/test_settle_fit.py`` and ``tests/test_datasheet_table.py``.
   * - 44
     - R3: the vcas regulator is in dropout at ss_cold (DC loop gain -4.8 dB, main drains 52 mV under target) and marginal at ss 1.08 V 85 C (+0.5 dB, 32 mV under).
     - serious
     - The regulator senses a drain replica, its target is about half the supply less 0.4 of an NMOS diode's drop, which makes it rise with temperature and with fast devices, and its pass runs in weak inversion. The loop gain is 20.8 dB or more and the drains within 7.6 mV at every corner and crossing. The pass still sits up to 25 mV inside triode at the slow 1.08 V points, listed in the open items.
     - Rows ``vcas_loop_gain`` and ``vcas_drain_error`` at the three corners and both crossings of ss_cold and ff_hot; the fault tests/faults/vcas_narrow_pass.patch on ``vcas_drain_error``; ``make op``.
   * - 45
     - R4: the vcas loop testbench printed a phase margin of 180 degrees where it found no unity crossing, so the row could not fail there, and the lowest computed margin was not in CI.
     - moderate
     - The testbench computes the phase and gain margins and stops with an error where the loop gain has no unity crossing. The break takes both gates that close the loop.
     - Rows ``vcas_loop_stability`` at the three corners and both crossings of ss_cold and ff_hot (75 degrees or more).
   * - 46
     - R5: the replica cascode was 76 mV and the main mirror cascode 3 mV into triode at ff_hot.
     - serious
     - An NMOS-input amplifier drives the replica gate and holds the replica cascode's drain 0.2 V under vcas (92 mV or more of margin). The vcas target at ff_hot came down to 0.50 V, which leaves the main mirror cascode 53 mV.
     - ``make op`` (Operating point page), every corner and crossing.
   * - 47
     - R6: start-up was shown for the main mirror current only, not for vcas, the replica loop and vb_aux, nor at the 1.08 V crossings.
     - moderate
     - In part. The wake-up bench starts the whole analog top from its power-down operating point (now converged without ngspice's transient fallback), so vcas, the replica loop and vb_aux start together, and vb_aux at the ready edge and the output 50 to 150 ns after the tone are compared with a copy held at its running point. It runs at the three corners and at ss_cold with 1.08 V, 85 C and 1.32 V, -40 C, and make crossings adds the ff crossings. A bench with iref ramped slowly and a row for each loop's held value is not built yet and is in the open items.
     - Rows ``ready_aux_bias`` (three corners and the two ss crossings), ``wakeup_drift`` and ``bias_startup``; open items (signoff/pending).
   * - 48
     - R7: the design notes put the auxiliary cascode in weak inversion, and phasor_dc's scope was not stated.
     - moderate
     - The notes give its inversion coefficient (about 2.5 at tt, from its gm/Id against the weak-inversion value of the same device) and say that phasor_dc holds the auxiliary drains and leaves out the cascode's share.
     - Design notes, The auxiliary path as a phasor.
   * - 49
     - R8: bias_settle and vcas_loop loaded the drains with bare 4.25 nH coils.
     - moderate
     - Every loop testbench (bias_settle, bias_startup, vcas_loop and replica_loop) loads the drains with the output match and the host load.
     - The four testbenches; row ``bias_startup``; rows ``vcas_loop_stability`` and ``replica_loop_stability``.
   * - 50
     - R9: the pending rows cited bleed, capacitor and 64 um cascode attempts that could not be rerun.
     - moderate
     - Each attempt that the open items cite is a patch or a record under signoff/attempts with its result in its first lines. The bleed and capacitor patches were rerun on this circuit.
     - signoff/attempts.
   * - 51
     - R10: the compression bench's measures were not cleared between drive steps.
     - moderate
     - Each step sets its measures to a marker first, and a measure left at the marker, or a window that reads zero, stops the run.
     - Rows ``p1db`` and ``vds_compression`` on the compression bench.
   * - 52
     - T2: the replica cascode cannot keep 50 mV in a cascoded diode under a fixed level shift.
     - serious
     - The replica amplifier of row 46, with a 1 pF Miller capacitor across the replica for the loop's two high-impedance nodes.
     - ``make op``; rows ``replica_loop_stability`` at the three corners and both crossings of ss_cold and ff_hot (85 degrees or more, read at the replica gate inside the Miller loop across the replica, and lower at the amplifier's input).
   * - 53
     - T3: regulating vcas after the lobe is judged would undo the lobe.
     - serious
     - vcas is regulated first, and the lobe tables are taken on the regulated circuit. The lobe table before the change is kept in the design notes beside the one after.
     - ``make lobe`` (Auxiliary path phasors page); Design notes, The lobe of the auxiliary contribution.
   * - 54
     - T4: a 12-point sweep cannot resolve a 15 mV window.
     - serious
     - The window's edges and vb_aux* come from the phasor interpolated between points (ratio in dB and rotation), and each is confirmed by a window of its own, whose figure is the one printed.
     - ``make lobe``; the synthetic-lobe tests in tests/test_lobe.py.
   * - 55
     - T6: improvement judged on one product only.
     - moderate
     - The lobe study takes each product's window and their intersection, and prints the improvement of the worse product.
     - ``make lobe``; the tests of unequal product windows in both orders in tests/test_lobe.py.
   * - 56
     - Result tables quoted the circuit before the vcas regulator, and the replica loop margin was read inside its Miller loop.
     - moderate
     - Tables from the CI run of c98e227, margin quoted as read at the replica gate.
     - README, Datasheet.
