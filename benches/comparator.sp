Borlag comparator delay against input amplitude and loop frequency

.param amp_mv = 32
.param period_ps = 775
.param edge_ps = 50

* SUPPLIES
* vdd feeds the comparator alone, so its current can be read.
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* CONTROLS, ARM A SENSED AND DRIVEN
Ven en_s 0 {vdd}
Ren en_s en 1k
Rin_sel in_sel 0 1k
Rout_sel out_sel 0 1k
Vcal cal_s 0 {vdd}
Rcal cal_s cal 1k

* SENSE
* The far end of the line is a 50 ohm source into the output SPDT's calibration termination.
* The source rests at its mean before the first edge, so the coupled threshold starts settled.
Vmean source mid1 {2.4e-3 * amp_mv}
Vup mid1 mid2 pulse(0 {2.4e-3 * amp_mv} 1n {1e-12 * edge_ps} {1e-12 * edge_ps} {1e-12 * (period_ps / 2 - edge_ps)} {1e-12 * period_ps})
Vdown mid2 0 pulse(0 {-2.4e-3 * amp_mv} {1n + 0.5e-12 * period_ps} {1e-12 * edge_ps} {1e-12 * edge_ps} {1e-12 * (period_ps / 2 - edge_ps)} {1e-12 * period_ps})
Rsource source line_out 50
Xout out_c line_out out_b sense_a sense_b out_sel cal vaux 0 spdt
Rout_b out_b 0 50
Cw_sense_a sense_a 0 15f
Cw_sense_b sense_b 0 15f

* DRIVE
* The drive goes into the input SPDT's calibration termination, whose arm sees the line.
Xin in_c line_in in_b drive_a drive_b in_sel cal vaux 0 spdt
Rline_in line_in 0 50
Rin_b in_b 0 50
Cw_drive_a drive_a 0 15f
Cw_drive_b drive_b 0 15f

* COMPARATOR AND DIVIDER
* The divider is enabled after the operating point, which fails at ss_cold with its
* dynamic nodes free. Its clock input loads clk_out either way.
X1 sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd 0 comparator
Cw_clk clk_out 0 5f
Vdiv_en div_en_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rdiv_en div_en_s div_en 1k
X2 clk_out div_en div_clk vaux 0 tspc_div8

.control
set num_threads=1
save vdd sense_a drive_a clk_out i(Vdd)

* DELAY, EACH CASE
* The bit-3 and reference loops run at periods of 982 and 775 ps at tt, and their sense
* swings are 58 and 65 mV with edges of 30 ps (20 to 80%). Each case settles for 3 ns,
* then the delay from the sense crossing its mean to the drive crossing the middle of its
* swing is averaged over four rising and four falling inputs.
foreach period 982 775
  foreach amp 23 32 45
    alterparam period_ps = $period
    alterparam amp_mv = $amp
    reset
    let t_settle = 3e-9
    let t_stop = t_settle + 5 * $period * 1e-12
    tran 0.5p $&t_stop 0 1p
    let window_end = t_settle + 4 * $period * 1e-12
    let sense_mean = -1
    let sense_low = -1
    let sense_high = -1
    let drive_low = -1
    let drive_high = -1
    let clk_low = -1
    let clk_high = -1
    meas tran sense_mean avg v(sense_a) from=$&t_settle to=$&window_end
    meas tran sense_low min v(sense_a) from=$&t_settle to=$&window_end
    meas tran sense_high max v(sense_a) from=$&t_settle to=$&window_end
    meas tran drive_low min v(drive_a) from=$&t_settle to=$&window_end
    meas tran drive_high max v(drive_a) from=$&t_settle to=$&window_end
    meas tran clk_low min v(clk_out) from=$&t_settle to=$&window_end
    meas tran clk_high max v(clk_out) from=$&t_settle to=$&window_end
    if sense_mean < 0 or drive_high <= drive_low
      echo "error: no sense mean or drive swing at $amp mV, $period ps"
      quit 1
    end
    if clk_high - clk_low < 0.8 * v(vdd)[0]
      echo "error: clk_out swings less than 80% of vdd at $amp mV, $period ps"
      quit 1
    end
    let drive_middle = (drive_low + drive_high) / 2
    let total = 0
    foreach edge 1 2 3 4
      let t_in = -1
      let t_out = -1
      meas tran t_in when v(sense_a)=$&sense_mean rise=$edge td=$&t_settle
      meas tran t_out when v(drive_a)=$&drive_middle fall=1 td=$&t_in
      if t_in < 0 or t_out < t_in
        echo "error: no drive fall for rising input $edge at $amp mV, $period ps"
        quit 1
      end
      let total = total + t_out - t_in
      let t_in = -1
      let t_out = -1
      meas tran t_in when v(sense_a)=$&sense_mean fall=$edge td=$&t_settle
      meas tran t_out when v(drive_a)=$&drive_middle rise=1 td=$&t_in
      if t_in < 0 or t_out < t_in
        echo "error: no drive rise for falling input $edge at $amp mV, $period ps"
        quit 1
      end
      let total = total + t_out - t_in
    end
    let delay = total / 8 * 1e12
    let drive_swing_mv = (drive_high - drive_low) * 1e3
    let sense_swing_mv = (sense_high - sense_low) * 1e3
    echo "delay_{$amp}mv_{$period}ps = $&delay"
    echo "sense_swing_{$amp}mv_{$period}ps_mv = $&sense_swing_mv"
    echo "drive_swing_{$amp}mv_{$period}ps_mv = $&drive_swing_mv"
    set delay_{$amp}_{$period} = "$&delay"
    if $period = 775 and $amp = 32
      let idd = 1
      meas tran idd avg i(Vdd) from=$&t_settle to=$&window_end
      if idd >= 0
        echo "error: no supply current"
        quit 1
      end
      let idd_ma = -idd * 1e3
      print idd_ma
    end
  end
end

* FIGURES
let bit3_low = $delay_23_982
let bit3_mid = $delay_32_982
let bit3_high = $delay_45_982
let ref_low = $delay_23_775
let ref_mid = $delay_32_775
let ref_high = $delay_45_775
let bit3_change = max(abs(bit3_low - bit3_mid), abs(bit3_mid - bit3_high))
let ref_change = max(abs(ref_low - ref_mid), abs(ref_mid - ref_high))
let delay_change_amp_ps = max(bit3_change, ref_change)
let delay_change_freq_ps = abs(ref_mid - bit3_mid)
let delay_ps = ref_mid
print delay_ps delay_change_amp_ps delay_change_freq_ps
.endc

.end
