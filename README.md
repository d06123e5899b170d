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

RESULTS_TABLE

Open items, each with its reason, are listed in `signoff/pending`, which CI prints.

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
