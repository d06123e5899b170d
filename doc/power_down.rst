Power-down levels
=================

When en falls, the sequencer clears bias_on, charge, cas_on and ready at once, without the clock. Every bias node that can turn a device on is then held at a rail, so that no current source is left half on. Only the ladder floats, between a feed and a sink that are both off. The shutdown bench measures the supply current once this state has settled (0.43 uA at ff_hot in the CI run of commit dcc76aa).

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Held by
   * - iref pin
     - on the reference diode, near vss once the host turns iref off
     - ``xref`` in the main bias, which stays connected in every state
   * - pbias (every PMOS current-source gate)
     - vdd
     - ``xpbias_off``, PMOS switch on bias_on
   * - nbias (ladder sink gate)
     - vss
     - ``xnbias_off``
   * - vb_raw and vb_main
     - vss
     - ``xraw_off`` and ``xmain_off``
   * - vcas
     - vss
     - ``xvcas_off``
   * - cas (cascode gates)
     - vss, through a long-channel pull-down of tens of ns, so the coils cannot kick the drains past 1.5 V
     - ``xcas_pull``
   * - aux_sel and vb_aux
     - vss
     - ``xsel_off`` and ``xaux_off`` in the auxiliary bias
   * - rep (replica gate) and the ladder
     - floating between their off feed and sink, 0.29 V at ss_cold and 0.23 V at ff_hot, which draws no current because both ends are off
     - their feeds turn off with pbias and nbias
   * - comparator tail (ibias)
     - vss
     - ``xclamp_bias`` in the ready comparator
   * - comparator OTA output
     - vss, load mirror opened by a PMOS header, so settled is low and neither inverter conducts
     - ``xclamp_stage`` and ``xheader``
