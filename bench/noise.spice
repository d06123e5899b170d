* qualinea noise figure at 2.4 GHz from .noise

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={1}

* differential source: one EMF across both 50 ohm halves
vsource source_p source_n dc 0 ac 1
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
rreturn source_n 0 1g

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

.option reltol=1e-5

.control
set num_threads=1
noise v(rfout_p, rfout_n) vsource lin 1 2.4g 2.4g
setplot noise1
* input-referred density against the thermal noise of the 100 ohm source loop
let boltzmann = 1.380649e-23
let source_noise = 4*boltzmann*(273.15 + 27)*100
let nf_db = 10*log10(inoise_spectrum^2/source_noise)
echo nf_db = $&nf_db
.endc

.end
