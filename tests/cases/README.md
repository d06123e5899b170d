# Measurement test cases

The simulator cases were written by ngspice 45 and are read by the measurement tests as real simulator output. Every one of them is made again by running its deck from this folder. The other cases are small files written as test inputs: the centroid placements, a made-up extraction for the finger merge, and run folders whose logs have the form that signoff writes, each with the page that its generator must make from it.

| files | made by | read by |
| --- | --- | --- |
| `rc_twoport.s2p` | `ngspice -b rc_twoport.sp` | `tests/test_stability.py` |
| `cubic/tones_on.txt`, `cubic/tones_off.txt`, `cubic/tones_half.txt`, `cubic/tones_low.txt` | `ngspice -b twotone_cubic.sp` | `tests/test_tones.py` |
| `search_dft.sp` | run by the test itself | `tests/test_search_dft.py` |
| `search_walk.sp` | run by the test itself | `tests/test_search_walk.py` |
| `loop_margins.sp` | run by the test itself | `tests/test_loop_margins.py` |
| `merge_fingers.spice` | written as a test input | `tests/test_merge_fingers.py` |
| `op_small/`, `op_small.rst` | written as test inputs, in the form of signoff run folders | `tests/test_op_table.py` |
| `crossings_small/`, `crossings_small.rst` | written as test inputs, in the form of signoff run folders | `tests/test_crossings_table.py` |
| `centroid_good.txt`, `centroid_wrong_order.txt`, `centroid_unmirrored.txt`, `centroid_garbled.txt`, `centroid_garbled_layout.dat` | written as test inputs | `tests/test_centroid.py` |
| `flow_route.json`, `flow_route_missing.json`, `flow_sta_slow.txt`, `flow_sta_fast.txt`, `flow_sta_garbled.txt` | written as test inputs, in the form of the flow's route metrics and OpenSTA's `report_worst_slack` | `tests/test_flow_reports.py` |
| `model_cubic.sv`, `model_params_garbled.txt`, `model_window_garbled.txt`, `model_params_synthetic.txt`, `model_single_garbled.txt` | written as test inputs (a stand-in cubic model for the sweep testbench, a parameter file and a window with a damaged line, a synthetic parameter set whose a5 would turn the gain back up without the clamp, a damaged single-tone sweep) | `tests/test_fit.py` |
| `datasheet_small/` | written as test inputs, a limits file, a configuration and values in the form that signoff writes | `tests/test_datasheet_table.py` |
| `seq_cas_with_bias.patch`, `seq_cas_before_bias.patch`, `seq_charge_one_cycle.patch`, `seq_no_charge.patch` | written as test inputs, deliberate faults in the sequencer RTL | `tests/test_seq_bench.py` |
| `seq_model_params.txt` | `python3 tb/run_seq.py model_params --out tests/cases/seq_model_params.txt` (runs the bias_settle fit at tt) | `tests/test_seq_bench.py` |

The RC two-port is a 50 ohm series resistor into a 200 ohm resistor and a 1 pF capacitor in shunt, swept from 0.1 to 10 GHz in 100 linear points. Note that `wrs2p` writes nothing unless a vector named `Rbase` exists, so the deck sets it with `let`. Its K is 1.5 at every frequency (1 + 2 x 50 / 200).

The cubic case passes two -25 dBm tones (2.35 and 2.45 GHz, 100 ohm) through y = 4 x - 40 x^3 and writes one 20 ns window per file, closed at both ends. The aux-off file uses -80 for the cubic term, the half file repeats the aux-on window at half the step, and the low file drops the tones to -35 dBm. The `cubic` folder must exist before the deck is run, because `wrdata` does not create it.

The walk case holds the trim search lines of the two-tone deck between its markers, around a circuit whose IM3 lines follow a made-up convex curve of the code. The test sets the held code and the curve's least code and checks the code that the walk picks.

The loop margins case holds the margin reading of the replica loop deck between its `* loop margins` label and `.endc`, around a loop of three real poles built from controlled sources and broken as the deck breaks the replica gate. The test sets the gain, the poles and the sign, and compares the figures with the ones that it computes from the same transfer function.
