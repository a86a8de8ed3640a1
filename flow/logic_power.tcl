# The figure is an estimate for the unrouted netlist: no clock tree, no wire
# load and no extracted parasitics, with assumed activities.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set supply 1.2

read_liberty $liberty
read_verilog build/logic/borlag_seq.v
link_design borlag_seq

# CALIBRATION CLOCKS
# div_clk runs at the loop's typical 3 GHz divided by 8.
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name div_clk -period 2.667 [get_ports div_clk]
set_clock_groups -asynchronous -group clk -group div_clk

# ACTIVITY
# Control inputs are static during a calibration. Every other net is given
# 0.1 transitions a cycle, about twice what the counters average, so the
# estimate errs high.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports {start gate_short code* rd_sel* rst_n}] -activity 0.0 -duty 0.5

report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
set file [open build/logic/power.txt w]
puts $file [format "idd_logic_est_ma = %.4f" [expr {$total / $supply * 1e3}]]
close $file
