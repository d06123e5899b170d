* qualinea operating point at the running state, saturation margins and bias nodes

.include ../netlist/qualinea.spice
.include host.spice

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50
xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

.option reltol=1e-5

.control
set num_threads=1

* ngspice falls back to a transient when gmin and source stepping fail, and
* reports its end state as the operating point. Deselect that, so a failed op
* leaves no node voltages and the check below stops the run.
optran 1 1 1 0 10u 0
op

let supply = 1e30
let supply = v(vdd)
if supply > 1e29
  echo error: operating point did not converge
  quit 1
end

* devices meant to be in saturation, name then instance under xdut
set saturated = ( core_main_p xcore.xmain_p.nsg13_lv_nmos core_main_n xcore.xmain_n.nsg13_lv_nmos
+ core_aux_p xcore.xaux_p.nsg13_lv_nmos core_aux_n xcore.xaux_n.nsg13_lv_nmos
+ core_cas_p xcore.xcas_p.nsg13_lv_nmos core_cas_n xcore.xcas_n.nsg13_lv_nmos
+ core_auxcas_p xcore.xauxcas_p.nsg13_lv_nmos core_auxcas_n xcore.xauxcas_n.nsg13_lv_nmos
+ core_rep xcore.xrep.nsg13_lv_nmos core_rep_cas xcore.xrep_cas.nsg13_lv_nmos
+ bias_ref xbias.xref.nsg13_lv_nmos bias_ref_copy xbias.xref_copy.nsg13_lv_nmos
+ bias_pdiode xbias.xpdiode.nsg13_lv_pmos bias_nfeed xbias.xnfeed.nsg13_lv_pmos
+ bias_ndiode xbias.xndiode.nsg13_lv_nmos
+ bias_mref_copy xbias.xmref_copy.nsg13_lv_nmos
+ bias_mpdiode xbias.xmpdiode.nsg13_lv_pmos bias_mfeed xbias.xmfeed.nsg13_lv_pmos
+ bias_mcas xbias.xmcas.nsg13_lv_nmos bias_mdiode xbias.xmdiode.nsg13_lv_nmos
+ bias_vtail xbias.xvtail.nsg13_lv_pmos bias_vin_sense xbias.xvin_sense.nsg13_lv_pmos
+ bias_vin_ref xbias.xvin_ref.nsg13_lv_pmos bias_vload_a xbias.xvload_a.nsg13_lv_nmos
+ bias_vload_b xbias.xvload_b.nsg13_lv_nmos bias_vturn xbias.xvturn.nsg13_lv_nmos
+ bias_vpdiode xbias.xvpdiode.nsg13_lv_pmos bias_vsink xbias.xvsink.nsg13_lv_nmos
+ bias_vpass xbias.xvpass.nsg13_lv_pmos bias_vref_diode xbias.xvref_diode.nsg13_lv_nmos
+ bias_sense_main xbias.xsense_main.nsg13_lv_nmos bias_sense_cas xbias.xsense_cas.nsg13_lv_nmos
+ bias_cmp_feed xbias.xcmp_feed.nsg13_lv_pmos
+ auxbias_rep_feed xauxbias.xrep_feed.nsg13_lv_pmos auxbias_lad_sink xauxbias.xlad_sink.nsg13_lv_nmos
+ auxbias_amp_tail xauxbias.xamp_tail.nsg13_lv_nmos auxbias_amp_in_ref xauxbias.xamp_in_ref.nsg13_lv_nmos
+ auxbias_amp_in_fb xauxbias.xamp_in_fb.nsg13_lv_nmos auxbias_amp_load xauxbias.xamp_load.nsg13_lv_pmos
+ auxbias_amp_out xauxbias.xamp_out.nsg13_lv_pmos
+ ready_bias xready.xbias.nsg13_lv_nmos ready_tail xready.xtail.nsg13_lv_nmos
+ ready_in_vin xready.xin_vin.nsg13_lv_nmos ready_in_vref xready.xin_vref.nsg13_lv_nmos
+ ready_load_diode xready.xload_diode.nsg13_lv_pmos ready_load_out xready.xload_out.nsg13_lv_pmos )

* bias nodes under xdut
set nodes = ( vb_main vb_main vb_raw vb_raw vb_aux vb_aux rep rep rep_fb rep_fb vcas vcas cas cas
+ pbias pbias nbias nbias icmp icmp drain_p drain_p
+ vref xbias.vref sense_mid xbias.sense_mid mdiode_d xbias.mdiode_d pmain xbias.pmain
+ mid_p xcore.mid_p mid_n xcore.mid_n auxmid_p auxmid_p auxmid_n auxmid_n mid_r xcore.mid_r
+ tap7 xauxbias.tap7 tap6 xauxbias.tap6 tap5 xauxbias.tap5 tap4 xauxbias.tap4
+ tap3 xauxbias.tap3 tap2 xauxbias.tap2 tap1 xauxbias.tap1 tap0 xauxbias.tap0 aux_sel aux_sel )

* drain currents, scaled to mA or uA
set currents = ( main_p_ma xcore.xmain_p.nsg13_lv_nmos 1e3 main_n_ma xcore.xmain_n.nsg13_lv_nmos 1e3
+ aux_p_ua xcore.xaux_p.nsg13_lv_nmos 1e6 aux_n_ua xcore.xaux_n.nsg13_lv_nmos 1e6
+ rep_ua xcore.xrep.nsg13_lv_nmos 1e6 )

* Every probe starts from a sentinel, because a wrong path only prints an
* error and leaves the vector as it was.
let index = 1
let count = $#saturated
while index < count
  set name = $saturated[$&index]
  let next = index + 1
  set device = $saturated[$&next]
  let margin = 1e30
  let margin = @n.xdut.{$device}[vsat]*1e3
  if margin > 1e29
    echo error: no device xdut.$device
    quit 1
  end
  echo {$name}_margin_mv = $&margin
  let index = index + 2
end

let index = 1
let count = $#nodes
while index < count
  set name = $nodes[$&index]
  let next = index + 1
  set node = $nodes[$&next]
  let level = 1e30
  let level = v(xdut.{$node})
  if level > 1e29
    echo error: no node xdut.$node
    quit 1
  end
  echo {$name}_v = $&level
  let index = index + 2
end

let index = 1
let count = $#currents
while index < count
  set name = $currents[$&index]
  let next = index + 1
  set device = $currents[$&next]
  let next = index + 2
  set scale = $currents[$&next]
  let current = 1e30
  let current = @n.xdut.{$device}[ids]*$scale
  if current > 1e29
    echo error: no device xdut.$device
    quit 1
  end
  echo {$name} = $&current
  let index = index + 3
end

let idd_ma = -i(v.xsupply.vsupply)*1e3
echo idd_ma = $&idd_ma

* tap passes
* Step the trim sources through every code and read the selected pass as
* 1/gds at Vds = 0. The plots are destroyed before each op, so that an op
* that fails leaves no v(vdd) behind from the code before.
foreach code 0 1 2 3 4 5 6 7
  let high = @v.xsupply.vsupply[dc]
  let level = high*($code - 2*floor($code/2))
  alter v.xhost.xtrim.vtrim0 dc = $&level
  let level = high*(floor($code/2) - 2*floor($code/4))
  alter v.xhost.xtrim.vtrim1 dc = $&level
  let level = high*floor($code/4)
  alter v.xhost.xtrim.vtrim2 dc = $&level
  destroy all
  op

  let supply = 1e30
  let supply = v(vdd)
  if supply > 1e29
    echo error: operating point did not converge at code $code
    quit 1
  end

  * a decode that turns on a second pass pulls aux_sel off the tap
  let offset = abs(v(xdut.aux_sel) - v(xdut.xauxbias.tap{$code}))*1e3
  if offset > 0.5
    echo error: aux_sel is $&offset mV off tap{$code}
    quit 1
  end

  let resistance = 1e30
  let resistance = 1e-3/@n.xdut.xauxbias.xpass{$code}.nsg13_lv_nmos[gds]
  if resistance > 1e29
    echo error: no device xdut.xauxbias.xpass{$code}
    quit 1
  end
  echo pass{$code}_kohm = $&resistance
end
.endc

.end
