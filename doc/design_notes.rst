Design notes
============

The auxiliary pair cancels the main pair's third-order term only near one auxiliary current density, and that density must hold over process, supply and temperature with one trim code chosen at tt. These notes explain how the bias holds it, how the two-tone figures are made trustworthy, and what it costs to check in CI.

Auxiliary bias
--------------

A sweep of vb_aux with a forced source, on the converged bench, put the best auxiliary density between 0.8 and 1.0 uA/um at every corner and crossing. The best density hardly moves, so the bias only has to copy a current density onto the auxiliary pair, with a small offset that the trim code sets.

The replica (32 um, the auxiliary finger) carries about 49 uA, or 1.5 uA/um, under a cascode on the cascode gate line at nearly the auxiliary cascode's density. A PMOS feed drives its cascode drain (rep_fb), and a level-shift rppd drops 0.33 V from rep_fb to the replica gate (rep), so the replica is diode connected around its cascode and the cascode stays saturated. The ladder hangs from rep and carries 14 uA to its sink, which also sets the drop across the level shift. The taps sit 11 to 38 mV below rep, and each code moves vb_aux by 3.9 mV, or about 8 % of auxiliary current, at tt.

During the fast-charge phase the ramp of vb_main pushes charge into vb_aux through the auxiliary coupling capacitors. That current is larger than the ladder current, so it reverses the current in the level shift, pulls the replica out of saturation and leaves vb_aux over 100 mV high when charge falls. It returns with a time constant near 90 ns, set by the vb_aux filter and the tap selector, so ready waits ten clock cycles after cas_on rather than four. A ladder current four times larger kept the replica in its loop but made the return slower at ss_cold, and was not kept.

The offset changes the density by exp(-offset/nVt), so a fixed offset gives slightly less auxiliary current in the cold and slightly more in the heat. That is the direction that the main pair needs, and at 23 mV (code 4) it amounts to about -15 % at -40 C and +9 % at 85 C.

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

RESULTS_TRACK

Simulated windows in CI
-----------------------

RESULTS_WINDOWS
