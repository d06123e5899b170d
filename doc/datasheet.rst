qualinea datasheet
==================

qualinea is a 2.4 GHz differential transmit driver macro on IHP SG13G2. It takes the upconverted signal on a 100 ohm differential input and drives a 100 ohm differential load through an on-chip L-match, from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The transconductor is a DMGTR: an auxiliary pair in weak inversion sits beside the saturated main pair, so its positive gm3 cancels the negative gm3 of the main pair. A replica of the auxiliary pair and a trimmed ladder set the auxiliary gate bias, so the cancellation follows process, supply and temperature with one trim code chosen at 27 C. A small sequencer powers the driver up and down and reports when it is ready.

Where the figures come from
---------------------------

Every figure below names its source and the run that made it.

Extraction
   The matched core (main, auxiliary, cascode and replica devices) is drawn and extracted with capacitance only. The input network, bias, ladder, comparator and match are schematics with estimated wire loads, and the coils are lumped models with a Q of 12. signoff's own tables call these figures "on the schematic", because the other blocks are not drawn.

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
     - 1 runs the driver, 0 powers it down. Power-down needs no clock.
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

When en falls, the sequencer clears bias_on, charge, cas_on and ready at once, without the clock. Every bias node is then held at a rail (the Power-down levels page lists each node and the device that holds it). The analog blocks then draw SHUTDOWN_FF_HOT at ff_hot.

Wake-up
-------

The sequencer runs from the 32 MHz clock. After en rises it takes two cycles to synchronise, then raises bias_on and charge together. While charge is high, passes short the 5 kohm filter resistors of vb_main and vb_aux, so the 10 pF and 5 pF filter capacitors charge from the mirror within a few cycles. charge falls after seven cycles, cas_on rises one cycle later, and ready rises once the bias-ready comparator has reported settled and at least ten cycles have passed since cas_on. The comparator compares the filtered vb_main with the unfiltered mirror node, and its output is ignored while charge shorts the two.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en (tt)
   * - bias_on and charge rise
     - about 60 ns
   * - charge falls
     - about 280 ns
   * - cas_on rises
     - about 310 ns
   * - ready rises
     - READY_TT
   * - RF tone applied by the bench
     - 950 ns
   * - output within 0.5 dB of its settled value
     - before 1 us (row wakeup)

.. image:: plots/wakeup.png

Performance
-----------

TABLE_INCLUDE

Model
-----

MODEL_SECTION

Layout
------

The matched core is drawn by layout/core.py with main, auxiliary and replica devices interdigitated in common centroid. The kit DRC is clean and LVS matches.

.. image:: plots/core_layout.png

S-parameters
------------

The differential S-parameters of each corner are in doc/sparam/qualinea_tt.s2p, qualinea_ss_cold.s2p and qualinea_ff_hot.s2p (100 ohm ports, extracted core). They were written by ``make touchstone`` from the sparam bench on the circuit of commit 3d5704a, which is unchanged in the commits since.

.. image:: plots/stability.png
