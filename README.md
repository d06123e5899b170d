# qualinea

qualinea is a 2.4 GHz differential transmit driver macro for a low-power radio SoC on IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C), takes a 100 ohm differential input and drives a 100 ohm differential load through an on-chip L-match. Its transconductor is a DMGTR: a common-source main pair in saturation with an auxiliary pair in weak inversion beside it, so that the positive gm3 of the auxiliary pair cancels the negative gm3 of the main pair. A replica of the auxiliary pair and a trimmed rppd ladder set the auxiliary gate bias, so the cancellation follows process, supply and temperature. A small sequencer powers the driver up and down and reports when it is ready.

```
rfin_p/n --> input network --> matched core -------------------> L-match --> rfout_p/n
              coupling, 2x50    main pair, auxiliary pair,        shunt coils, series cap_cmim
              ohm to vb_main    cascode, replica
iref ------> main bias --------> auxiliary bias <----------------- aux_en, trim[2:0]
              vb_main, vcas      replica current, ladder, taps
              fast charge <----- charge      ready comparator --> settled
clk, rst_n, en --> sequencer --> bias_on, charge, cas_on;  settled --> ready
```

| Block | File |
|---|---|
| Matched core | netlist/qualinea_core.spice |
| Input network | netlist/qualinea_input.spice |
| Main bias | netlist/qualinea_bias.spice |
| Auxiliary bias | netlist/qualinea_auxbias.spice |
| Fast charge | netlist/qualinea_charge.spice |
| Ready comparator | netlist/qualinea_ready.spice |
| Output match | netlist/qualinea_match.spice |
| Analog top, with wire-load estimates | netlist/qualinea.spice |
| Sequencer | rtl/qualinea_seq.sv |

## Results

Every figure below comes from the schematic (transistors, rppd and cap_cmim, estimated wire loads). None comes from an extracted layout or from the model, which are not built yet. Each was printed by the CI run `signoff run signoff/qualinea.toml` (spec table in `build/signoff/qualinea/spec/table.md`), worst over tt, ss_cold and ff_hot unless a corner is named.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power gain at 2.4 GHz | at least 10 | 10.443 | dB | ss_cold | 10.443 | 10.937 | met on the schematic |
| Output third-order intercept | at least 13 | 17.418 | dBm | ss_cold | 17.418 | 23.5 | met on the schematic |
| IMD3 with the auxiliary pair biased, below IMD3 with aux_en low, on the same bench | at least 3 | 3.6514 | dB | ss_cold | 3.6514 | 12.445 | met on the schematic |
| DC power | at most 28 | 21.271 | mW | tt | 21.271 | 21.271 | met on the schematic |
| Output third-order intercept, mismatch samples at typical | at least 13 | 22.85 | dBm | tt sample 1 | 22.85 | 25.263 | met on the schematic |
| IMD3 improvement, mismatch samples at typical | at least 3 | 11.398 | dB | tt sample 1 | 11.398 | 16.091 | met on the schematic |
| Rollett stability factor K, least from 0.1 to 10 GHz | at least 1 | 6.5356 |  | ff_hot | 6.5356 | 8.0285 | met on the schematic |
| Determinant \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.97886 |  | ff_hot | 0.96362 | 0.97886 | met on the schematic |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 10.966 | dB | tt | 10.966 | 10.966 | met on the schematic |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 10.591 | dB | ss_cold | 10.591 | 10.966 | met on the schematic |
| Ready asserted after enable | at most 1000 | 462.67 | ns | ss_cold | 462.61 | 462.67 | met on the schematic |
| Output amplitude at 1 us after enable, distance from its settled value | at least 0, at most 0.5 | 0.004768 | dB | ff_hot | 0.004768 | 0.20399 | met on the schematic |
| Shutdown current of the analog blocks | at most 5 | 0.31485 | uA | ff_hot | 0.31485 | 0.31485 | met on the schematic |
| Model OIP3 against the transistors | at least 0, at most 1.5 |  | dB |  |  |  | not measured |
| Sequencer bench failures, around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output 1 dB compression point | at least 5 | 4.4688 | dBm | tt | 4.4688 | 4.4688 | missed on the schematic (stretch) |
| Noise figure at 2.4 GHz, from .noise | at most 7 | 5.9988 | dB | tt | 5.9988 | 5.9988 | met on the schematic (stretch) |
| Fall of IM3 for 10 dB less drive, which shows the products lie above the numerical floor | at least 28, at most 32 | 24.57 | dB | tt | 24.57 | 29.718 | missed on the schematic |
| Code found by the search against the code held at the other corners | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rollett stability factor K of the common-mode two-port, least from 0.1 to 10 GHz | at least 1 | 3.8138 |  | tt | 3.8138 | 4.062 | met on the schematic |
| Output amplitude over the last 100 ns against the copy held at its running point | at least 0, at most 0.05 | 0.11594 | dB | ss_cold | 0.0018694 | 0.11594 | missed on the schematic |
| Highest voltage on the iref pin during power-down and wake-up, against the lowest supply | at most 1.08 | 0.50652 | V | ss_cold | 0.39045 | 0.50652 | met on the schematic |
| Peak drain-source voltage of the main and cascode devices when the driver powers down | at most 1.5 | 1.1798 | V | ff_hot | 1.079 | 1.1798 | met on the schematic |
| Peak drain-source voltage of the cascode at the 1 dB compression point | at most 1.5 | 1.6094 | V | tt | 1.6094 | 1.6094 | missed on the schematic (stretch) |

The IMD3 improvement holds with one trim code (2, chosen at tt and held at ss_cold and ff_hot). The trim sweep at tt (`make trim-sweep`) gives an auxiliary gm3 of 0.92, 1.00, 1.07, 1.14, 1.20, 1.25, 1.29 and 1.32 A/V^3 for codes 0 to 7, rising at every step. Open items, each with its reason, are listed in `signoff/pending`, which CI prints.

## Running

Two commands do all of the set-up on a fresh machine:

```
make run     # the typical-corner benches, through signoff sim
make test    # signoff run on every configuration in signoff/, the pytest suite, and the open items
```

`make trim-sweep` runs the eight trim codes at tt outside CI.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13 with ngspice's `ivlng` co-simulation library, Python 3.11, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The Python packages are in `requirements.txt` and are installed by both commands.

## Documents

- doc/design_review.rst: the failing cases found in the plan, their fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
