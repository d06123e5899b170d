* qualinea bias-ready comparator: five-transistor OTA and two inverters

.subckt qualinea_ready vdd vss vin vref ibias bias_on settled

* tail mirror
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 $ long diode for a 1:1 copy
xtail tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 $ equal to the diode, 10 uA

* input pair
* The vin device is 14/9 the width of the vref device, so the pair balances
* with vin about 20 mV below vref and settled is high at vin = vref.
xin_vin mirror vin tail vss sg13_lv_nmos w=14u l=8u ng=14 $ 14:9 width ratio sets the offset, long for Vds headroom at 1.08 V
xin_vref stage vref tail vss sg13_lv_nmos w=9u l=8u ng=9 $ same unit finger as vin side

* load mirror
* The header opens the load in power-down. With stage clamped to vss the pair
* would otherwise pass current from the diode through the tail node.
xheader load bias_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ wide switch, few mV drop
xload_diode mirror mirror load vdd sg13_lv_pmos w=64u l=2u ng=32 $ wide, low VSG for headroom at 1.08 V
xload_out stage mirror load vdd sg13_lv_pmos w=64u l=2u ng=32 $ equal to the diode

* output inverters
xfirst_p ready_b stage vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ strong side, trip tracks the diode
xfirst_n ready_b stage vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak, raises the trip point
xsecond_p settled ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the 20 fF bridge
xsecond_n settled ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the 20 fF bridge

* power-down
* After bias_on rises, settled can pulse high for up to 10 ns while the ibias
* node charges, so settled must be ignored during the charge phase.
xoff_p bias_off bias_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic inverter
xoff_n bias_off bias_on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic inverter
xclamp_bias ibias bias_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ sinks 10 uA within 5 mV
xclamp_stage stage bias_off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stage low, settled low

.ends qualinea_ready
