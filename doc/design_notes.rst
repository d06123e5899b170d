Design notes
============

The auxiliary pair cancels the main pair's third-order term only near one auxiliary current density, and that density must hold over process, supply and temperature with one trim code chosen at tt. These notes explain how the bias holds it, how the two-tone figures are made trustworthy, and what it costs to check in CI.

Auxiliary bias
--------------

On the first circuit, a sweep of vb_aux from a forced source (a copy of the converged two-tone deck, run outside the benches) put the best auxiliary density between 0.8 and 1.0 uA/um at every corner and crossing. The best density hardly moves, so the bias only has to copy a current density onto the auxiliary pair, with a small offset that the trim code sets.

The replica (32 um, the auxiliary finger) carries about 49 uA, or 1.5 uA/um, under a cascode on the cascode gate line at nearly the auxiliary cascode's density. A PMOS feed drives its cascode drain (rep_fb), and a level-shift rppd drops 0.33 V from rep_fb to the replica gate (rep), so the replica is diode connected around its cascode and the cascode stays saturated. The ladder hangs from rep and carries 14 uA to its sink, which also sets the drop across the level shift. The taps sit 11 to 38 mV below rep, and each code moves vb_aux by 3.9 mV, or about 8 % of auxiliary current, at tt.

During the fast-charge phase the ramp of vb_main pushes charge into vb_aux through the auxiliary coupling capacitors. That current is larger than the ladder current, so it reverses the current in the level shift, pulls the replica out of saturation and leaves vb_aux over 100 mV high when charge falls. It returns with a time constant near 90 ns, set by the vb_aux filter and the tap selector, so ready waits ten clock cycles after cas_on rather than four. A ladder current four times larger kept the replica in its loop but made the return slower at ss_cold, and was not kept.

The offset changes the density by exp(-offset/nVt), so a fixed offset gives slightly less auxiliary current in the cold and slightly more in the heat. That is the direction that the main pair needs, and at 23 mV (code 4) it amounts to about -18 % at -40 C and +12 % at 85 C for a slope factor of 1.3.

The replica gate node carries a 5 pF cap_cmim, which is the dominant pole of the loop. The row ``replica_loop_stability`` breaks the loop at the replica gate with a series source (Middlebrook's injection) and reads the phase margin at every corner.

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

The code that an unheld search would pick at each corner and crossing is the design's key figure, because the code is chosen once at tt and held everywhere else. ``make trim-track`` runs the two-tone search walk at every condition (trim_search set to 1), on the extracted core, on commit f39471a. The penalty is how much higher the held code's IM3 lies than the best code's.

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
     - 0.19 dB
   * - tt, 1.32 V, -40 C
     - 5
     - +1
     - 0.82 dB
   * - ss_cold (1.08 V, -40 C)
     - 4
     - 0
     - 0 dB
   * - ss, 1.08 V, 85 C
     - 4
     - 0
     - 0 dB
   * - ss, 1.32 V, -40 C
     - 6
     - +2
     - 13.5 dB
   * - ff_hot (1.32 V, 85 C)
     - 2
     - -2
     - 0.73 dB
   * - ff, 1.08 V, 85 C
     - 1
     - -3
     - 0.47 dB
   * - ff, 1.32 V, -40 C
     - 2
     - -2
     - 1.12 dB

The tracking error runs from -3 to +2 codes. The fast corners want less auxiliary current than tt and the slow cold one at high supply wants more, which the replica, tracking the auxiliary density alone, does not copy. Most curves are flat near their least value, so the penalty stays near 1 dB. The exception is ss at 1.32 V and -40 C, whose null at code 6 is deep and narrow, but the held code still gives about 6 dB of improvement there. At ff, 1.08 V and 85 C the null is shallow at every code (the best code is only 0.5 dB better), and that crossing sets the least improvement of the design, near 3.6 dB.

Simulated windows in CI
-----------------------

CI's time is counted in simulated windows and time points, because seconds depend on the machine and on what else runs on it. A two-tone window is 30 ns of settling and 20 ns of reading at a fixed 2.5 ps step, 20,000 points. The counts below are those of the CI run on commit f39471a, whose run folders give the wall time of each run (on 8 cores, with other simulations sharing the machine).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Count
     - Wall time, summed over runs
   * - twotone
     - tt, ss_cold, ff_hot; the four crossings; 8 samples at tt, 8 at ss_cold and 4 at ff_hot
     - 78 windows: the tt search walk takes 3 or 4 windows a die (30 over the 8 samples), every other run 1, and each run adds its aux-off window
     - 3385 s
   * - convergence
     - tt, ss_cold, ff_hot
     - 12 window equivalents: one window at 2.5 ps, one at 1.25 ps (two windows' cost) and one at -35 dBm a corner
     - 629 s
   * - wakeup
     - tt, ss_cold, ff_hot
     - 3 transients of 150,000 points, each with three copies of the analog top and the sequencer in d_cosim
     - 5194 s
   * - compression
     - tt
     - up to 17 stepped 40 ns transients at 5 ps, stopping at the 1 dB point
     - 298 s
   * - shutdown, sparam, noise, replica_loop
     - 3 corners each (noise at tt)
     - one 1 us transient at a 1 ns step, or small-signal sweeps
     - 12 s
   * - model
     - tt
     - 5 windows (code 4 and aux off at -35 and -20 dBm for the fit, code 4 at -25 dBm for the comparison), 10 operating-point transients of 200 ns, 9 DC sweeps of the core, one single tone stepped over 14 powers, and one bias block transient
     - 161 s (5.4 CPU minutes)
   * - seq_bench, seq_reset
     - once each
     - one bias block transient of 1.5 us, then Icarus
     - 63 s
   * - seq_flow
     - once
     - the stock OpenROAD flow on 59 cells, then OpenSTA at the slow and fast corners
     - 67 s on 3 cores (106 CPU seconds)
   * - faults of qualinea
     - bias_filter (seq_bench once), stability_k (sparam at 3 corners), sequencer_bench (seq_bench once)
     - two bias block transients and three small-signal sweeps
     - about 2 minutes
   * - qualinea_core
     - tt, ss_cold, ff_hot, and the layout fault
     - DRC, LVS, extraction and one AC sweep a corner
     - under 1 minute

The whole CI run took 33 minutes of wall time and 125 minutes of CPU time, so a machine with two cores needs a little over an hour. The wake-up bench is the longest single run (about 29 minutes with the machine shared), and it sets the wall time on 8 cores. The settle and drift figures compare two copies of the analog top inside one run, and a copy of the tt wake-up deck from the CI run on commit 7edd289, run again at a 5 ps step (half the bench's 10 ps), gave ready_db 0.0235 dB, settle_db 0.0119 dB and drift_db 0.0068 dB, the same as at 10 ps to within 0.0002 dB.
