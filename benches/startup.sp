Borlag loop start-up in the reference and bit-3 states, and the comparator offset of the same sample
.include $ROOT/spice/ttd_line.spice

.param code = 0
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}

* The loop is closed through rloop and the triangle is fed through rfeed. The offset run
* swaps them, so the sample keeps its mismatch draw.
.param rloop = 1m
.param rfeed = 1T
.param tri_mv = 0
.param tri_period = 8n

* SUPPLIES
* vdd feeds the macro alone. The output cells of the logic take vlogic.
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* RF PORTS
Rin rf_in 0 50
Rout rf_out 0 50

* MACRO
* The blocks and wire estimates of the borlag subcircuit, with the loop break added.
Xline rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd 0 ttd_line
Xcomp sense_a sense_b ta_in tb_in loop_clk in_sel out_sel cal vdd 0 comparator
Xdiv loop_clk cal div_clk vdd 0 tspc_div8
Cwta_in ta_in 0 15f
Cwtb_in tb_in 0 15f
Cwta_out ta_out 0 15f
Cwtb_out tb_out 0 15f
Cwclk loop_clk 0 5f
Cdiv div_clk 0 5f  ; sequencer input and wire estimate

* LOOP BREAK
Rloop_a ta_out sense_a {rloop}
Rloop_b tb_out sense_b {rloop}

* OFFSET STIMULUS
* A symmetric differential triangle about 0 V, the level of the line at enable, which
* starts rising at the cal edge.
Vtri_a tri_a 0 pwl(0 0 {tri_period / 4} {1e-3 * tri_mv} {3 * tri_period / 4} {-1e-3 * tri_mv} {tri_period} 0) td=1.05n r=0
Vtri_b tri_b 0 pwl(0 0 {tri_period / 4} {-1e-3 * tri_mv} {3 * tri_period / 4} {1e-3 * tri_mv} {tri_period} 0) td=1.05n r=0
Rfeed_a tri_a sense_a {rfeed}
Rfeed_b tri_b sense_b {rfeed}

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

* FIRST-PAIR GATES
set gate_a = xcomp.g1
set gate_b = xcomp.g2

save loop_clk cal $gate_a $gate_b

* TOLERANCE
* reset reads the deck's options again, so the relative tolerance is set after each reset.
* Against 1e-4 with a 4 ps step limit, 1e-3 with an 8 ps limit moved the first edges by 0.3 ps
* and the offsets by 0.004 mV in samples 1 and 2 at tt, and halved the run
* (signoff sim signoff/borlag.toml startup --corner tt --samples 2).

* START-UP
* The reference and bit-3 states have the largest and smallest sense amplitudes.
let code = 0
foreach state ref b3
  alterparam code = $&code
  reset
  option reltol=1e-3
  tran 2p 20n 0 8p
  wrdata start_{$state}.dat v(loop_clk) v(cal)
  let code = code + 8
end

* OFFSET
* The loop is open and the triangle crosses the comparator's threshold twice per period.
* The gate differential is read at the output edges rather than the sense voltage, because
* the threshold gate is kicked at enable and its coupling settles with 32 ns.
alterparam code = 0
alterparam rloop = 1T
alterparam rfeed = 50
alterparam tri_mv = 30
reset
option reltol=1e-3
tran 2p 11n 0 10p
wrdata offset.dat v(loop_clk) v($gate_a) v($gate_b) v(cal)
.endc

.end
