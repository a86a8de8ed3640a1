set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set results $::env(SEQ_RESULTS)
set supply 1.2

read_liberty $liberty
read_verilog $results/6_final.v
link_design borlag_seq
read_spef $results/6_final.spef
report_parasitic_annotation

# CALIBRATION CLOCKS
# div_clk runs at the typical reference loop (846.8 ps) divided by 8.
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name div_clk -period 6.77 [get_ports div_clk]
set_propagated_clock [all_clocks]

# ACTIVITY
# As for the unrouted estimate: control inputs are static during a
# calibration, and every other net makes 0.1 transitions a cycle.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports {start gate_short code* rd_sel* rst_n}] -activity 0.0 -duty 0.5

report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
set file [open $::env(SEQ_OUTPUT) w]
puts $file [format "idd_logic_routed_ma = %.4f" [expr {$total / $supply * 1e3}]]
close $file
