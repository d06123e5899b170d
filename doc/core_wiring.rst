Core wiring
===========

The main pair returns about 10 mA a side, so its source wiring is part of the circuit. One ohm of source return moves the main pair's gm3 by about 18 % (one to two trim codes), and 1.5 ohm alone would fail the gain row at ss 1.08 V 85 C. We therefore draw the return on upper metal, size every core wire from its DC current, and hold the return to 0.3 ohm or less a side.

layout/core.py still draws everything from the sizes in the core's netlist. The wiring added here is as follows.

- Every source column of the input row gets four Via1 and four stacked Via2 through a Metal2 pad, up to a vss bus of Metal3, Metal4, Metal5 and TopMetal1 that covers the whole input row (201.8 um by 2.3 um). Via3 and Via4 fill the bus at 0.48 um pitch, and TopVia1 at 0.84 um.
- Every main drain column gets four Via1 and drops on Metal2 straight into its track, which is always the first one below the input row. core.py stops with an error if the main drains do not fit there.
- Each output track (drain_p, drain_n) carries Metal5 and TopMetal1 over its whole length, fed by 21 landings a side (Metal3 and Metal4 with Via2 to Via4) in the strap slots left free. Metal4 stays out of the rest of the bus, for the reason given under Stability.
- The auxiliary cascode sources run on their Metal2 track out over the ptap ring to the core's left (auxmid_p) and right (auxmid_n) edges.
- cas_rep has its own gate track beside cas.
- The cascode rows have no dummies (see below).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vss
     - TopMetal1
     - four pins on the bus over the input row, at 1/8, 3/8, 5/8 and 7/8 of its length
   * - drain_p, drain_n
     - TopMetal1
     - middle of each output bus, between the cascode rows
   * - auxmid_p, auxmid_n
     - Metal2
     - left and right edges of the core, 1 um wide, test points for the phasor study
   * - gate_p, gate_n, aux_p, aux_n, rep
     - Metal2
     - gate tracks above the input row
   * - cas, cas_rep, rep_fb
     - Metal2
     - tracks between the cascode rows

The level above must land on all four vss pins. The return figures below assume they are tied together with negligible resistance.

Electromigration
----------------

The limits are from the SG13G2 Process Specification (Rev. 1.2), section 2.15, Maximum Current Densities, which gives them for 11 years at 105 C. We apply them unchanged at 85 C, where they leave some margin.

.. list-table:: Kit limits
   :header-rows: 1

   * - Layer
     - Limit
   * - Contact
     - 0.3 mA a contact
   * - Metal1
     - 0.36 mA for widths of 0.16 to 0.36 um, 1 mA/um when wider
   * - Metal2 to Metal5
     - 0.6 mA for widths of 0.2 to 0.3 um, 2 mA/um when wider
   * - Via1 to Via4
     - 0.4 mA a via
   * - TopVia1
     - 1.4 mA a via
   * - TopMetal1
     - 15 mA/um

The wires are sized for 11.5 mA in each main device (10.8 mA at ff_hot, the highest in the Operating point page), 0.75 mA in each auxiliary cascode, 12.25 mA out of each output, and 50 uA in the replica. The auxiliary cascode figure includes a 0.5 mA bleed that was tried and dropped (Design failures, Bleed at the auxiliary cascode source), so that path now runs at under half of the ratios listed. Gates carry no DC, and the ptap ring carries none either, since it has no pin of its own.

Where an output track collects current from many columns and hands it to landings, the current in a stretch of track is bounded by all that enters between the two nearest landings, and the current in a landing by all that enters between its two neighbours. The main drains have only nine straps a side, 10 um apart, where that bound (2.7 mA a strap) is too coarse, so their figures come from a DC solve of the tracks, straps and Via2 on the drawn positions at 85 C.

.. list-table:: Currents at 85 C, a side
   :header-rows: 1

   * - Net and wire
     - Current (mA)
     - Layer, width
     - Limit (mA)
     - Ratio
   * - vss, 6 contacts of a source column (60 next to main fingers)
     - 0.19
     - Cont
     - 1.8
     - 0.11
   * - vss, source column Metal1
     - 0.19
     - Metal1, 0.21 um
     - 0.36
     - 0.53
   * - vss, source column Via1 and Via2 (4 each)
     - 0.19
     - Via1, Via2
     - 1.6
     - 0.12
   * - vss, source column pad between Via1 and Via2
     - 0.19
     - Metal2, 0.21 um
     - 0.6
     - 0.32
   * - vss, Via3 and Via4 (1050 each) and TopVia1 (238)
     - 11.8
     - bus arrays
     - 420 and 333
     - 0.03 and 0.04
   * - vss, bus towards a pin
     - 2.95
     - TopMetal1, 2.3 um
     - 34.5
     - 0.09
   * - vss, each pin
     - 5.9
     - TopMetal1, 2.3 um
     - 34.5
     - 0.17
   * - mid_p, mid_n, 6 contacts of a drain column (30)
     - 0.38
     - Cont
     - 1.8
     - 0.21
   * - mid_p, mid_n, drain column Metal1 between contacts and vias
     - 0.13 or less
     - Metal1, 0.21 um
     - 0.36
     - 0.36
   * - mid_p, mid_n, drain column Via1 (4)
     - 0.38
     - Via1
     - 1.6
     - 0.24
   * - mid_p, mid_n, drop to the track
     - 0.38
     - Metal2, 0.21 um
     - 0.6
     - 0.64
   * - mid_p, mid_n, track below the input row
     - 1.53
     - Metal2, 1 um
     - 2.0
     - 0.77
   * - mid_p, mid_n, strap (9)
     - 1.21 to 1.40
     - Metal3, 1 um
     - 2.0
     - 0.70
   * - mid_p, mid_n, strap Via2 at a track (2 by 2)
     - 1.40
     - Via2
     - 1.6
     - 0.88
   * - mid_p, mid_n, cascode-row tracks
     - 0.81
     - Metal2, 1 um
     - 2.0
     - 0.41
   * - mid_p, mid_n, cascode source column (200) and its Via1
     - 0.058
     - Metal1, 0.21 um and Via1
     - 0.36 and 0.4
     - 0.16 and 0.14
   * - drain_p, drain_n, drain column (210) and its Via1
     - 0.058
     - Metal1, 0.21 um and Via1
     - 0.36 and 0.4
     - 0.16 and 0.14
   * - drain_p, drain_n, track
     - 0.70 or less
     - Metal2, 2 um
     - 4.0
     - 0.18
   * - drain_p, drain_n, landing (21) with 8 each of Via2, Via3 and Via4
     - 1.28 or less
     - Via2 to Via4
     - 3.2
     - 0.40
   * - drain_p, drain_n, landing Metal3 and Metal4
     - 1.28 or less
     - Metal3, Metal4, 1 um
     - 2.0
     - 0.64
   * - drain_p, drain_n, Metal5 towards the pin
     - 0.9
     - Metal5, 2 um
     - 4.0
     - 0.22
   * - drain_p, drain_n, TopVia1 (124)
     - 12.25
     - TopVia1
     - 174
     - 0.07
   * - drain_p, drain_n, bus towards the pin and the pin
     - 6.1 and 12.25
     - TopMetal1, 2 um
     - 30
     - 0.20 and 0.41
   * - auxmid_p, auxmid_n, auxiliary cascode source column (8) and its Via1
     - 0.094
     - Metal1, 0.21 um and Via1
     - 0.36 and 0.4
     - 0.26 and 0.23
   * - auxmid_p, auxmid_n, tracks and strap (1)
     - 0.75
     - Metal2, Metal3, 1 um
     - 2.0
     - 0.38
   * - auxmid_p, auxmid_n, strap Via2 at a track (2 by 2)
     - 0.75
     - Via2
     - 1.6
     - 0.47
   * - auxmid_p, auxmid_n, out to the edge
     - 0.5
     - Metal2, 1 um
     - 2.0
     - 0.25
   * - mid_r, rep_fb, replica columns and tracks
     - 0.05
     - Metal1, 0.21 um and Metal2, 1 um
     - 0.36
     - 0.14

The strap Via2 of the main drains is the closest to its limit, at 0.88. The output bus layers share the current by their sheet conductance, so TopMetal1 takes about 71 % and the Metal2 track and Metal5 about 15 % each. The ratios listed for TopMetal1 assume it carries everything, and the one for Metal5 uses its share.

Source return
-------------

Each main finger has its own source column, and no column serves two main fingers, so the 60 columns of a side carry the side's current in parallel. From a source column the current goes through 6 contacts, a short piece of the column's Metal1, 4 Via1 and 4 stacked Via2, into the Metal3 layer of the bus. It then climbs through the Via3, Via4 and TopVia1 arrays and runs along TopMetal1 to the two vss pins of its side. Main fingers are spread evenly along the half row, so the current enters the bus evenly along its 100.9 um, and the two pins at the quarter points leave each stretch of bus a quarter of the length and a quarter of the current. A line fed evenly and drained at one end averages a third of its full drop, so the bus adds R/48, where R is a half's bus resistance end to end.

We take the kit's target values (SG13G2 Process Specification, sections 2.13 and 2.14) and raise them to 85 C with the metals' temperature coefficients (3400 ppm/K for Metal1, 3500 for Metal2 to Metal5, 3700 for TopMetal1). The kit gives no coefficient for contacts and vias, and we use 3500 ppm/K for them too. The device model has no series resistance of its own at the source (rsh and rint are zero in its parameters), so the contacts count in full.

.. list-table:: Return of one side at 85 C
   :header-rows: 1

   * - Segment
     - Count a side
     - Each (ohm)
     - Side (ohm)
   * - Contact, 17 ohm
     - 360
     - 20.6
     - 0.057
   * - Column Metal1, up to 0.24 um to the next via
     - 60
     - 0.15
     - 0.003
   * - Via1, 9 ohm
     - 240
     - 10.9
     - 0.045
   * - Via2, stacked on Via1
     - 240
     - 10.9
     - 0.045
   * - Via3
     - 1050
     - 10.9
     - 0.010
   * - Via4
     - 1050
     - 10.9
     - 0.010
   * - TopVia1, 2.2 ohm
     - 238
     - 2.7
     - 0.011
   * - TopMetal1 to two pins, 100.9 um by 2.3 um (0.97 ohm end to end)
     - 1
     - 0.97/48
     - 0.020
   * - Total
     -
     -
     - 0.20

The return is 0.20 ohm a side at 85 C (0.17 ohm at 27 C), against the 0.3 ohm budget. Metal3, Metal4 and Metal5 run in parallel with TopMetal1 and are left out, and so is the silicided diffusion between contact and gate, for which the kit gives no figure. With every contact and via at the kit's maximum (22, 20 and 4 ohm) and the metals at their maximum sheet resistance, the same sum gives 0.37 ohm, so the budget holds at target values and not at the process limit of every via at once. Via1 and Via2 are then the largest terms, because a 0.21 um source column has room for one via across.

Because the extraction holds capacitance only, make extract puts this 0.20 ohm into the merged netlist as one resistor a side (Rreturn_gate_p and Rreturn_gate_n), between the sources of the devices on gate_p and gate_n and vss. The value is set once, as SOURCE_RETURN_OHM in the Makefile's extract rule, and the netlist's header says that it is calculated and not extracted. Every row that simulates the extracted core, core_gm included, sees it at every corner.

RC extraction
-------------

We ran signoff's RC extraction once on this drawing (a configuration with parasitics = "rc", 11,766 wiring resistors) and solved its vss network for 1 A spread evenly over the 60 source terminals of one side, with its vss port at 0 V. It gives 0.92 ohm a side, the same for both sides, which is 9.0 mV of rise at 9.8 mA. The hand calculation gives 0.17 ohm at 27 C, where Magic's sheet and via values apply (1.6 mV at 9.8 mA). The two differ by a factor of 5.5, so they do not agree within a factor of 2, and the calculated value is the one that goes into the simulations.

Most of the difference is in how Magic builds the network. Its GDS reader grows TopVia1 until vias 0.42 um apart touch, so the TopVia1 array of the bus becomes one contact with one node, in the middle of the bus. All the current then runs along Metal3 to Metal5 to that point before it reaches TopMetal1. Magic also ties its vss port to the first of the four labels only, and that label is 76 um from the middle node (0.74 ohm of TopMetal1). With the middle node held at 0 V instead, the rest of its network still gives 0.32 ohm, most of it the lateral run in the lower metals. Via1 to Via4, 0.29 um apart in this drawing, stay separate vias in Magic.

Stability
---------

Every wire that couples an output to its cascode source (drain_p to mid_p, drain_n to mid_n) adds to the capacitance that turns the cascode into a Colpitts-like stage above the band. That coupling is why the drains have snubbers, and it is what the stability rows are most sensitive to. The main drain straps cross the output tracks, so we keep them 10 um apart and keep Metal4 out of the output bus except at its landings. The extraction then has 105 fF between each drain and its cascode source, against 101 fF with the previous drawing. With straps every 5 um and Metal4 along the whole bus it had 120 fF, and K fell to 1.83 at ss_cold.

.. list-table:: Lowest K up to 10 GHz (signoff sim signoff/qualinea.toml sparam)
   :header-rows: 1

   * - Corner
     - Previous drawing
     - This drawing
   * - tt
     - 3.18
     - 2.94
   * - ss_cold
     - 3.13
     - 2.80
   * - ff_hot
     - 3.01
     - 2.74

Cascode row dummies
-------------------

The cascode rows have no dummies. Their matching matters little, because each cascode passes the current that its main or auxiliary device sets, and only the two end fingers of each 200-finger island see the island's edge.

A dummy on the same diffusion would need its gate, source and drain all on the end column's net (drain_p or drain_n), since a dummy on vss is a real device between the output and vss and LVS refuses it. Such a dummy passes DRC and LVS, but Magic gives one of them per output the whole output node's diffusion as its source area (240 um² and 2.3 mm of perimeter, where the drawn dummy columns add about 3 um²). In the two-tone bench at tt that phantom junction took the gain from 12.3 dB to 11.2 dB. The input row's dummies sit on vss, where Magic lumps the area the same way, but that junction has neither bias nor signal.

core_gm
-------

The core bench runs both halves at once. A first operating point with both main gates at 0 V reads each auxiliary share of the drain current, and a DC servo then holds each main device at 8.5 mA. It prints each half's transconductance at 2.4 GHz, and the row takes the lower one. If either servo misses its current by more than 1 %, no transconductance is printed and the row fails. The drains sit on ideal sources, so the bench sees the source return but not the output node's capacitance, which the two-tone gain rows judge.

.. list-table:: core_gm, both halves on (signoff sim signoff/qualinea_core.toml core)
   :header-rows: 1

   * - Corner
     - Schematic (mS)
     - Extracted with the return (mS)
   * - tt
     - 51.74
     - 51.11
   * - ss_cold
     - 53.57
     - 52.83
   * - ff_hot
     - 49.29
     - 48.69

The two halves read the same to within 0.01 mS at every corner. With the return set to 4.75 ohm instead (the lumped value of the first drawing), the extracted core reads 39.6 mS at tt and the row fails, so the bench does see the return.
