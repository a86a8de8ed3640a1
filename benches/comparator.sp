Borlag comparator delay against input amplitude and frequency

.param amp_mv = 21
.param freq_ghz = 1.35

Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* CONTROLS, ARM A SENSED AND DRIVEN
Ven en_s 0 {vdd}
Ren en_s en 1k
Rin_sel in_sel 0 1k
Rout_sel out_sel 0 1k

* SENSE, A SINE THROUGH 50 OHM INTO THE TERMINATION
Vsig source 0 dc 40m sin(40m {2e-3 * amp_mv} {1e9 * freq_ghz})
Rsource source sense_a 50
Rterm_a sense_a 0 50
Rterm_b sense_b 0 50

* DRIVE LOADS AND DIVIDER
Rdrive_a drive_a 0 50
Rdrive_b drive_b 0 50
X1 sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd 0 comparator
X2 clk_out en div_clk vdd_div 0 tspc_div8

.control
set num_threads=1
save sense_a clk_out vdd i(Vdd)

* Each case settles for 1.5 ns. Every crossing of the 20 mV input mean after that is paired
* with the next clk_out edge, which falls on a rising input and rises on a falling one.
* Loop frequencies at tt in units of 10 MHz: bit-3 state, then the reference.
foreach freq 105 135
  foreach amp 15 21 30
    let ghz = $freq / 100
    alterparam freq_ghz = $&ghz
    alterparam amp_mv = $amp
    reset
    tran 0.5p 6n
    let half = v(vdd)[0] / 2
    let total = 0
    foreach edge 1 2 3
      let t_in = -1
      let t_out = -1
      meas tran t_in when v(sense_a)=20m rise=$edge td=1.5n
      meas tran t_out when v(clk_out)=$&half fall=1 td=$&t_in
      let total = total + t_out - t_in
      if t_in < 0 or t_out < 0
        echo "error: no clk_out fall for rising input $edge at {$amp} mV, $&ghz GHz"
        quit 1
      end
      let t_in = -1
      let t_out = -1
      meas tran t_in when v(sense_a)=20m fall=$edge td=1.5n
      meas tran t_out when v(clk_out)=$&half rise=1 td=$&t_in
      let total = total + t_out - t_in
      if t_in < 0 or t_out < 0
        echo "error: no clk_out rise for falling input $edge at {$amp} mV, $&ghz GHz"
        quit 1
      end
    end
    let delay = total / 6 * 1e12
    echo "delay_{$amp}mv_{$freq}_ps = $&delay"
    set delay_{$amp}_{$freq} = "$&delay"
    if $freq = 135 and $amp = 21
      let idd = -1
      meas tran idd avg i(Vdd) from=1.5n to=5.5n
      let idd_ma = -idd * 1e3
      print idd_ma
    end
  end
end

* FIGURES
let d15 = $delay_15_135
let d21 = $delay_21_135
let d30 = $delay_30_135
let d21_2 = $delay_21_105
let delay_change_amp_ps = max(abs(d15 - d21), abs(d21 - d30))
let delay_change_freq_ps = abs(d21_2 - d21)
print delay_change_amp_ps delay_change_freq_ps
.endc

.end
