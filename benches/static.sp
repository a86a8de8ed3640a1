Borlag supply current outside calibration
.include $ROOT/spice/ttd_line.spice
.include $ROOT/spice/borlag.spice

* SUPPLIES
* vdd feeds the macro alone. The output cells of the logic take vlogic.
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* RF PORTS
Rin rf_in 0 50
Rout rf_out 0 50

* MACRO
Xdut rf_in rf_out in_sel out_sel cal x1 x2 x3 div_clk vdd 0 borlag
Cdiv div_clk 0 5f  ; sequencer input and wire estimate

* CONTROLS
* Code 0110 after reset, with cal low: in_sel and out_sel high, x1 and x3 high.
Vin_sel in_sel_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vout_sel out_sel_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vcal cal_s 0 0
Vx1 x1_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vx2 x2_s 0 0
Vx3 x3_s 0 pwl(0 0 0.5n 0 0.55n {vdd})

* OUTPUT CELLS
Xi1 in_sel_n in_sel_s vlogic 0 sg13g2_inv_1
Xi2 in_sel in_sel_n vlogic 0 sg13g2_inv_2
Xo1 out_sel_n out_sel_s vlogic 0 sg13g2_inv_1
Xo2 out_sel out_sel_n vlogic 0 sg13g2_inv_2
Xc1 cal_n cal_s vlogic 0 sg13g2_inv_1
Xc2 cal cal_n vlogic 0 sg13g2_inv_2
Xx11 x1_n x1_s vlogic 0 sg13g2_inv_1
Xx12 x1 x1_n vlogic 0 sg13g2_inv_2
Xx21 x2_n x2_s vlogic 0 sg13g2_inv_1
Xx22 x2 x2_n vlogic 0 sg13g2_inv_2
Xx31 x3_n x3_s vlogic 0 sg13g2_inv_1
Xx32 x3 x3_n vlogic 0 sg13g2_inv_2

.save i(Vdd)

.control
set num_threads=1

* SETTLED WINDOWS
* The 5 kohm gate resistors and the comparator's 32 ns coupling networks take
* over 100 ns to settle from the operating point, so the current is read late,
* in two windows that must agree. The default step limit of 4 ns is enough once
* the control edges at 0.5 ns have passed.
tran 10p 200n
meas tran idd_early avg i(Vdd) from=150n to=160n
meas tran idd_late avg i(Vdd) from=190n to=200n
let idd_static_early_ua = -idd_early * 1e6
let idd_static_ua = -idd_late * 1e6
print idd_static_early_ua idd_static_ua
.endc
.end
