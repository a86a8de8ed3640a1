Borlag calibration loop in the reference and single-bit states
.include $ROOT/spice/ttd_line.spice
.include $ROOT/spice/borlag.spice

.param code = 0
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}
.param cal_level = 1

* SUPPLIES
* vdd feeds the macro alone. The output cells of the logic take vlogic.
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* RF PORTS
Vrf rf_s 0 dc 0 ac 1
Rin rf_s rf_in 50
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
Vcal cal_s 0 pwl(0 0 1n 0 1.05n {vdd * cal_level})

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
save xdut.loop_clk div_clk cal rf_out i(Vdd) xdut.ta_out xdut.tb_out xdut.ta_in xdut.tb_in

* LOOP, EACH STATE
* Codes 0, 1, 2, 4 and 8 are the reference and the four single-bit states.
let index = 0
foreach state ref b0 b1 b2 b3
  let code = 0
  if index > 0
    let code = 2 ^ (index - 1)
  end
  alterparam code = $&code
  alterparam cal_level = 1
  reset
* Against a 2 ps step, a 3 ps step moved every tt period by 0.25 ps and no bit delay by more
* than 0.03 ps, and runs in 60% of the time.
  tran 1p 70n 0 3p
  wrdata loop_{$state}.dat v(xdut.loop_clk) v(div_clk) v(cal)
  wrdata ends_{$state}.dat v(xdut.ta_out) v(xdut.tb_out) v(xdut.ta_in) v(xdut.tb_in)
  let index = index + 1
end

* GROUP DELAY, SAME STATES WITH CAL LOW
save rf_out
let index = 0
foreach state ref b0 b1 b2 b3
  let code = 0
  if index > 0
    let code = 2 ^ (index - 1)
  end
  alterparam code = $&code
  alterparam cal_level = 0
  reset
  ac lin 241 0.5e9 6.5e9
  let s21 = 2 * v(rf_out)
  wrdata gd_{$state}.dat s21
  let index = index + 1
end
.endc

.end
