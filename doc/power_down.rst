Power-down levels
=================

When en falls, the sequencer clears bias_on, charge, cas_on and ready at once, without the clock. Every bias node that can turn a device on is then held at a rail, so that no current source is left half on. The shutdown bench measures the supply current about 1 us after en falls (0.72 uA at ff_hot in the CI run of commit c98e227).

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
   * - vcas regulator: drain replica (sense_mid), OTA nodes and pass gate
     - sense_mid, vreg_a and vreg_b at vss, vreg_g at vdd
     - ``xsense_off``, ``xva_off``, ``xvb_off`` and ``xvg_off``
   * - vcas target divider and its supply resistor
     - vdd, because its foot is open and no current flows
     - ``xvref_en``, NMOS switch on bias_on at the foot
   * - rep (replica gate), rep_fb and the ladder
     - vss, so every tap sits at vss too
     - ``xrep_off`` and ``xfb_off`` in the auxiliary bias
   * - replica amplifier: input resistor node (amp_shift) and mirror gate (amp_load)
     - amp_shift at vss, which takes the tail with it through the resistor, and amp_load at vdd
     - ``xshift_off`` and ``xload_off``
   * - comparator tail (ibias)
     - vss
     - ``xclamp_bias`` in the ready comparator
   * - comparator OTA output
     - vss, load mirror opened by a PMOS header, so settled is low and neither inverter conducts
     - ``xclamp_stage`` and ``xheader``
