* qualinea two-tone IM3 against integration method and time step

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param aux_level=1
.param tone_amplitude={sqrt(8*100*1e-3*10**(-25/10))/2}

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim_held} aux={aux_level}

* two tones from 50 ohm a side through the balun
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save rfout_p rfout_n
foreach aux 1 0
  alterparam aux_level = $aux
  foreach integration gear trap
    foreach step 5p 2.5p 1.25p
      * reset restores the deck's options, so the method is set after it
      reset
      option method=$integration
      tran $step 50n 30n $step
      let vo = v(rfout_p) - v(rfout_n)
      linearize vo
      let last = length(vo) - 2
      let window = vo[0,$&last]
      let moment = time[0,$&last]
      let im3_low = 2*sqrt(mean(window*cos(2*pi*2.25e9*moment))^2 + mean(window*sin(2*pi*2.25e9*moment))^2)
      let im3_high = 2*sqrt(mean(window*cos(2*pi*2.55e9*moment))^2 + mean(window*sin(2*pi*2.55e9*moment))^2)
      let im3_dbm = 10*log10(max(im3_low, im3_high)^2/200/1e-3)
      echo study aux $aux method $integration step $step im3_dbm $&im3_dbm
    end
  end
end
.endc

.end
