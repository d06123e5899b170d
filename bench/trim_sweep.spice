* qualinea trim sweep: auxiliary bias and gm3 at each of the eight codes

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=0
.param step=10m

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={1}
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50
xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* probe copies of one auxiliary device at vb_aux and four offsets, drains at the cascode source
vprobe_drain probe_drain 0 0.4
vm2 probe_drain d_m2 0
vm1 probe_drain d_m1 0
vp1 probe_drain d_p1 0
vp2 probe_drain d_p2 0
bgate_m2 g_m2 0 v=v(xdut.vb_aux)-2*step
bgate_m1 g_m1 0 v=v(xdut.vb_aux)-step
bgate_p1 g_p1 0 v=v(xdut.vb_aux)+step
bgate_p2 g_p2 0 v=v(xdut.vb_aux)+2*step
xprobe_m2 d_m2 g_m2 0 0 sg13_lv_nmos w=256u l=0.13u ng=128
xprobe_m1 d_m1 g_m1 0 0 sg13_lv_nmos w=256u l=0.13u ng=128
xprobe_p1 d_p1 g_p1 0 0 sg13_lv_nmos w=256u l=0.13u ng=128
xprobe_p2 d_p2 g_p2 0 0 sg13_lv_nmos w=256u l=0.13u ng=128
vstep step_node 0 {step}

.option reltol=1e-5

.control
set num_threads=1
set code = 0
while $code < 8
  alterparam trim = $code
  reset
  op
  let h = v(step_node)
  let gm3 = (i(vp2) - 2*i(vp1) + 2*i(vm1) - i(vm2))/(2*h^3)
  let vb_aux_mv = v(xdut.vb_aux)*1e3
  let offset_mv = (v(xdut.rep) - v(xdut.vb_aux))*1e3
  echo code $code vb_aux_mv $&vb_aux_mv offset_mv $&offset_mv
  echo aux_gm3_code$code = $&gm3
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
