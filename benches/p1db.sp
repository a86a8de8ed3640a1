Borlag line input P1dB at 2.4 GHz, reference state and state 15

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

* STEPPED SOURCE
* The amplitude rises by 1 dB every 5 ns from -15 dBm available. Each step holds exactly
* 12 periods, so every step starts at a zero crossing.
Bemf emf 0 V = 0.112468 * pow(10, floor(time / 5n) / 20) * sin(2 * pi * 2.4e9 * time)
Rsource emf rf_in 50

X1 rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd 0 ttd_line wires={line_wires}
Rload rf_out 0 50
Cta_in ta_in 0 20f   ; comparator pin estimate
Ctb_in tb_in 0 20f
Cta_out ta_out 0 20f
Ctb_out tb_out 0 20f

.control
set num_threads=1
save emf rf_out
alterparam code = 0
reset
tran 5p 140n 0 5p
wrdata p1db_ref.dat v(emf) v(rf_out)
alterparam code = 15
reset
tran 5p 140n 0 5p
wrdata p1db_max.dat v(emf) v(rf_out)
.endc

.end
