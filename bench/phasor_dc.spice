* qualinea DC third difference of a core slice at the running point of each code

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=trim_held
.param aux_level=1

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}

* differential AC drive from 50 ohm a side, for the gate coupling ratio
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* slice: a second core with every pin held at the running voltage of its net in the
* driver above, which the copies read without loading it. Holding the pins at fixed
* values instead leaves an operating point that often fails to converge.
* Both main gates copy the mean of the driver's main gates and both aux gates the
* mean of its aux gates, so the nanovolts to which the driver converges move both
* sides together and do not reach the differential current. The gates are copied
* rather than vb_main and vb_aux, because the node shunts below draw about 0.4 nA
* through the 2.6 kohm aux feeds, 1 uV.
vsweep sweep 0 dc 0
eslice_drain_p slice_drain_p 0 xdut.drain_p 0 1
eslice_drain_n slice_drain_n 0 xdut.drain_n 0 1
eslice_cas slice_cas 0 xdut.cas 0 1
eslice_cas_rep slice_cas_rep 0 xdut.vcas 0 1
eslice_rep slice_rep 0 xdut.rep 0 1
eslice_rep_fb slice_rep_fb 0 xdut.rep_fb 0 1
eslice_auxmid_p slice_auxmid_p 0 xdut.auxmid_p 0 1
eslice_auxmid_n slice_auxmid_n 0 xdut.auxmid_n 0 1
bslice_gate base_gate 0 v=(v(xdut.gate_p)+v(xdut.gate_n))/2
bslice_aux base_aux 0 v=(v(xdut.aux_p)+v(xdut.aux_n))/2

* vsweep is half the differential step of the main gates
estep_gate_p slice_gate_p base_gate sweep 0 1
estep_gate_n slice_gate_n base_gate sweep 0 -1
estep_aux_p slice_aux_p base_aux sweep 0 0
estep_aux_n slice_aux_n base_aux sweep 0 0

* drain currents, p and n
* The aux drains are held too, so the aux cascode carries a fixed current and the
* aux pair's share of the sweep flows in through vauxmid.
vdrain_p slice_drain_p slice_sense_p 0
vdrain_n slice_drain_n slice_sense_n 0
vauxmid_p slice_auxmid_p slice_auxsense_p 0
vauxmid_n slice_auxmid_n slice_auxsense_n 0
xslice slice_sense_p slice_sense_n slice_gate_p slice_gate_n slice_aux_p slice_aux_n slice_auxsense_p slice_auxsense_n
+ slice_cas slice_cas_rep slice_rep slice_rep_fb 0 qualinea_core

* The third difference is a tenth of a uA on 8 mA. It agrees within 1e-5 uA from reltol 1e-6
* to 1e-8, while 1e-9 fails to converge. 1 Gohm from each node to ground converges the
* operating point at ss 1.32 V -40 C with the replica amplifier, where 10 Gohm and
* none fail every stepping method. A linear shunt adds nothing to a third difference.
.option reltol=1e-8 vntol=1e-11 abstol=1e-15 rshunt=1e9

.control
set num_threads=1

* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 10u 0

* aux off first (code -1 here), at the held code, then every code with aux on
foreach code -1 0 1 2 3 4 5 6 7
  if $code < 0
    alterparam aux_level = 0
    set label = off
  else
    alterparam aux_level = 1
    alterparam trim = $code
    set label = code{$code}
  end
  reset

  * Each check below reads a vector set to a failing value in an emptied
  * plot list, so an analysis that fails cannot leave an old result behind.
  destroy all

  * gate coupling at 2.4 GHz, auxiliary gate against main gate
  let points = 0
  ac lin 1 2.4g 2.4g
  let points = length(frequency)
  if points ne 1
    echo error: ac at $label did not run
    quit 1
  end
  let coupling = (v(xdut.aux_p) - v(xdut.aux_n))/(v(xdut.gate_p) - v(xdut.gate_n))
  let scale = mag(coupling)
  let scale_deg = 180/pi*ph(coupling)
  set scale = "$&scale"
  echo gate_ratio_{$label} = $scale
  echo gate_ratio_deg_{$label} = $&scale_deg

  * gates moved differentially in 10 mV steps, the aux gates by the coupling ratio
  alter estep_aux_p gain = $scale
  alter estep_aux_n gain = -$scale
  destroy all
  let points = 0
  dc vsweep -10m 10m 5m
  let points = length(v(sweep))
  if points ne 5
    echo error: slice sweep at $label did not run
    quit 1
  end
  let held_error = abs(v(slice_gate_p)[2] - v(xdut.gate_p)[2]) + abs(v(slice_aux_p)[2] - v(xdut.aux_p)[2])
  if held_error > 1e-6
    echo error: slice at $label is not at the running point
    quit 1
  end
  let current = 1e6*(i(vdrain_p) + i(vauxmid_p) - i(vdrain_n) - i(vauxmid_n))
  let third = current[4] - 2*current[3] + 2*current[1] - current[0]
  echo dc_third_ua_{$label} = $&third
end
.endc

.end
