* qualinea S-parameters and stability, differential and common mode

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
* balun weights: +1/2 and -1/2 for the differential mode, 1 and 1 for the common mode
.param weight_n=-0.5
.param weight_p=0.5
.param port_ohm=100

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}

* ideal baluns: each pin follows the port voltage by its weight, and the port carries the weighted currents
vport1 port1 0 dc 0 ac 1 portnum 1 z0={port_ohm}
ein_p drive_in_p 0 port1 0 {weight_p}
vsense_in_p drive_in_p rfin_p 0
ein_n drive_in_n 0 port1 0 {weight_n}
vsense_in_n drive_in_n rfin_n 0
fin_p port1 0 vsense_in_p {weight_p}
fin_n port1 0 vsense_in_n {weight_n}

vport2 port2 0 dc 0 ac 1 portnum 2 z0={port_ohm}
eout_p drive_out_p 0 port2 0 {weight_p}
vsense_out_p drive_out_p rfout_p 0
eout_n drive_out_n 0 port2 0 {weight_n}
vsense_out_n drive_out_n rfout_n 0
fout_p port2 0 vsense_out_p {weight_p}
fout_n port2 0 vsense_out_n {weight_n}

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea

.option reltol=1e-5

.control
set num_threads=1
sp dec 40 100meg 10g
let Rbase = 100
wrs2p diff.s2p

* common mode: both pins driven together from 25 ohm
alterparam weight_n = 1
alterparam weight_p = 1
alterparam port_ohm = 25
reset
sp dec 40 100meg 10g
let Rbase = 25
wrs2p cm.s2p
.endc

.end
