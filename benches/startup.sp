Borlag loop start-up in the reference and bit-3 states
.include $ROOT/spice/ttd_line.spice
.include $ROOT/spice/borlag.spice

.param code = 0
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}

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
* The decoded state is set from the start, and cal rises at 1 ns.
Vin_sel in_sel_s 0 {vdd * (1 - b0)}
Vout_sel out_sel_s 0 {vdd * (1 - b3)}
Vx1 x1_s 0 {vdd * abs(b0 - b1)}
Vx2 x2_s 0 {vdd * abs(b1 - b2)}
Vx3 x3_s 0 {vdd * abs(b2 - b3)}
Vcal cal_s 0 pwl(0 0 1n 0 1.05n {vdd})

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

.control
set num_threads=1
save xdut.loop_clk cal

* The reference and bit-3 states have the largest and smallest sense amplitudes.
let code = 0
foreach state ref b3
  alterparam code = $&code
  reset
  tran 2p 25n 0 4p
  wrdata start_{$state}.dat v(xdut.loop_clk) v(cal)
  let code = code + 8
end
.endc

.end
