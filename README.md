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

The matched core is drawn, and every row of `signoff run signoff/qualinea.toml` runs on its extraction (capacitance only, parallel fingers merged); the other blocks are schematics with estimated wire loads, which is why signoff's table calls every status "on the schematic". The extracted figures below come from the CI run of commit f39471a (spec table in `build/signoff/qualinea/spec/table.md`), worst over tt, ss_cold and ff_hot unless a corner is named. The schematic figures come from `signoff sim signoff/qualinea.toml twotone convergence sparam shutdown replica_loop --corner tt,ss_cold,ff_hot --samples 0 --schematic` on the same commit; the wake-up, compression and noise benches and the mismatch samples were not run on the schematic. The model and logic rows come from the CI run of commit 3d2af2a. They sit in the extracted column, because the transistors that the model is compared with run on the extracted core.

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| Power gain at 2.4 GHz | at least 10 dB | 11.54 | 11.91 | ff_hot | met |
| Output third-order intercept | at least +13 dBm | 24.49 | 25.16 | ss_cold | met |
| IMD3 improvement, aux_en high against low | at least 3 dB | 8.40 | 9.46 | ff_hot | met |
| DC power | at most 28 mW | 24.73 | 24.78 | tt | met |
| OIP3, 8 mismatch samples at tt, each trimmed | at least +13 dBm | | 26.87 | tt sample 1 | met |
| IMD3 improvement, 8 mismatch samples at tt | at least 3 dB | | 11.20 | tt sample 1 | met |
| Stability factor K, 0.1 to 10 GHz | above 1 | 6.77 | 2.85 | ff_hot | met |
| \|delta\|, 0.1 to 10 GHz | below 1 | 0.979 | 0.979 | ff_hot | met |
| Whole circuit gain after wake-up, tt | at least 10 dB | | 12.31 | tt | met |
| Whole circuit gain after wake-up | at least 10 dB | | 11.97 | ff_hot | met |
| Ready after en | at most 1000 ns | | 650.2 | ss_cold | met |
| Output at 1 us from its settled value | at most 0.5 dB | | 0.050 | ss_cold | met |
| Shutdown current, ff_hot | at most 5 uA | 0.43 | 0.37 | ff_hot | met |
| Model OIP3 against the transistors, tt | at most 1.5 dB | | 0.13 | tt | met |
| Sequencer bench failures, around the model | 0 | | 0 | RTL | met |
| Unknown outputs after reset, Icarus | 0 | | 0 | RTL | met |
| Routing violations of the sequencer | 0 | | 0 | flow | met |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | | 28.9 | flow, slow | met |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.124 | flow, fast | met |
| vb_main filter time constant fitted for the model | at least 70 ns | | 95.8 | tt | met |
| Output P1dB (stretch) | at least +5 dBm | | 5.92 | tt | met |
| Noise figure from .noise (stretch) | at most 7 dB | | 5.42 | tt | met |
| IM3 at 2.5 ps against 1.25 ps | at most 0.5 dB | 0.015 | 0.016 | tt | met |
| IM3 fall for 10 dB less drive | 28 to 32 dB | 32.17 | 32.68 | tt | missed at tt, open |
| Gain at 1.08 V, 85 C | at least 10 dB | 10.31 | 10.65 | ss_cold 1.08 V 85 C | met |
| IMD3 improvement at 1.08 V, 85 C | at least 3 dB | 3.99 | 3.58 | ff_hot 1.08 V 85 C | met |
| Gain at 1.32 V, -40 C | at least 10 dB | 12.55 | 12.90 | ss_cold 1.32 V -40 C | met |
| IMD3 improvement at 1.32 V, -40 C | at least 3 dB | 6.86 | 6.41 | ss_cold 1.32 V -40 C | met |
| OIP3, 8 samples at ss_cold, held code | at least +13 dBm | | 23.68 | ss_cold sample 8 | met |
| IMD3 improvement, 8 samples at ss_cold, held code | at least 3 dB | | 8.86 | ss_cold sample 8 | met |
| OIP3, 4 samples at ff_hot, held code | at least +13 dBm | | 25.30 | ff_hot sample 1 | met |
| IMD3 improvement, 4 samples at ff_hot, held code | at least 3 dB | | 7.94 | ff_hot sample 1 | met |
| Code found at tt against the held code | 0 | 1 | 0 | tt | met on the extracted core |
| K of the common-mode two-port | above 1 | 2.92 | 3.43 | tt | met |
| Drift over the last 100 ns against the held copy | at most 0.05 dB | | 0.008 | ss_cold | met |
| Output at the ready edge against the held copy, tone from en | at most 0.5 dB | | 0.24 | ss_cold | met |
| iref pin voltage in power-down and wake-up | at most 1.08 V | | 0.48 | ss_cold | met |
| Peak Vds of main and cascode at power-down | at most 1.5 V | 1.18 | 1.07 | ff_hot | met |
| Peak cascode Vds at the 1 dB point (stretch) | at most 1.5 V | | 1.56 | tt | missed |
| Replica loop phase margin | at least 45 deg | 88.1 | 87.7 | ss_cold | met |

The held code is 4. The tt search picks it on the extracted core, which is what the chip has; on the schematic it picks 3, because the match is tuned for the extracted drains.

How far the corners are, from the same CI run:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Power gain (dB) | 12.28 | 12.02 | 11.91 |
| OIP3 (dBm) | 27.58 | 25.16 | 26.08 |
| IMD3 improvement (dB) | 12.43 | 11.70 | 9.46 |
| Gain at 1.08 V 85 C and at 1.32 V -40 C (dB) | | 10.65, 12.90 | 11.34, 13.33 |
| IMD3 improvement at 1.08 V 85 C and at 1.32 V -40 C (dB) | | 11.00, 6.41 | 3.58, 7.68 |
| Ready after en (ns) | 650.1 | 650.2 | 650.1 |
| Output at the ready edge against the held copy (dB) | 0.024 | 0.238 | 0.062 |
| Stability K, differential | 3.21 | 3.28 | 2.85 |

The design's key figure is how far the best code moves from the held code over the corners and crossings. `make trim-track` (on commit f39471a) finds the best code at 4 at tt, ss_cold and ss 1.08 V 85 C, at 3 and 5 at the tt crossings, at 6 at ss 1.32 V -40 C, and at 2, 1 and 2 at ff_hot and its two crossings, so the held code is at most three codes from the best one. The design notes give the IM3 that each step costs.

Open items, each with its reason, are listed in `signoff/pending`, which CI prints.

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

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13 with ngspice's `ivlng` co-simulation library, KLayout with its Python module, Magic, Python 3.11, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The Python packages are in `requirements.txt` and are installed by both commands.

The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 with `bash flow/run.sh` (flow/config.mk and flow/constraint.sdc), which is the seq_flow bench. On 3 cores the flow took 65 s of wall time and 95 s of CPU time for 59 cells. The flow's own `make lvs` fails as installed, so the flow stops at its final reports and OpenSTA reads the slack at each corner.

The signoff faults check plants four slips, each a patch in tests/faults: the vb_main filter capacitor left out (row `bias_filter`), the match's drain snubbers left out (row `stability_k`), ready not waiting for settled (row `sequencer_bench`) and a strap of the drawn core without its vias (LVS of qualinea_core).

## Documents

The documents are in doc/: the Datasheet, Design review (faults found in the plan, the first circuit and the drawn core, their fixes and the runs that cover them), Design notes (the main bias and vcas, the auxiliary bias, the auxiliary path as a phasor, step convergence, trim tracking and the CI budget), Core wiring (the return, the electromigration table and the hand budget of the source resistance), Auxiliary path phasors, Design failures, Operating point, Crossings and Power-down levels.
