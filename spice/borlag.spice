.subckt borlag rf_in rf_out in_sel out_sel cal x1 x2 x3 div_clk vdd vss

* LINE
Xline rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd vss ttd_line

* CALIBRATION LOOP
* The comparator senses the far-end termination of the active output arm and
* steers its drive into the termination of the active input arm.
Xcomp ta_out tb_out ta_in tb_in loop_clk in_sel out_sel cal vdd vss comparator
Xdiv loop_clk cal div_clk vdd vss tspc_div8

* WIRE ESTIMATES
Cwta_in ta_in vss 15f
Cwtb_in tb_in vss 15f
Cwta_out ta_out vss 15f
Cwtb_out tb_out vss 15f
Cwclk loop_clk vss 5f
.ends borlag
