Borlag comparator delay with the loop's own sense waveforms, and its change with state, amplitude and frequency

.param swing_mv = 40
.param period_ps = 1000
.param rise_ps = 50
.param fall_ps = 50

* CORNER PROBE
* The control section reads vdd from this resistor and the temperature from $temp.
Rcorner corner_probe 0 {1000 * vdd}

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
* The far end of the line is a 50 ohm source into the output SPDT's calibration termination,
* which passes 0.417 of the source's swing to the sense node. The source rests at its mean
* before the first edge, so the coupled threshold starts settled. Edges are linear, and
* their full length is the loop's 20 to 80% time over 0.6.
Vmean source mid1 {1.2e-3 * swing_mv}
Vup mid1 mid2 pulse(0 {1.2e-3 * swing_mv} 1n {rise_ps / 0.6e12} {fall_ps / 0.6e12} {period_ps / 2e12 - rise_ps / 0.6e12} {period_ps * 1e-12})
Vdown mid2 0 pulse(0 {-1.2e-3 * swing_mv} {1n + period_ps / 2e12} {fall_ps / 0.6e12} {rise_ps / 0.6e12} {period_ps / 2e12 - fall_ps / 0.6e12} {period_ps * 1e-12})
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

* LOOP WAVEFORMS AT EACH CORNER
* Sense swing (mV), 20 to 80% rise and fall (ps) and period (ps) of the reference and bit-3
* loops, from the loop bench at each corner on commit 0e91350 (`signoff sim signoff/borlag.toml
* loop --corner CORNER`). A corner crossing takes the corner of its own supply and temperature.
let corner_vdd = @rcorner[resistance] / 1000
let corner_temp = $temp
let found = 0
if corner_temp > 20 and corner_temp < 30
  compose ref_wave values 63.4 40.9 57.6 838.2
  compose bit3_wave values 56.7 42.5 61.2 1044.4
  let found = 1
end
if corner_temp > 100 and corner_vdd < 1.2
  compose ref_wave values 41.9 56.5 82.0 1177.4
  compose bit3_wave values 39.0 61.0 92.5 1411.4
  let found = 1
end
if corner_temp < 0 and corner_vdd < 1.2
  compose ref_wave values 41.6 45.7 68.6 1099.9
  compose bit3_wave values 37.9 48.2 77.9 1325.1
  let found = 1
end
if corner_temp < 0 and corner_vdd > 1.2
  compose ref_wave values 85.6 35.4 50.3 682.0
  compose bit3_wave values 76.0 36.6 50.1 875.8
  let found = 1
end
if corner_temp > 100 and corner_vdd > 1.2
  compose ref_wave values 80.2 39.3 54.4 714.6
  compose bit3_wave values 71.7 40.5 54.8 909.7
  let found = 1
end
if found = 0
  echo "error: no loop waveforms for $temp C and vdd $&corner_vdd"
  quit 1
end

* DELAY, EACH CASE
* Each state's waveform is run at its own swing and 3 dB either side, and the bit-3
* waveform once more at the reference period. Each case settles for 3 ns, then the delay
* from the sense crossing its mean to the drive crossing the middle of its swing is
* averaged over four rising and four falling inputs.
* Cases 1 to 3 are the reference at low, its own and high swing, 4 to 6 the same for bit 3,
* and 7 the bit-3 waveform at the reference period.
set names = ( ref_low ref_mid ref_high bit3_low bit3_mid bit3_high bit3_fast )
foreach case 1 2 3 4 5 6 7
  set name = $names[$case]
  let wave = ref_wave
  if $case > 3
    let wave = bit3_wave
  end
  let period = wave[3]
  if $case = 7
    let period = ref_wave[3]
  end
  let swing = wave[0]
  if $case = 1 or $case = 4
    let swing = wave[0] / sqrt(2)
  end
  let swing_3 = wave[0] * sqrt(2)
  if $case = 3 or $case = 6
    let swing = swing_3
  end
  let rise = wave[1]
  let fall = wave[2]
  alterparam swing_mv = $&swing
  alterparam rise_ps = $&rise
  alterparam fall_ps = $&fall
  alterparam period_ps = $&period
  reset
  let t_settle = 3e-9
  let t_stop = t_settle + 5 * period * 1e-12
  tran 0.5p $&t_stop 0 1p
  let window_end = t_settle + 4 * period * 1e-12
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
    echo "error: no sense mean or drive swing in case $name"
    quit 1
  end
  if clk_high - clk_low < 0.8 * v(vdd)[0]
    echo "error: clk_out swings less than 80% of vdd in case $name"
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
      echo "error: no drive fall for rising input $edge in case $name"
      quit 1
    end
    let total = total + t_out - t_in
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(sense_a)=$&sense_mean fall=$edge td=$&t_settle
    meas tran t_out when v(drive_a)=$&drive_middle rise=1 td=$&t_in
    if t_in < 0 or t_out < t_in
      echo "error: no drive rise for falling input $edge in case $name"
      quit 1
    end
    let total = total + t_out - t_in
  end
  let delay = total / 8 * 1e12
  let sense_swing_mv = (sense_high - sense_low) * 1e3
  let drive_swing_mv = (drive_high - drive_low) * 1e3
  echo "delay_{$name}_ps = $&delay"
  echo "sense_swing_{$name}_mv = $&sense_swing_mv"
  echo "drive_swing_{$name}_mv = $&drive_swing_mv"
  set delay_{$case} = "$&delay"
  if $case = 2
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

* FIGURES
let ref_low = $delay_1
let ref_mid = $delay_2
let ref_high = $delay_3
let bit3_low = $delay_4
let bit3_mid = $delay_5
let bit3_high = $delay_6
let bit3_fast = $delay_7
let ref_change = max(abs(ref_low - ref_mid), abs(ref_mid - ref_high))
let bit3_change = max(abs(bit3_low - bit3_mid), abs(bit3_mid - bit3_high))
let delay_change_amp_ps = max(ref_change, bit3_change)
let delay_change_freq_ps = abs(bit3_fast - bit3_mid)
let delay_change_state_ps = abs(bit3_mid - ref_mid)
let delay_ps = ref_mid
print delay_ps delay_change_state_ps delay_change_amp_ps delay_change_freq_ps
.endc

.end
