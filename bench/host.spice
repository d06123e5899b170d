* qualinea host: supply, reference current, ideal baluns and held trim code

* trim code chosen at tt and 27 C for the nominal die, held at every other corner
.param trim_held=4

* supply through the package, 1 nH and 0.5 ohm
.subckt host_supply vdd_chip vss_chip
vsupply vdd_ideal vss_chip {vdd}
lsupply vdd_ideal vdd_pkg 1n
rsupply vdd_pkg vdd_chip 0.5
.ends host_supply

* 50 uA reference, switched with en by the host; vdd/2 threshold, edges set by en
.subckt host_reference iref en vss_chip
giref vss_chip iref cur='50u*min(max((v(en,vss_chip)-0.4*vdd)/(0.2*vdd),0),1)'
.ends host_reference

* ideal centre-tapped baluns: 100 ohm differential, so 50 ohm a side
.subckt host_load out_p out_n vss_chip
rload_p out_p vss_chip 50
rload_n out_n vss_chip 50
.ends host_load

* static logic pins of the host
.subckt host_trim trim0 trim1 trim2 vss_chip params: code=3
vtrim0 trim0 vss_chip {vdd*(code-2*floor(code/2))}
vtrim1 trim1 vss_chip {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 vss_chip {vdd*floor(code/4)}
.ends host_trim

* control pins held at their running levels, for the linear benches
.subckt host_running iref aux_en trim0 trim1 trim2 bias_on charge cas_on vss_chip params: code=3 aux=1
ven en vss_chip {vdd}
xreference iref en vss_chip host_reference
xtrim trim0 trim1 trim2 vss_chip host_trim code={code}
vaux_en aux_en vss_chip {vdd*aux}
vbias_on bias_on vss_chip {vdd}
vcharge charge vss_chip 0
vcas_on cas_on vss_chip {vdd}
.ends host_running
