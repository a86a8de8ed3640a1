Borlag loop start-up from enable in the reference state, the bit-3 state after it, and the comparator offset of the same sample
.include $ROOT/spice/ttd_line.spice

* The loop is closed through rloop and the triangle is fed through rfeed. The offset run
* swaps them, so the sample keeps its mismatch draw.
.param rloop = 1m
.param rfeed = 1T
.param tri_mv = 0
.param tri_period = 8n

* STATE STEP
* The loop is enabled in the reference state, as the sequencer does, and steps to bit 3,
* the state of the smallest sense swing, once the input coupling has settled.
.param t_cal = 2n
.param t_step = 100n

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

* SEQUENCER INPUT
Xdiv_in div_n div_clk vlogic 0 sg13g2_inv_1
Cdiv div_clk 0 10f  ; wire estimate

* LOOP BREAK
Rloop_a ta_out sense_a {rloop}
Rloop_b tb_out sense_b {rloop}

* OFFSET STIMULUS
* A symmetric differential triangle about 0 V, the level of the line at enable, which
* starts rising at the cal edge.
Vtri_a tri_a 0 pwl(0 0 {tri_period / 4} {1e-3 * tri_mv} {3 * tri_period / 4} {-1e-3 * tri_mv} {tri_period} 0) td={t_cal + 50p} r=0
Vtri_b tri_b 0 pwl(0 0 {tri_period / 4} {-1e-3 * tri_mv} {3 * tri_period / 4} {1e-3 * tri_mv} {tri_period} 0) td={t_cal + 50p} r=0
Rfeed_a tri_a sense_a {rfeed}
Rfeed_b tri_b sense_b {rfeed}

* CONTROLS
* Reference state (in_sel and out_sel high, x1 to x3 low) until t_step, then bit 3
* (out_sel low, x3 high). The supply is settled at DC and cal rises at t_cal.
Vin_sel in_sel_s 0 {vdd}
Vout_sel out_sel_s 0 pwl(0 {vdd} {t_step} {vdd} {t_step + 50p} 0)
Vx1 x1_s 0 0
Vx2 x2_s 0 0
Vx3 x3_s 0 pwl(0 0 {t_step} 0 {t_step + 50p} {vdd})
Vcal cal_s 0 pwl(0 0 {t_cal} 0 {t_cal + 50p} {vdd})

* OUTPUT CELLS
Xin_sel in_sel in_sel_s vlogic 0 sg13g2_buf_1
Xout_sel out_sel out_sel_s vlogic 0 sg13g2_buf_1
Xcal cal cal_s vlogic 0 sg13g2_buf_1
Xx1 x1 x1_s vlogic 0 sg13g2_buf_1
Xx2 x2 x2_s vlogic 0 sg13g2_buf_1
Xx3 x3 x3_s vlogic 0 sg13g2_buf_1

.control
set num_threads=1

* FIRST-PAIR GATES
set gate_a = xcomp.g1
set gate_b = xcomp.g2

save loop_clk cal out_sel $gate_a $gate_b

* START-UP
* reset reads the deck's options again, so the tolerances are set after each reset. The
* relative tolerance holds the node voltages to about 1 mV, a tenth of the offsets that
* decide a start. The loose truncation limit and 50 ps step let the 130 ns run follow
* the edges without an 8 ps grid, which moves the first edges by about 20 ps and
* lengthens the period by about 5% (a 300 ns run of one ss_cold sample).
reset
option reltol=1e-3 trtol=50
tran 2p 130n 0 50p
wrdata start.dat v(loop_clk) v(cal) v(out_sel)

* OFFSET
* The loop is open and the triangle crosses the comparator's threshold twice per period.
* The gate differential is read at the output edges rather than the sense voltage, because
* the threshold gate is kicked at enable and its coupling settles with 32 ns.
alterparam rloop = 1T
alterparam rfeed = 50
alterparam tri_mv = 30
reset
option reltol=1e-3
tran 2p 13n 0 10p
wrdata offset.dat v(loop_clk) v($gate_a) v($gate_b) v(cal)
.endc

.end
