source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk -period 5.0 [get_ports clk]
# The reference loop reaches 5.5 GHz at ff_cold, and 1.4 ns is 5.7 GHz / 8.
create_clock -name div_clk -period 1.4 [get_ports div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {start gate_short code[*] rd_sel[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# CROSSINGS
# arm enters a two-flop synchroniser on div_clk, and short_gate is held for the
# whole calibration. Their paths keep a bound of one div_clk period from the
# launching clock pin, and lose the hold check between unrelated clocks.
set_max_delay 1.4 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div_clk]

# window and acknowledge enter two-flop synchronisers on clk. They are bounded
# by one div_clk period, and their hold check is dropped likewise.
set_max_delay 1.4 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]

# Reset release reaches the div_clk registers at any phase of div_clk. It must
# arrive within one div_clk period after the input budget, so that every
# register leaves reset on the same edge. Its removal check is dropped by the
# clk to div_clk hold exception above.
set_max_delay 3.4 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div_clk]
