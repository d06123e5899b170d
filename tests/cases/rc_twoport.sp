RC two-port written with wrs2p as a stability.py reader case
* Run from this folder: ngspice -b rc_twoport.sp

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
rseries in out 50
cshunt out 0 1p
rshunt out 0 200

.control
sp lin 100 0.1g 10g
* wrs2p takes the reference resistance of the option line from a vector named Rbase
let Rbase = 50
wrs2p rc_twoport.s2p
.endc

.end
