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

RESULTS_STEP

Trim tracking
-------------

RESULTS_TRACK

Simulated windows in CI
-----------------------

RESULTS_WINDOWS
