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

RESULTS_BLOCK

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
| `make trim-track` | the trim search at every corner and crossing, to record the code that an unheld search picks |
| `make step-study` | two-tone IM3 at three steps with gear and trapezoidal integration |
| `make trim-sweep` | auxiliary bias and gm3 at the eight codes at tt |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13 with ngspice's `ivlng` co-simulation library, KLayout with its Python module, Magic, Python 3.11, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The Python packages are in `requirements.txt` and are installed by both commands.

## Documents

The documents are in doc/: Design review (faults found in the plan and the first circuit, their fixes and the runs that cover them), Design notes (the auxiliary bias, step convergence, trim tracking and the CI budget), Design failures, Operating point, Crossings and Power-down levels.
