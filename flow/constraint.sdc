# Clock
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# Host drive
# The host drives every input through 50 ohm with 1 ns edges, and its
# clock and data leave together, so a full edge is allowed as skew.
set inputs [all_inputs -no_clocks]
set_drive 0.05 [all_inputs]
set_input_transition 1.0 [all_inputs]
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Analog top load
# Each output drives one bridge into an sg13g2_buf_4, so the buffer's input
# and the bridge's delay and edge are allowed for.
set_load 0.004 [all_outputs]
set_output_delay -clock clk -max 0.2 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
