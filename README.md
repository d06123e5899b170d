# qualinea

qualinea is a 2.4 GHz differential transmit driver macro for a low-power radio SoC on IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C), takes a 100 ohm differential input and drives a 100 ohm differential load through an on-chip L-match. Its transconductor is a DMGTR: a common-source main pair in saturation with an auxiliary pair in weak inversion beside it, so that the positive gm3 of the auxiliary pair cancels the negative gm3 of the main pair. A replica of the auxiliary pair, held in a small loop under its own cascode, and a trimmed rppd ladder set the auxiliary gate bias, so the auxiliary current density and with it the cancellation follow process, supply and temperature. A small sequencer powers the driver up and down and reports when it is ready.

```
rfin_p/n --> input network --> matched core -------------------> L-match --> rfout_p/n
              coupling, 2x50    main pair, auxiliary pair,        shunt coils, series cap_cmim
              ohm to vb_main    cascode, replica
iref ------> main bias --------> auxiliary bias <----------------- aux_en, trim[2:0]
              vb_main, vcas      replica loop, ladder, taps
              fast charge <----- charge      ready comparator --> settled
clk, rst_n, en --> sequencer --> bias_on, charge, cas_on;  settled --> ready
```

| Block | File |
|---|---|
| Matched core | netlist/qualinea_core.spice, drawn by layout/core.py |
| Input network | netlist/qualinea_input.spice |
| Main bias | netlist/qualinea_bias.spice |
| Auxiliary bias | netlist/qualinea_auxbias.spice |
| Fast charge | netlist/qualinea_charge.spice |
| Ready comparator | netlist/qualinea_ready.spice |
| Output match | netlist/qualinea_match.spice |
| Analog top, with wire-load estimates outside the core | netlist/qualinea.spice |
| Sequencer | rtl/qualinea_seq.sv |

## Results

The matched core is drawn, and every row of `signoff run signoff/qualinea.toml` runs on its extraction (capacitance only, parallel fingers merged, and the hand-calculated source return of 0.20 ohm a side placed at the main sources). The other blocks are schematics with estimated wire loads, which is why signoff's table calls every status "on the schematic". The figures below come from the clean-clone CI run of commit c98e227 (spec table in `build/signoff/qualinea/spec/table.md`), worst over tt, ss_cold and ff_hot unless a corner is named. The schematic was not simulated for this release, and the rows that compare a woken copy with a held copy give the largest figure over the corners.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Power gain at 2.4 GHz | at least 10 | 11.81 dB | ff_hot | met |
| Output third-order intercept | at least 13 | 23.643 dBm | ss_cold | met |
| IMD3 with the auxiliary pair biased, below IMD3 with aux_en low, on the same bench | at least 3 | 8.1788 dB | ff_hot | met |
| DC power | at most 28 | 25.583 mW | tt | met |
| Output third-order intercept, mismatch samples at typical | at least 13 | 23.417 dBm | tt sample 1 | met |
| IMD3 improvement, mismatch samples at typical | at least 3 | 7.6893 dB | tt sample 1 | met |
| Rollett stability factor K, least from 0.1 to 10 GHz | at least 1 | 2.5981 | ff_hot | met |
| Determinant \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.97884 | ff_hot | met |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 12.117 dB | tt | met |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 11.873 dB | ff_hot | met |
| Ready asserted after enable | at most 1000 | 681.86 ns | tt | met |
| Output amplitude at 1 us after enable, distance from its settled value | at least 0, at most 0.5 | 0.0028719 dB | ss_cold | met |
| Shutdown current of the analog blocks | at most 5 | 0.72086 uA | ff_hot | met |
| Model OIP3 against the transistors | at least 0, at most 1.5 | 0.009 dB | tt | met |
| Sequencer bench failures, around the model | at most 0 | 0 | tt | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | tt | met |
| Routing violations of the sequencer | at most 0 | 0 | tt | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 29.499 ns | tt | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1107 ns | tt | met |
| Output 1 dB compression point | at least 5 | 6.174 dBm | tt | met (stretch) |
| Noise figure at 2.4 GHz, from .noise | at most 7 | 5.5207 dB | tt | met (stretch) |
| Aux-on IM3 at the held code, at the two-tone step against half that step | at least 0, at most 0.5 | 0.0084 dB | ff_hot | met |
| Fall of IM3 for 10 dB less drive, at the held code | at least 28, at most 32 | 31.002 dB | ff_hot | met |
| Power gain at 1.08 V and 85 C | at least 10 | 10.442 dB | ss_cold 1.08 V 85 C | met |
| IMD3 improvement at 1.08 V and 85 C | at least 3 | 3.4127 dB | ff_hot 1.08 V 85 C | met |
| Power gain at 1.32 V and -40 C | at least 10 | 12.759 dB | ss_cold 1.32 V -40 C | met |
| IMD3 improvement at 1.32 V and -40 C | at least 3 | 6.7891 dB | ff_hot 1.32 V -40 C | met |
| IMD3 improvement at the held code, design target | at least 6 | 8.1788 dB | ff_hot | met |
| IMD3 improvement at the held code, 1.08 V and 85 C, design target | at least 6 | 3.4127 dB | ff_hot 1.08 V 85 C | missed |
| IMD3 improvement at the held code, 1.32 V and -40 C, design target | at least 6 | 6.7891 dB | ff_hot 1.32 V -40 C | met |
| Upper against lower IM3 product with the auxiliary pair biased | at least 0, at most 3 | 2.8595 dB | ff_hot | met |
| Output third-order intercept, mismatch samples at ss_cold with the held code | at least 13 | 22.878 dBm | ss_cold sample 1 | met |
| IMD3 improvement, mismatch samples at ss_cold with the held code | at least 3 | 9.3106 dB | ss_cold sample 1 | met |
| Output third-order intercept, mismatch samples at ff_hot with the held code | at least 13 | 23.744 dBm | ff_hot sample 1 | met |
| IMD3 improvement, mismatch samples at ff_hot with the held code | at least 3 | 6.83 dB | ff_hot sample 1 | met |
| IMD3 improvement, mismatch samples at ff, 1.08 V and 85 C with the held code | at least 3 | 3.2021 dB | ff_hot 1.08 V 85 C sample 1 | met |
| Code found by the search against the code held at the other corners | at least 0, at most 0 | 1 | tt | missed |
| Rollett stability factor K of the common-mode two-port, least from 0.1 to 10 GHz | at least 1 | 3.8187 | tt | met |
| Output amplitude over the last 100 ns against the copy held at its running point | at least 0, at most 0.05 | 0.0038646 dB | ss_cold | met |
| Output amplitude over the 10 ns before ready rises, tone from en, against the copy held at its running point | at least 0, at most 0.5 | 0.0035206 dB | ff_hot | met |
| vb_aux when ready rises, against the copy held at its running point | at least 0, at most 2 | 2.4928 mV | ss_cold | missed |
| vb_aux when ready rises, against the copy held at its running point, 1.08 V and 85 C | at least 0, at most 2 | 2.7579 mV | ss_cold 1.08 V 85 C | missed |
| vb_aux when ready rises, against the copy held at its running point, 1.32 V and -40 C | at least 0, at most 2 | 0.1858 mV | ss_cold 1.32 V -40 C | met |
| Highest voltage on the iref pin during power-down and wake-up, against the lowest supply | at most 1.08 | 0.48867 V | ss_cold | met |
| Peak drain-source voltage of the main and cascode devices when the driver powers down | at most 1.5 | 1.0675 V | ff_hot | met |
| Peak drain-source voltage of the cascode at the 1 dB compression point | at most 1.5 | 1.7638 V | tt | missed (stretch) |
| Phase margin of the replica loop that sets vb_aux | at least 45 | 86.977 deg | ss_cold | met |
| Phase margin of the replica loop that sets vb_aux, 1.08 V and 85 C | at least 45 | 87.729 deg | ff_hot 1.08 V 85 C | met |
| Phase margin of the replica loop that sets vb_aux, 1.32 V and -40 C | at least 45 | 85.067 deg | ff_hot 1.32 V -40 C | met |
| Model OIP3 against the transistors at trim code 0, -25 dBm a tone | at least 0, at most 1.5 | 0.0141 dB | tt | met |
| Model output P1dB against the transistors' stepped single tone at the held code | at least 0, at most 1 | 0.0675 dB | tt | met |
| Model single-tone output never falls with drive from -40 to +10 dBm, at every code and with aux off | at least 1 | 1 | tt | met |
| Time constant of vb_main behind its filter, fitted for the model from the bias block run | at least 70 | 97.538 ns | tt | met |
| Main mirror current 2 us after a supply ramp of 10 ns and of 10 us, against its operating point | at least 0.98, at most 1.02 | 1.0001 | ss_cold | met |
| DC loop gain of the vcas regulator | at least 20 | 22.869 dB | ss_cold | met |
| DC loop gain of the vcas regulator, at 1.08 V and 85 C | at least 20 | 20.84 dB | ss_cold 1.08 V 85 C | met |
| DC loop gain of the vcas regulator, at 1.32 V and -40 C | at least 20 | 33.512 dB | ss_cold 1.32 V -40 C | met |
| Main drains (mid_p, mid_n) against the vcas regulator target, worse side, absolute | at most 10 | 7.6211 mV | ff_hot | met |
| Main drains (mid_p, mid_n) against the vcas regulator target, worse side, absolute, at 1.08 V and 85 C | at most 10 | 5.0468 mV | ff_hot 1.08 V 85 C | met |
| Main drains (mid_p, mid_n) against the vcas regulator target, worse side, absolute, at 1.32 V and -40 C | at most 10 | 5.5476 mV | ff_hot 1.32 V -40 C | met |
| Phase margin of the vcas regulator loop | at least 45 | 78.934 deg | ff_hot | met |
| Phase margin of the vcas regulator loop, at 1.08 V and 85 C | at least 45 | 80.226 deg | ff_hot 1.08 V 85 C | met |
| Phase margin of the vcas regulator loop, at 1.32 V and -40 C | at least 45 | 75.432 deg | ff_hot 1.32 V -40 C | met |

The held code is 4. On the present circuit the search at tt picks 3, by 0.2 dB of IM3 (open item trim_agreement), so the twotone bench reads tt at code 3 and holds code 4 at the other corners. Four rows are open, each listed with its reason in `signoff/pending`: the code that the tt search picks, the 6 dB design target of the IMD3 improvement at ff 1.08 V 85 C, and vb_aux when ready rises at ss_cold and at ss 1.08 V 85 C. The stretch row on the cascode's Vds at the 1 dB point is printed and gates nothing. The replica loop's phase margin is read at the replica gate, inside the Miller loop across the replica, and the margin at the amplifier's input is lower. Ready comes 681 ns after en, where 500 ns was aimed at. The wait after cas_on is set by vb_aux at the slow 1.08 V crossing, and `signoff/pending` gives the reason and the attempts.

How far the corners are, from the same CI run:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Power gain (dB) | 12.04 | 11.92 | 11.81 |
| OIP3 (dBm) | 24.53 | 23.64 | 24.87 |
| IMD3 improvement (dB) | 8.98 | 10.07 | 8.18 |
| Ready after en (ns) | 681.9 | 681.7 | 681.7 |
| vb_aux at the ready edge against the held copy (mV) | 0.074 | 2.49 | 0.060 |
| Output at the ready edge against the held copy (dB) | 0.0076 | 0.0161 | 0.0035 |
| Output at 1 us from its settled value (dB) | 0.0060 | 0.0029 | 0.0046 |
| Stability K, differential | 2.961 | 3.108 | 2.598 |
| IM3 fall for 10 dB less drive (dB) | 30.93 | 30.72 | 31.00 |
| Gain at 1.08 V 85 C and at 1.32 V -40 C (dB) | | 10.44, 12.76 | 11.06, 13.24 |
| IMD3 improvement at 1.08 V 85 C and at 1.32 V -40 C (dB) | | 9.19, 13.29 | 3.41, 6.79 |

The design's key figure is how far the best code moves from the held code over the corners and crossings. `make trim-track` on commit 0912a1c, before the vcas regulator and the replica amplifier, found the best code at 4 at tt, at 3 and 5 at the tt crossings, at 5 at ss_cold and ss 1.08 V 85 C, at 6 at ss 1.32 V -40 C, and at 3, 1 and 3 at ff_hot and its two crossings, so the held code was at most three codes from the best one. The design notes give the IM3 that each step costs, and the phasor study (`make phasor`) shows why: the auxiliary contribution at ff 1.08 V 85 C has about the right phase but is 8 dB too small against a main residual that grows at low supply.

## Running

Two commands do all of the set-up on a fresh machine:

```
make run     # the typical-corner benches, through signoff sim
make test    # signoff run on every configuration in signoff/, the pytest suite, and the open items
```

Both build the sequencer, draw the matched core (`make layout`) and extract it (`make extract`, Magic through `signoff extract`, with the parallel fingers merged by layout/merge_fingers.py). Longer runs stay outside CI, and the design notes cite what they wrote:

| Target | What it runs |
|---|---|
| `make op` | operating point and saturation margins at the three corners and four crossings, written to the Operating point page |
| `make crossings` | twotone, sparam, shutdown and wakeup at the four crossings and with typical transistors against worst and best passives, written to the Crossings page (run it with `make -j 2`) |
| `make trim-track` | the trim search at the three corners and six crossings, to record the code that an unheld search picks (run it with `make -j 3`) |
| `make phasor` | the IM3 phasors of the main path and the auxiliary contribution at codes 0, 4 and 7, the drain-to-output transfers and the DC slice at the corners and crossings, and 8 mismatch samples at ff 1.08 V 85 C, written to the Auxiliary path phasors page (run it with `make -j 3`) |
| `make step-study` | two-tone IM3 at three steps with gear and trapezoidal integration |
| `make trim-sweep` | auxiliary bias and gm3 at the eight codes at tt |
| `make model-corners` | the model bench at tt, ss_cold and ff_hot, for the datasheet's power and trim plots |
| `make touchstone` | the sparam bench at each corner, written to doc/sparam as Touchstone files |
| `make plots` | the datasheet plots in doc/plots (measure/datasheet_plots.py), from the two targets above and a model trace under the sequencer RTL |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13 with ngspice's `ivlng` co-simulation library, KLayout with its Python module, Magic, Netgen, Yosys (with `read_slang`), OpenROAD with OpenSTA (`sta`), OpenROAD-flow-scripts under `FLOW_HOME`, GNU Make, Python 3.11, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The Python packages are in `requirements.txt` and are installed by both commands.

The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 with `bash flow/run.sh` (flow/config.mk and flow/constraint.sdc), which is the seq_flow bench. On 3 cores the flow took 65 s of wall time and 95 s of CPU time for 59 cells. The flow's own `make lvs` fails as installed, so the flow stops at its final reports and OpenSTA reads the slack at each corner.

The signoff faults check plants five slips, each a patch in tests/faults: the vb_main filter capacitor left out (row `bias_filter`), the match's drain snubbers left out (row `stability_k`), the vcas pass device drawn too narrow (row `vcas_drain_error`), ready not waiting for settled (row `sequencer_bench`) and a strap of the drawn core without its vias (LVS of qualinea_core).

## Documents

The documents are in doc/: the Datasheet, Design review (faults found in the plan, the first circuit and the drawn core, their fixes and the runs that cover them), Design notes (the main bias and vcas, the auxiliary bias, the auxiliary path as a phasor, step convergence, trim tracking and the CI budget), Core wiring (the return, the electromigration table and the hand budget of the source resistance), Auxiliary path phasors, Design failures, Operating point, Crossings and Power-down levels.
