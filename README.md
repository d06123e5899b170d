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
| Power gain at 2.4 GHz | at least 10 | 10.444 | dB | ss_cold | 10.444 | 10.937 | met on the schematic |
| Output third-order intercept | at least 13 | 17.398 | dBm | ss_cold | 17.398 | 23.87 | met on the schematic |
| IMD3 with the auxiliary pair biased, below IMD3 with aux_en low, on the same bench | at least 3 | 3.6113 | dB | ss_cold | 3.6113 | 13.12 | met on the schematic |
| DC power | at most 28 | 21.271 | mW | tt | 21.271 | 21.271 | met on the schematic |
| Output third-order intercept, mismatch samples at typical | at least 13 | 22.84 | dBm | tt sample 1 | 22.84 | 25.389 | met on the schematic |
| IMD3 improvement, mismatch samples at typical | at least 3 | 11.3 | dB | tt sample 3 | 11.3 | 16.332 | met on the schematic |
| Rollett stability factor K, least from 0.1 to 10 GHz | at least 1 | 6.5341 |  | ff_hot | 6.5341 | 8.0286 | met on the schematic |
| Determinant \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.97886 |  | ff_hot | 0.96362 | 0.97886 | met on the schematic |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 10.966 | dB | tt | 10.966 | 10.966 | met on the schematic |
| Whole circuit, woken by the sequencer, gain of the settled tone | at least 10 | 10.433 | dB | ss_cold | 10.433 | 10.966 | met on the schematic |
| Ready asserted after enable | at most 1000 | 462.67 | ns | ss_cold | 462.62 | 462.67 | met on the schematic |
| Output amplitude at 1 us after enable, distance from its settled value | at least 0, at most 0.5 | 0.010187 | dB | ff_hot | 0.010187 | 0.04914 | met on the schematic |
| Shutdown current of the analog blocks | at most 5 | 0.34043 | uA | ff_hot | 0.34043 | 0.34043 | met on the schematic |
| Model OIP3 against the transistors | at least 0, at most 1.5 |  | dB |  |  |  | not measured |
| Sequencer bench failures, around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output 1 dB compression point | at least 5 | 4.4694 | dBm | tt | 4.4694 | 4.4694 | missed on the schematic (stretch) |
| Noise figure at 2.4 GHz, from .noise | at most 7 | 5.9988 | dB | tt | 5.9988 | 5.9988 | met on the schematic (stretch) |
| Fall of IM3 for 10 dB less drive, which shows the products lie above the numerical floor | at least 28, at most 32 | 23.831 | dB | tt | 23.831 | 29.698 | missed on the schematic |
| Code found by the search against the code held at the other corners | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rollett stability factor K of the common-mode two-port, least from 0.1 to 10 GHz | at least 1 | 3.8663 |  | tt | 3.8663 | 4.1052 | met on the schematic |
| Output amplitude over the last 100 ns against the copy held at its running point | at least 0, at most 0.05 | 0.0028615 | dB | ff_hot | 0.0028615 | 0.036236 | met on the schematic |
| Highest voltage on the iref pin during power-down and wake-up, against the lowest supply | at most 1.08 | 0.5065 | V | ss_cold | 0.39023 | 0.5065 | met on the schematic |
| Peak drain-source voltage of the main and cascode devices when the driver powers down | at most 1.5 | 1.1798 | V | ff_hot | 1.079 | 1.1798 | met on the schematic |
| Peak drain-source voltage of the cascode at the 1 dB compression point | at most 1.5 | 1.609 | V | tt | 1.609 | 1.609 | missed on the schematic (stretch) |

How far the corners are, from the same run:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Power gain (dB), at least 10 | 10.94 | 10.44 | 10.90 |
| OIP3 (dBm), at least +13 | 23.87 | 17.40 | 23.07 |
| IMD3 improvement (dB), at least 3 | 13.12 | 3.61 | 8.70 |
| Whole circuit gain after wake-up (dB), at least 10 | 10.97 | 10.43 | 10.97 |
| Ready after en (ns), at most 1000 | 462.6 | 462.7 | 462.6 |
| Amplitude at 1 us against the held copy (dB), at most 0.5 | 0.032 | 0.049 | 0.010 |
| Stability K, differential, above 1 | 6.78 | 8.03 | 6.53 |
| IM3 fall for 10 dB less drive (dB), 28 to 32 | 23.8 | 27.2 | 29.7 |

Every row but the IM3 slope meets its limit at ss_cold and ff_hot as well as at tt. ss_cold is the tight corner for linearity, because the held code leaves the auxiliary pair a little weak in the cold. The eight mismatch samples at tt, each trimmed, give OIP3 from +22.8 to +25.4 dBm and IMD3 improvement from 11.3 to 16.3 dB.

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
