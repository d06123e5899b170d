* qualinea power-up sequencer, RTL under Icarus Verilog behind real output buffers

* The including deck must define .param vdd and include the sg13g2 stdcell netlist.
* Only one instance can be placed per ngspice run, because a second Icarus
* instance crashes ngspice.
.subckt qualinea_sequencer vdd vss clk rst_n en settled bias_on charge cas_on ready

* input thresholds
* Both thresholds sit at vdd/2 to avoid an unknown band, because a 0 to x step
* on clk would count as an extra posedge in Verilog.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(settled vss)]
+ [clk_bit rst_n_bit en_bit settled_bit] sequencer_in

* sequencer RTL
* Port order follows the module declaration, inputs first and then outputs.
* ngspice lowercases the sim_args string. signoff hands each run a copy of the
* vvp under a lowercase name in the run's own folder, so a checkout path with
* capitals is harmless, and the deck runs only through signoff. A vvp that
* cannot be opened only prints a message and leaves the outputs low, so the
* ready measurement of the wake-up deck fails and signoff voids the run.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualinea_seq.vvp"]
+ delay=10p
artl [clk_bit rst_n_bit en_bit settled_bit]
+ [bias_on_bit charge_bit cas_on_bit ready_bit] sequencer_rtl

* output levels
* The bridge output is referred to ground, which assumes vss is the ground node.
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
aoutputs [bias_on_bit charge_bit cas_on_bit ready_bit]
+ [bias_on_level charge_level cas_on_level ready_level] sequencer_out

* output buffers
xbias_on bias_on bias_on_level vdd vss sg13g2_buf_4
xcharge charge charge_level vdd vss sg13g2_buf_4
xcas_on cas_on cas_on_level vdd vss sg13g2_buf_4
xready ready ready_level vdd vss sg13g2_buf_4

.ends qualinea_sequencer
