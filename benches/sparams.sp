Borlag line S-parameters, all 16 codes, calibration off

.include $ROOT/spice/ttd_line.spice

* Wire estimates of schematic switch cells (spice/ttd_line.spice): off for the extracted cells
* that signoff gives this deck; borlag.schematic sets 1 where it runs the deck on schematic cells.
.param line_wires = 0

.param code = 0
.param b0 = {code - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8)}

Vdd vdd 0 {vdd}

* DECODED CONTROLS
Vin_sel in_sel_s 0 {vdd * (1 - b0)}
Vout_sel out_sel_s 0 {vdd * (1 - b3)}
Vx1 x1_s 0 {vdd * abs(b0 - b1)}
Vx2 x2_s 0 {vdd * abs(b1 - b2)}
Vx3 x3_s 0 {vdd * abs(b2 - b3)}
Rin_sel in_sel_s in_sel 1k
Rout_sel out_sel_s out_sel 1k
Rx1 x1_s x1 1k
Rx2 x2_s x2 1k
Rx3 x3_s x3 1k
Rcal cal 0 1k

* LINE DRIVEN FROM RF_IN
Vp1 e1 0 dc 0 ac 1
Rp1 e1 in1 50
X1 in1 out1 ta_in1 tb_in1 ta_out1 tb_out1 in_sel out_sel cal x1 x2 x3 vdd 0 ttd_line wires={line_wires}
Rl1 out1 0 50
Cta_in1 ta_in1 0 20f   ; comparator pin estimate
Ctb_in1 tb_in1 0 20f
Cta_out1 ta_out1 0 20f
Ctb_out1 tb_out1 0 20f

* LINE DRIVEN FROM RF_OUT
Vp2 e2 0 dc 0 ac 1
Rp2 e2 out2 50
X2 in2 out2 ta_in2 tb_in2 ta_out2 tb_out2 in_sel out_sel cal x1 x2 x3 vdd 0 ttd_line wires={line_wires}
Rl2 in2 0 50
Cta_in2 ta_in2 0 20f   ; comparator pin estimate
Ctb_in2 tb_in2 0 20f
Cta_out2 ta_out2 0 20f
Ctb_out2 tb_out2 0 20f

.control
set num_threads=1
save in1 out1 in2 out2
let code = 0
foreach name sp_s00.dat sp_s01.dat sp_s02.dat sp_s03.dat sp_s04.dat sp_s05.dat sp_s06.dat sp_s07.dat sp_s08.dat sp_s09.dat sp_s10.dat sp_s11.dat sp_s12.dat sp_s13.dat sp_s14.dat sp_s15.dat
  alterparam code = $&code
  reset
  ac lin 221 0.5e9 6e9
  let s11 = 2 * v(in1) - 1
  let s21 = 2 * v(out1)
  let s12 = 2 * v(in2)
  let s22 = 2 * v(out2) - 1
  wrdata $name s11 s21 s12 s22
  let code = code + 1
end
.endc

.end
