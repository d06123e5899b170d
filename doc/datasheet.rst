qualinea datasheet
==================

qualinea is a 2.4 GHz differential transmit driver macro on IHP SG13G2. It takes the upconverted signal on a 100 ohm differential input and drives a 100 ohm differential load through an on-chip L-match, from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The transconductor is a DMGTR: an auxiliary pair in weak inversion sits beside the saturated main pair, so its positive gm3 cancels the negative gm3 of the main pair. A replica of the auxiliary pair and a trimmed ladder set the auxiliary gate bias, so the cancellation follows process, supply and temperature with one trim code chosen at 27 C. A small sequencer powers the driver up and down and reports when it is ready.

Where the figures come from
---------------------------

Every figure below names its source and the run that made it.

Extraction
   The matched core (main, auxiliary, cascode and replica devices) is drawn and extracted with capacitance only, and the hand-calculated source return of the main pair (0.20 ohm a side, Core wiring page) is added at its sources. The input network, bias, ladder, comparator and match are schematics with estimated wire loads, and the coils are lumped models with a Q of 12. signoff's own tables call these figures "on the schematic", because the other blocks are not drawn.

Model
   The complex-envelope model (model/qualinea_model.sv) is fitted at each corner from block simulations of the transistors. Sweeps too long for CI, such as the full power sweep at every trim code, come from the model only.

RTL and flow
   The sequencer figures come from Icarus runs of the RTL and from the stock OpenROAD flow on ihp-sg13g2.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply (1.08 to 1.32 V) and ground
   * - rfin_p, rfin_n
     - input
     - RF input, 100 ohm differential, AC-coupled on chip
   * - rfout_p, rfout_n
     - output
     - RF output after the L-match, 100 ohm differential
   * - iref
     - input
     - 50 uA reference current from the host, switched with en. The reference diode stays on the pin in every state.
   * - clk
     - input
     - 32 MHz sequencer clock
   * - rst_n
     - input
     - asynchronous reset, active low, released synchronously
   * - en
     - input
     - 1 runs the driver, 0 powers it down. Power-down needs no clock. Raise en only once vdd is within 1.08 to 1.32 V. While the supply ramps, ready can rise before the bias has settled.
   * - aux_en
     - input
     - 1 biases the auxiliary pair, 0 holds vb_aux at vss
   * - trim[2:0]
     - input
     - static auxiliary-bias trim code, 4 on the nominal die
   * - ready
     - output
     - bias settled and driver ready

Power-down
----------

When en falls, the sequencer clears bias_on, charge, cas_on and ready at once, without the clock. Every bias node that could turn a device on is then held at a rail (the Power-down levels page lists each node and the device that holds it). About 1 us after en falls, the analog blocks draw 0.72 uA at ff_hot, against the 5 uA that the specification allows (shutdown bench, extracted core, CI run of commit c98e227).

Wake-up
-------

The event times below come from the model run under the sequencer RTL (tb/wakeup_trace_tb.sv through ``make plots`` on commit 94abdc8, before the vcas regulator and the replica amplifier, en 20 ns after a clock edge), and the ready time of the transistors from the wake-up bench in the CI run of commit c98e227. The sequencer runs from the 32 MHz clock. After en rises it takes two cycles to synchronise, then raises bias_on and charge together. While charge is high, passes short the 5 kohm filter resistors of vb_main and vb_aux, so the 10 pF and 5 pF filter capacitors charge from the mirror within a few cycles. charge falls after eight cycles, cas_on rises one cycle later, and ready rises once the bias-ready comparator has reported settled and at least eleven cycles have passed since cas_on. The comparator compares the filtered vb_main with the unfiltered mirror node, and its output is ignored while charge shorts the two. The wait after cas_on lets vb_aux come within 2 mV of its running value at tt and ff_hot, after the kick that the cascodes give it when they switch on (Design notes, Wake-up and ready). At ss_cold and at ss 1.08 V 85 C it is 2.49 and 2.76 mV when ready rises (open items ready_aux_bias). The output at 1 us is unaffected.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en (tt)
   * - bias_on and charge rise
     - 41 ns
   * - charge falls
     - 291 ns
   * - cas_on rises
     - 322 ns
   * - ready rises
     - 666 ns (model with the RTL), 681 ns (transistors)
   * - RF tone applied by the bench
     - 950 ns
   * - output within 0.5 dB of its settled value
     - before 1 us (row wakeup)

.. image:: plots/wakeup.png

Performance
-----------

The table holds every row of the specification and of the project, with its limit and its figure at each corner. Rows taken at one corner, or at a supply and temperature crossing (named in the row), show only the corners that they run at, and rows with mismatch samples show the worst sample. The figures come from the CI run named in the first line of the table, and the last column gives their source. The transistor rows run on the extracted core with the other blocks as schematics. The search at tt picks code 3, so the twotone rows at tt are taken at code 3, and the other corners hold code 4. The replica loop's phase margin is read at the replica gate, inside the Miller loop across the replica, and the margin at the amplifier's input is lower.

.. include:: datasheet_figures.rst

Model
-----

The model is a complex-envelope description of the driver, y = s(t) (a1 x + a3 \|x\|\ :sup:`2` x + a5 \|x\|\ :sup:`4` x), followed by a Rapp limiter. Here x is the input wave and y the output wave in square-root watts, a1, a3 and a5 are complex and chosen by the trim code or by aux_en, and s(t) is the gain of the bias state during wake-up. a1, a3 and a5 of codes 0, 4 and 7 and of aux off are fitted from two-tone windows at -35 and -20 dBm, either side of the -25 dBm comparison drive, and the other codes are interpolated linearly against their running vb_aux. Above the peak envelope power of the -20 dBm window the power term is held, and the limiter, fitted to a single tone stepped from -20 to +6 dBm, acts only above that point, so the output rises with drive everywhere. The wake-up time constants and the two kicks of vb_aux come from a transient of the bias blocks alone. The model bench compares the model's OIP3 at -25 dBm a tone at codes 4 and 0 with separate transistor windows, and its P1dB with the stepped single tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - OIP3 error, code 4 (dB)
     - OIP3 error, code 0 (dB)
     - P1dB error (dB)
   * - tt
     - 0.009
     - 0.014
     - 0.068
   * - ss_cold
     - 0.008
     - 0.036
     - 0.083
   * - ff_hot
     - 0.093
     - 0.098
     - 0.021

The tt row comes from the model bench in the CI run of commit c98e227. The ss_cold and ff_hot rows come from ``make model-corners`` on the working tree that became commit 94abdc8, before the vcas regulator and the replica amplifier. CI runs the model bench at tt only, where the rows model_agreement, model_agreement_end, model_p1db and model_monotonic apply, and its figures are in the table above. The model costs ten two-tone windows, ten operating-point transients, one stepped single tone and one bias transient a corner.

The plot below sweeps the model over 30 dB of drive at code 4 and tt, with the transistors' windows and the stepped single tone as points (``make model-corners`` on commit 94abdc8, before the vcas regulator and the replica amplifier).

.. image:: plots/power.png

The full sweep at every code and corner is too long for CI, so it uses the model. The plot below gives the model's IMD3 improvement at -20 dBm a tone against the trim code at each corner, with the fitted transistor windows at codes 0, 4 and 7 as points. It comes from the same ``make model-corners`` run. ``make trim-track`` on commit 0912a1c, also before the vcas regulator and the replica amplifier, found the best transistor code at 4 at tt, 5 at ss_cold and 3 at ff_hot (the Design notes, section Trim tracking). On the present circuit the search at tt picks 3.

.. image:: plots/trim.png

Layout
------

The matched core is drawn by layout/core.py with main, auxiliary and replica devices interdigitated in common centroid. The kit DRC is clean and LVS matches.

.. image:: plots/core_layout.png

S-parameters
------------

The differential S-parameters of each corner are in doc/sparam/qualinea_tt.s2p, qualinea_ss_cold.s2p and qualinea_ff_hot.s2p (100 ohm ports, extracted core). They were written by ``make touchstone`` from the sparam bench on the circuit of commit 3d5704a, before the vcas regulator and the replica amplifier. The sparam bench of the CI run of commit c98e227 gives S11, S21 and S22 within 0.3 dB of these files from 0.1 to 10 GHz at each corner, and the small S12 within 0.7 dB.

.. image:: plots/stability.png
