Borlag whole circuit, calibration with the sequencer under co-simulation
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

* BENCH CLOCK AND CONTROLS
Vclk clk_a 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
Vrst rst_a 0 pwl(0 0 4n 0 4.05n {vdd})
Vstart start_a 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
Vshort short_a 0 {vdd}
Vcode code_a 0 0

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Aclk [clk_a rst_a start_a short_a] [clk_d rst_d start_d short_d] logic_in
Acode [code_a code_a code_a code_a] [b3_d b2_d b1_d b0_d] logic_in
Adiv [div_clk] [div_d] logic_in

* SEQUENCER
* Vector order follows the wrapper, most significant bit first.
.model seq_model d_cosim simulation="$ROOT/build/cosim/borlag_seq_cosim.so" delay=120p
Aseq [rst_d clk_d start_d short_d b3_d b2_d b1_d b0_d div_d]
+ [in_sel_d out_sel_d cal_d x3_d x2_d x1_d busy_d done_d error_d strobe_d
+  s2_d s1_d s0_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] seq_model

* OUTPUT CELLS
* Each control leaves the logic through a bridge with real edges and two kit inverters.
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
Actl [in_sel_d out_sel_d cal_d x1_d x2_d x3_d] [in_sel_b out_sel_b cal_b x1_b x2_b x3_b] logic_out
Xi1 in_sel_n in_sel_b vlogic 0 sg13g2_inv_1
Xi2 in_sel in_sel_n vlogic 0 sg13g2_inv_2
Xo1 out_sel_n out_sel_b vlogic 0 sg13g2_inv_1
Xo2 out_sel out_sel_n vlogic 0 sg13g2_inv_2
Xc1 cal_n cal_b vlogic 0 sg13g2_inv_1
Xc2 cal cal_n vlogic 0 sg13g2_inv_2
Xx11 x1_n x1_b vlogic 0 sg13g2_inv_1
Xx12 x1 x1_n vlogic 0 sg13g2_inv_2
Xx21 x2_n x2_b vlogic 0 sg13g2_inv_1
Xx22 x2 x2_n vlogic 0 sg13g2_inv_2
Xx31 x3_n x3_b vlogic 0 sg13g2_inv_1
Xx32 x3 x3_n vlogic 0 sg13g2_inv_2

* OBSERVATION
Aobs [done_d strobe_d s2_d s1_d s0_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done strobe s2 s1 s0 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
Cdone done 0 1f
Cstrobe strobe 0 1f
Cs2 s2 0 1f
Cs1 s1 0 1f
Cs0 s0 0 1f
Cc11 c11 0 1f
Cc10 c10 0 1f
Cc9 c9 0 1f
Cc8 c8 0 1f
Cc7 c7 0 1f
Cc6 c6 0 1f
Cc5 c5 0 1f
Cc4 c4 0 1f
Cc3 c3 0 1f
Cc2 c2 0 1f
Cc1 c1 0 1f
Cc0 c0 0 1f

.save v(div_clk) v(cal) v(done) v(strobe) v(s2) v(s1) v(s0) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6)
+ v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdd) v(vdd)

.control
set num_threads=1

* The counts are whole 5 ns cycles of the bench clock, judged to within one count, so they need
* edges far less exact than the 1e-4 tolerance of the line benches gives. Against 1e-3, a tolerance
* of 3e-3 lengthened the divided periods by 0.15% and left the calibration current within
* 0.001% at tt, and cut the run from about 17 to 9.5 minutes (signoff sim whole --corner tt).
* A transient tolerance factor of 20 left the run unchanged.
option reltol=3e-3

* Stop once the calibration has ended, or at 1000 ns.
* The step limit is kept off the 5 ps grid of the sources and bridges, because
* an event a rounding error away from a source breakpoint ends the run with a
* timestep too small.
stop when v(done) > 0.6 when v(cal) < 0.1
tran 4p 1000n 0 6.37p

let half = v(vdd) / 2
let state = 4 * (v(s2) gt half) + 2 * (v(s1) gt half) + (v(s0) gt half)
let count = 2048 * (v(c11) gt half) + 1024 * (v(c10) gt half) + 512 * (v(c9) gt half)
+ + 256 * (v(c8) gt half) + 128 * (v(c7) gt half) + 64 * (v(c6) gt half) + 32 * (v(c5) gt half)
+ + 16 * (v(c4) gt half) + 8 * (v(c3) gt half) + 4 * (v(c2) gt half) + 2 * (v(c1) gt half)
+ + (v(c0) gt half)
let idd = -i(Vdd)
wrdata whole.dat v(div_clk) v(cal) v(strobe) state count idd
let stop_ns = time[length(time) - 1] * 1e9
print stop_ns
.endc
.end
