* qualinea IM3 phasors of the main path and the auxiliary contribution, and the drain-to-output transfers

.include ../netlist/qualinea.spice
.include host.spice

.param trim_search=0
.param trim=trim_held
.param aux_level=1
.param pin=-25
.param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}
.param inject_main=0
.param inject_aux=0

xsupply vdd 0 host_supply
xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}

* two tones from 50 ohm a side through the balun, as in the twotone bench
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load

* drain injection, 1 A differential drawn from the node like a drain current
* The sources carry no DC, so they load nothing and leave the transients alone.
imain_p xdut.xcore.mid_p 0 dc 0 ac {0.5*inject_main}
imain_n xdut.xcore.mid_n 0 dc 0 ac {-0.5*inject_main}
iaux_p xdut.auxmid_p 0 dc 0 ac {0.5*inject_aux}
iaux_n xdut.auxmid_n 0 dc 0 ac {-0.5*inject_aux}

* Trapezoidal at a fixed 2.5 ps step, as twotone, whose IM3 it must match. The
* shunts converge the -40 C operating points with the decode stacks and the
* replica amplifier, as in the lobe testbench (about 0.1 nA a node).
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap rshunt=1e10

.control
set num_threads=1
save rfout_p rfout_n

* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 10u 0

* aux off first, at the held code, since vb_aux sits at vss whatever the code
alterparam aux_level = 0
reset
tran 2.5p 50n 30n 2.5p
let vo = v(rfout_p) - v(rfout_n)
linearize vo
wrdata phasor_off.txt vo
destroy all

foreach code 0 4 7
  alterparam trim = $code
  alterparam aux_level = 1

  * transfer from each drain pair to the load, as a current ratio into 100 ohm
  foreach main_on 1 0
    let aux_on = 1 - $main_on
    alterparam inject_main = $main_on
    alterparam inject_aux = $&aux_on
    set path = aux
    if $main_on > 0
      set path = main
    end
    reset
    let points = 0
    ac lin 3 2.25g 2.55g
    let points = length(frequency)
    if points ne 3
      echo error: ac at code $code did not run
      quit 1
    end
    let transfer = (v(rfout_p) - v(rfout_n))/100
    let magnitude = mag(transfer)
    let degrees = 180/pi*ph(transfer)
    set index = 0
    foreach label 2250mhz 2400mhz 2550mhz
      let value = magnitude[$index]
      echo transfer_{$path}_mag_{$label}_code{$code} = $&value
      let value = degrees[$index]
      echo transfer_{$path}_deg_{$label}_code{$code} = $&value
      let next = $index + 1
      set index = "$&next"
    end
    destroy all
  end

  * aux-on window at this code
  alterparam inject_aux = 0
  reset
  tran 2.5p 50n 30n 2.5p
  let vo = v(rfout_p) - v(rfout_n)
  linearize vo
  wrdata phasor_on_code{$code}.txt vo
  destroy all
end
.endc

.end
