Borlag TSPC divide-by-8 alone, 6 GHz and 2 GHz clocks

.param fclk = 6e9
.param period = {1 / fclk}

* SUPPLIES
* vdd feeds the divider alone, so its current is read without the clock buffers.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* CLOCK
* The source starts at 1 ns and en rises at 3 ns, so the divider sees a running
* clock while it is still disabled.
Vck ck_s 0 pulse(0 {vdd} 1n 25p 25p {period / 2 - 25p} {period})
Rck ck_s ck_a 50
Xb1 ck_b ck_a vbuf 0 sg13g2_inv_4
XMckp clk ck_b vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2  ; the comparator's clock output stage
XMckn clk ck_b 0 0 sg13_lv_nmos w=2u l=0.13u
Cwclk clk 0 5f  ; wire estimate

Ven en_s 0 pwl(0 0 3n 0 3.05n {vdd})
Ren en_s en 1k

* DIVIDER
Xdut clk en div_clk vdd 0 tspc_div8
Cdiv div_clk 0 5f  ; wire estimate
Xseq div_seq div_clk vbuf 0 sg13g2_buf_8  ; sequencer clock root

.save v(vdd) v(clk) v(div_clk) i(Vdd)

.control
set num_threads=1
let div_ok = 1
let div_6ghz_ok = 0
let div_2ghz_ok = 0
let idd_ma = 0
let idd_off_ua = 0

* ENABLED AT 6 GHZ, THEN 2 GHZ
* Every divided edge after the first two periods must sit a whole number of
* eight-cycle spans after the first one, with none missing, and both clocks
* must swing to within 10% of the rails.
foreach frequency 6e9 2e9
  alterparam fclk = $frequency
  reset
  let period = 1 / $frequency
  let span = 8 * period
  let start = 3.05e-9 + 2 * span
  let spans = 16
  if $frequency < 3e9
    let spans = 8
  end
  let stop = start + (spans + 0.5) * span
  tran 1p $&stop 0 1.7p

  let supply = mean(v(vdd))
  let half = supply / 2
  let last = length(time) - 1
  let later = time[1,last]
  let inside = (later gt start) and (later lt stop)
  let high = v(div_clk) gt half
  let rise = (high[1,last] gt high[0,last - 1]) * inside
  let count = mean(rise) * length(rise)
  let first = vecmin(later * rise + (1 - rise))
  let final = vecmax(later * rise)
  let position = (later - first) / span
  let offset = vecmax(abs(position - floor(position + 0.5)) * span * rise)
  let expected = floor((final - first) / span + 0.5) + 1

  let divided = v(div_clk)[1,last]
  let clock = v(clk)[1,last]
  let divided_low = vecmin(divided * inside + supply * (1 - inside))
  let divided_high = vecmax(divided * inside)
  let clock_low = vecmin(clock * inside + supply * (1 - inside))
  let clock_high = vecmax(clock * inside)
  let swing = (divided_low lt 0.1 * supply) and (divided_high gt 0.9 * supply)
  let swing = swing and (clock_low lt 0.1 * supply) and (clock_high gt 0.9 * supply)
  let passed = swing and (count ge spans) and (count eq expected) and (offset lt period / 2)
  echo "divider at $frequency Hz: $&count divided edges, worst offset $&offset s"
  let const.div_ok = const.div_ok and passed

  if $frequency > 3e9
    let const.div_6ghz_ok = passed
    meas tran idd_on avg i(Vdd) from=$&start to=$&stop
    let const.idd_ma = -idd_on * 1e3
  else
    let const.div_2ghz_ok = passed
  end
end

* DISABLED, CLOCK NOT YET RUNNING
meas tran idd_idle avg i(Vdd) from=0.5n to=1n
let const.idd_off_ua = -idd_idle * 1e6

setplot const
print div_ok div_6ghz_ok div_2ghz_ok idd_ma idd_off_ua
.endc

.end
