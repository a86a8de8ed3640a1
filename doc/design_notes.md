# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix taken. The
run that showed it is named with each one.

## Line

### Switch nodes above 250 fF
- Failed: with 3.5 ohm series devices (w = 186 um) the bare switch nodes measured 247 fF (SPDT
  common node with its selected arm) and 274 fF (DPDT through node) at tt, so no top-up MIM could
  hold them at the planned 250 fF (`signoff sim signoff/borlag.toml switch --corner tt`).
- Cause: a DPDT node carries one conducting and two off 186 um devices, and the SPDT node also
  carries the arm and common shunts.
- Fix: every switch node is designed to 300 fF. The SPDT top-up is 53 fF on its common node and
  the DPDT top-up 13 fF on each terminal. The inductors follow L = Z0^2 (Ca + Cb) / 2, so thru
  rails are 750 pH, rail transitions 531.25 pH and port inductors 453.125 pH. Relative delays do
  not change, since the thru rail grows with the transitions.

### Group delay of the inductor model
- Failed: the first inductor model, trimmed so that its phase inductance was l at 3 GHz, gave a
  state-15 delay of 185.2 ps at 3 GHz (sparams, tt).
- Cause: the inductance of the skin-effect branch falls with frequency, so the group inductance
  d(wL)/dw at 3 GHz was 0.974 l.
- Fix: the main inductor is 0.96 l, which puts the group inductance at l at 3 GHz with Q still
  12.0 at 6 GHz. The state-15 delay became 187.75 ps.

### Calibration termination spread
- Failed: the calibration termination (arm shunt Ron plus rppd) runs from 45.0 ohm at ff_cold to
  59.1 ohm at ss_hot, beyond the plan's 12% (`make review-switch`).
- Cause: the rppd corners alone move it by 10%, and the 8 ohm shunt's rise at ss_hot adds the rest.
- Fix: none yet. A larger shunt helps only at ss_hot and loads the arm node. Its effect on the
  bit delays is judged by the loop rows at every corner.

### ngspice file names in a loop
- Failed: the sparams deck built each file name as `$&code.dat` and ngspice read a variable named
  `code.dat`.
- Fix: the deck walks a list of file names with foreach.

### Schematic line without the drawn cells' wiring
- Failed: the line with the schematic DPDT and SPDT read 9.46 and 9.41 dB of input and output
  return loss at tt and 9.11 and 9.04 dB at ss_cold, worst at code 4 near 4.9 GHz
  (`signoff sim signoff/borlag.toml sparams_schematic --corner CORNER`, wire estimates set to 0).
- Cause: every inductor that meets a switch node is sized from the drawn cells' node capacitance
  (528 fF SPDT, 410 fF DPDT), and the schematic cells' conducting nodes are 239 and 268 fF at tt,
  so the schematic line is no longer a 50 ohm line. The signoff benches ran the line with the
  extracted cells alone, so the schematic line was never simulated.
- Fix: with `wires=1` the line puts half of each difference, 144 fF (SPDT) and 71 fF (DPDT), on
  every RF net of a schematic cell, outside the cells, where their LVS does not see it. The
  schematic line reads 13.07 and 13.18 dB at tt and 11.90 and 11.91 dB at ss_hot, the worst
  corner (same command).

## Drawn cells

### SPDT series rows with generator stripes
- Failed: the first drawn SPDT, four rows of 18 fingers per arm with the generator's guard rings
  and gate bars and Metal3 to Metal5 strips over each half of the stripes, read a drawn Ron 22%
  above the schematic's at tt and 28% at ff_cold, with 496 fF at the common node
  (`signoff sim signoff/spdt.toml ron --corner tt`).
- Cause: only two Via2 cuts fit on each half stripe, about 6.8 ohm per strip, and the strips
  over the stripes coupled c to the off arm by 83 fF.
- Fix: the rows are drawn without gate contacts, and each drain and source strip runs out on
  Metal1 into a bus in the gap between rows.

### SPDT Ron at ff_cold with one contact column
- Failed: with the generator's single contact column, ff_cold stayed at 10.9% or more over the
  schematic's Ron even at a 9 um row pitch (`signoff sim signoff/spdt.toml ron --corner ff_cold`).
- Cause: Magic gives each diffusion contact about 17 ohm, which alone adds about 5% at tt.
- Fix: two contact columns. They add about 99 fF of junction capacitance to the node.

### SPDT calibration termination
- Failed: the drawn termination at a first read 58.3 ohm against the schematic's 50.6 ohm at tt.
- Cause: the shunt rows with Metal3 strips added 4.9 ohm and a ground return with one TopVia2
  cut added 3.4 ohm.
- Fix: the shunt is drawn like the series rows, with wider return stacks and four TopVia2 cuts.
  It now reads 53.6 ohm. About 1.7 ohm of the rest is the rppd heads, which Magic extracts at
  1.06 ohm each where the model removes 0.225 ohm.

### Switch nodes of the drawn SPDT
- Failed: the drawn SPDT has no room for its top-up MIM. Its common node with the selected arm
  reads 528 fF in the line's capacitance-only extraction at tt, against the 300 fF design value
  (`signoff sim signoff/borlag.toml switch --corner tt`).
- Cause: the wiring adds 217 fF over the 300 fF value, about 99 fF of it junction area from the
  second contact column, 60 fF from c to the off arm and 55 fF from c to ground.
- Fix: the line's port inductors, rail transitions and thru rails at an SPDT are sized from the
  node's extracted value (cspdt in spice/ttd_line.spice), by the same L = Z0^2 (Ca + Cb) / 2.
  With schematic DPDTs, the sparams bench then gave 3.73 dB of reference loss and 13.09 and
  13.17 dB of return loss at tt, and 4.56, 11.88 and 11.89 dB at ss_hot. An emulation with every
  switch node raised to 500 fF of plain shunt capacitance, and the inductors resized, still
  gave 11.89 dB of return loss at ss_hot, so it is coupling between RF nets rather than the
  node's size that the line cannot absorb.

### DPDT with interleaved rows and side spines
- Failed: the first drawn DPDT, 24 rows of 12 fingers with the four switches interleaved over
  the height and stacked spines side by side, read 676 fF at its through node at tt against
  268 fF for the bare devices (`signoff sim signoff/dpdt.toml ron --corner tt`). In the line the
  return loss fell to 6 dB, and with the inductors resized for that node the reference loss rose
  to 6.1 dB, the amplitude error to 3.7 dB and one step went backwards (sparams, tt).
- Cause: most of the wiring was coupling between different RF nets (a to b 74.5 fF, a2 to b
  80 fF, a to b2 64 fF), which the line sees as paths between its rails.
- Fix: the four switches are one drawn block placed four times in a ring, a, Maa, a2, Mba, b,
  Mbb, b2, Mab, with each RF net a corner plate between two switches, so no RF net runs beside
  another except across its own switch. The node came to 414 fF at tt (410 fF in the line's
  capacitance-only extraction), and the line's inductors at the DPDTs are sized from it (cdpdt).

### DPDT Ron at ff_cold
- Failed: the drawn Ron of the through switch is 12.24% over the schematic's at ff_cold, against
  the 10% row, while tt, ss_hot, ss_cold and ff_hot are met (`signoff run signoff/dpdt.toml`).
  The first ring, with 18-finger rows in two pairs and 1.44 um buses, read 13.2% at tt, and the
  interleaved cell 11.87% at ff_cold.
- Cause: the wiring adds about 0.34 ohm at every corner, half of it in contacts and vias (Magic
  gives 17 ohm per diffusion contact and 9 ohm per via cut), which is 12% of the 2.79 ohm device
  at ff_cold. Around this layout, every 0.01 ohm less costs 3 to 6 fF at the node, and a lower
  contact coverage trades the other way (70%: 403 fF and +11.3% at tt).
- Fix: none that holds both. The cell keeps 90% contact coverage and one 36-finger pair per
  switch with the drain bus between the rows, and the row stays pending at ff_cold.

### One device per finger in the line
- Failed: with Magic's extraction of the SPDT, one device for each of its 246 fingers, the
  sparams bench at tt ran 73 s against 8 s on the schematic, and a startup run took 12% longer.
- Cause: every finger is a PSP instance of its own.
- Fix: the line simulates each drawn cell from Magic's capacitance-only netlist with the
  fingers of each device merged into one instance with the summed width and junction geometry
  and ng set to the finger count (`python3 -m borlag.pex`, run by `make pex`). The sparams
  bench then took 22 s. The merged netlist read 3.95 dB of reference loss and 10.06 dB of input
  return loss for the first drawn SPDT, where the unmerged one read 4.02 and 9.97 dB.

### Fingers merged into one ng instance
- Failed: on the ng-merged netlists the sparams bench read 189.12 ps for state 15, 4.10 dB of
  reference loss and 13.05 and 13.15 dB of return loss at tt, against 189.74 ps, 4.23 dB, 13.09
  and 13.20 dB on Magic's own netlists, and a smallest step of 10.14 ps against 9.38 ps
  (`signoff sim signoff/borlag.toml sparams --corner tt`, then with `-D spdt_pex= -D dpdt_pex=`).
  The merge had also dropped the `pre_layout=0` that Magic writes on every device.
- Cause: the kit's sg13_lv_nmos sets the outer fringe capacitance of each finger to
  cfrw = 2e-16 / ng (0.2 fF per um of finger width, on each side), and PSP multiplies the finger
  by ng. An ng=72 switch therefore carries the fringe of one finger in all, 0.52 fF on each side
  where the 72 fingers carry 37.2 fF. In the fingers bench at tt the gate-drain capacitance of
  an off 72-finger switch reads 89.73 fF as Magic's fingers and 53.09 fF as one ng=72 device, a
  gap of 36.64 fF at every corner, while Ron reads 3.478 ohm in both (`make review-fingers`).
  The dropped `pre_layout=0` hid part of the gap. Left at its default of 1, the model adds its
  own overlap estimate (lov 9 nm longer), which brought the ng device to 76.26 fF.
- Which form is right: the drawn switch has a gate edge over diffusion on each side of every
  finger, so its fringe grows with the whole gate width, as in Magic's one-finger devices. The
  extraction holds the wiring but not the fringe inside the device. `pre_layout=0` is the kit's
  setting for an extracted device, whose wiring overlap the extraction already holds. Magic's
  own netlist is therefore the reference form.
- Fix: the merge writes each device as m copies of one of Magic's fingers, with the finger's
  own w and l, ng left at 1, as, ad, ps and pd averaged over the fingers, and every other
  parameter kept, `pre_layout=0` included. The kit's subcircuit hands m to PSP as mult, which
  scales every term of the finger. The fingers bench reads the same Ron and capacitance for
  the m copies as for the 72 fingers to five digits. The average is exact only while no
  finger's perimeter is at or below its width, where the junction model clips it, and the
  merge refuses such a device.
- Result: the sparams bench at tt on the new merge gives exactly the figures of Magic's own
  netlists (189.74 ps, 4.23 dB, 13.09 and 13.20 dB, amplitude error 0.83 dB), and every state's
  S21 agrees within 1e-9 dB and 1e-6 ps of group delay. It runs in 10 s against 92 s for Magic's
  netlists. A pytest case compares the line's S21 on both netlists for codes 0 and 15 at tt
  within 0.02 dB and 0.1 ps. The merged device takes one mismatch draw where the fingers took
  one each, with the spread of the whole device unchanged.
- Transient runs take the m copies as they took ng. At tt the p1db bench gives 10.03 and
  9.81 dBm, and the loop bench a worst bit error of 0.66 ps and a start-up of 8.59 ns
  (`signoff sim signoff/borlag.toml p1db --corner tt`, and the same for loop).
- The switch nodes grow to 532.27 fF (SPDT) and 415.36 fF (DPDT) from 528.54 and 409.50 fF
  (`signoff sim signoff/borlag.toml switch --corner tt`). Inductors resized to 532 and 415 fF
  moved the sparams figures by at most 0.01 dB and 0.1 ps at tt and ss_hot, so the line keeps
  `cspdt` and `cdpdt` at 528 and 410 fF.

| Corner | State 15 | Reference loss | Return loss in, out | Amplitude error |
|---|---|---|---|---|
| tt | 189.74 ps | 4.23 dB | 13.09, 13.20 dB | 0.83 dB |
| ss_hot | 198.27 ps | 4.99 dB | 11.92, 11.92 dB | 0.88 dB |
| ss_cold | 197.57 ps | 4.42 dB | 12.82, 12.74 dB | 0.89 dB |
| ff_cold | 181.18 ps | 3.98 dB | 13.48, 13.69 dB | 0.77 dB |
| ff_hot | 181.55 ps | 4.47 dB | 12.66, 12.95 dB | 0.77 dB |

The table is from `signoff sim signoff/borlag.toml sparams --corner CORNER` on the m-merged
netlists. Every AC row is met at every corner.

## Comparator

### A second conversion stage for the dump and clock
- Failed: in one of ten mismatch samples at tt (sample 7 of `signoff sim signoff/borlag.toml
  startup --corner tt`) the loop started, ran for about 10 ns and then died, in both the
  reference and bit-3 states.
- Cause: the drive and the dump were steered by two mirror-loaded conversion pairs, one for each
  polarity, each with its own offset. While the 32 ns input coupling had not settled, the limiter
  swing was lopsided (about -40 to +575 mV differential at the last stage). The drive's pair still
  switched, but the dump's pair stopped, so both steering devices were off together, the 4 mA
  source starved and the oscillation decayed.
- Fix: one conversion pair feeds the drive, and an inverter after it gives the dump and clk_out.
  All ten samples then start both states, with the first full-swing edge 1.34 to 1.68 ns after
  cal rises (same command).

### Slow comparator, bit delays long at the slow corners
- Failed: row bit_delay_accuracy misses at ss_hot (12.06 ps) and ss_cold (6.31 ps), while tt
  (1.23 ps), ff_cold (0.76 ps) and ff_hot (0.46 ps) meet it (`signoff sim signoff/borlag.toml loop
  --corner CORNER`). The comparator block run gives a delay of 301 ps at tt and 436 ps at ss_hot,
  with 6.13 and 25.0 ps of change over 23 to 45 mV of sense swing and 0.42 and 5.29 ps between the
  bit-3 and reference loop periods (`signoff sim signoff/borlag.toml comparator --corner CORNER`).
- Cause: the comparator takes about 300 ps at tt, so the loops run at 1.06 to 1.35 GHz instead of
  2 to 4 GHz, and its first stages are not limiting at the sense amplitude. Its delay then follows
  the input amplitude, which falls with the line's loss in the longer states, so every bit reads
  6 to 11% long at ss.
- Fix: none yet. The comparator needs fewer and faster stages ahead of the steering pair, so that
  its delay is a small share of the period and independent of amplitude.

### Wider first pairs, bit delays still long at the slow corners
- Failed: with the first pair three times and the second pair two times wider and the start
  window of "Start-up time set by the input coupling", row bit_delay_accuracy reads 4.92 ps at
  ss_cold and 9.85 ps at ss_hot, against 0.24 ps at ff_cold and 0.59 ps at ff_hot (`signoff sim
  signoff/borlag.toml loop --corner CORNER`, 70 ns run). At ss_hot bit 3 reads 118.30 ps from the
  periods against 108.45 ps of group delay at its loop frequency of 0.74 GHz. The comparator
  block run gives 16.7 ps over 23 to 45 mV and 3.02 ps between the loop periods at ss_hot, and
  4.26 and 0.18 ps at tt (`signoff sim signoff/borlag.toml comparator --corner CORNER`).
- Cause: at the slow corners the comparator takes about 440 ps and its first stages are not
  limiting at the sense swing, so its delay follows the amplitude and the shape of the sense
  edge, which the longer states slow.
- Fix: none yet. This is the third recorded attempt on the slow corners after the soft steering
  drive and the mirrored drives, so the row stands in signoff/pending with its best figure.

### Where the comparator's delay goes
- Failed: the reference loop runs at 1.35 to 1.41 GHz at tt against a 2.0 GHz plan (loop bench at
  tt).
- Cause: a stage-by-stage copy of the comparator at tt (rise and fall averaged, outside signoff)
  put about 100 ps in the four pairs (20 to 34 ps each), 50 ps in the mirror converter, 70 ps in
  the inverter that drives four NAND inputs, 70 ps in the NAND into the 64 um steering gate and
  25 ps in the steering. The kit's fan-out-of-4 delay is 56 ps at tt, so every CMOS gate in the
  drive path is expensive. Resistor-loaded pairs give only about 2 per stage at 1.2 V (gm/Id near
  10 with about 0.2 V of headroom), and three pairs with 500 ohm loads gave a gain near 1 each.
- Fix: none yet.

### Soft steering drive
- Failed: a fifth 2 mA pair driving the steering gates through 1 pF couplings, with static NMOS
  arm selects, cut the comparator's delay to about 153 ps and ran the reference loop at 2.30 GHz,
  but the loop bench then read bit_error_ps 7.26 and startup_ns 37.2 at tt (a copy of the project,
  `signoff sim signoff/borlag.toml loop --corner tt`).
- Cause: a gate swing of about 0.23 V either side of ground steers slowly, so the drive edge took
  77 ps against 27 ps and the sense edges slowed to 76 to 96 ps and differed between states, and
  the delay followed them. The gate coupling also starts 0.3 V low at enable and recovers over
  32 ns.
- Fix: none kept. The comparator keeps its CMOS drive. A drive with hard-switched edges and no
  CMOS gate depth is a new architecture and needs its own review.

### Limiter chain with a mirrored current drive
- Failed: a comparator built of five or six resistor-loaded pairs, whose last pair steers 0.5 to
  1 mA between two PMOS diodes, with the drive-side diode mirrored four or eight times into the
  active arm through an NMOS select, ran the reference loop at 1.88 GHz at tt (531 ps against
  741 ps) and reached a settled period 5.5 ns after cal. The loop bench then read bit_error_ps
  9.05 at tt (bit 3 at 110.38 ps against 101.34 ps of group delay) and 4.02 at ff_cold, and at
  ss_hot no state oscillated (a copy of the project, `signoff sim signoff/borlag.toml loop
  --corner CORNER`).
- Cause: two. In the loop at tt the comparator's delay from the sense crossing its mean to the
  middle of the drive swing was 206.3 ps in the reference state and 216.2 ps in the bit-3 state,
  with sense swings of 44 and 45 mV, so its delay followed the shape of the sense edge, which the
  100 ps rail slows, and not its amplitude. A chain that is only limiting in its last stages
  needs more time to switch on a slower edge. At ss_hot an AC run of the comparator bench gave
  17.6 dB from the sense source to the last pair at 2 GHz against 30.0 dB at tt, and 16 dB less
  to the drive, so the loop settled at a static point with the drive half on.
- Fix: none kept. The CMOS drive stays until a chain that limits early enough is found.

### CMOS decision ahead of the mirrored drive
- Failed: four pairs, the mirror-loaded converter and two inverters switching a small NMOS pair
  rail to rail into the same eightfold PMOS mirror started at ss_hot, but the comparator bench
  gave 276 ps at tt and the reference loop ran at 735 ps, no faster than the present
  comparator (same copy and commands).
- Cause: the converter and the inverters cost about 100 ps, the time that the mirror saved
  against the NAND gates and the wide PMOS steering gates.
- Fix: none kept.

### Comparator bench stimulus
- Failed: the first comparator bench stopped with "no clk_out fall for rising input 1 at 15 mV,
  4 GHz" (`signoff sim signoff/borlag.toml comparator --corner tt`).
- Cause: it fed sines at 2 and 4 GHz, which the loop never runs at.
- Fix: the bench feeds trapezoids with the loop's edges (30 ps, 20 to 80%), swings (58 and 65 mV
  peak to peak at the sense node in the bit-3 and reference loops at tt) and periods through the
  output SPDT's calibration termination, loads the drive with the input SPDT's termination and
  measures from sense to drive.

### Operating point at ss_cold
- Failed: the comparator bench stopped at ss_cold with "Transient op failed, timestep too small".
- Cause: the divider's free dynamic nodes. A run without the divider converged.
- Fix: the divider in that bench is enabled at 0.5 ns, after the operating point.

### Watchdog margin at ss_hot
- Failed: at ss_hot the bit-3 loop period is 1.36 ns (`signoff sim signoff/borlag.toml loop
  --corner ss_hot`), so a full-gate state of 8704 loop periods lasts 11.8 us, beyond the watchdog
  of 2048 clock cycles (10.24 us). A full calibration at ss_hot would end in error.
- Cause: the slow comparator above.
- Fix: none yet. With the wider first pairs the period is 1.345 ns and the state lasts 11.7 us
  (same command, 70 ns run). It stands in signoff/pending until the comparator is faster. No row
  runs the full gate on transistors, since the whole bench uses gate_short.

### Start-up time set by the input coupling
- Failed: the loop takes 12 to 19 ns to reach a period within 2% of its final value, against a
  20 ns row, and the period keeps drifting by about 1 ps per cycle late in a 60 ns run (loop bench
  at tt, 740 to 768 ps in the reference state).
- Cause: the input coupling and the first pair's gate bias settle with a 32 ns time constant
  after enable, from gates that were held at vdd while disabled. The sense mean also steps from
  zero to half the swing once the drive starts, and the coupled gate follows it just as slowly.
- Fix: for about 11 ns after enable both coupled gates also see their bias through 6 kohm (5 ns
  with the coupling), then only through the 36 kohm of the 32 ns coupling. The loop settles
  8.8 ns after cal at tt and 11.5 ns at ss_hot, and the reference period moves by 6 ps between
  20 and 58 ns at tt, the same in both states (`signoff sim signoff/borlag.toml loop --corner
  CORNER`, 60 ns run).

### Start-up with the largest offsets at the slow corners
- Failed: with ten mismatch samples at every corner, sample 7 starts neither the reference nor the
  bit-3 loop at ss_hot and at ss_cold (`signoff sim signoff/borlag.toml startup --corner CORNER
  --samples 10`). Each loop gives four or five full-swing edges 2.1 to 3.6 ns apart and then
  stops. The same run measures the sample's comparator offset at -13.9 mV (ss_hot) and -14.4 mV
  (ss_cold). At ss_cold, samples 1 and 9 (-13.9 and -14.0 mV) still run at 25 ns, but their
  periods rise from 1.8 to 2.0 ns and from 1.9 to 2.3 ns over the last four cycles.
- Cause: while the coupling settles, the threshold sits near the bottom of the sense swing,
  since the sense mean has stepped up and the coupled gate follows it with 32 ns. A negative
  offset moves it further down, the falling sense edges stop crossing it and the loop stops.
  With the first pairs made three and two times wider alone, the offsets at ss_hot came to -6.3
  to 7.3 mV, but two samples (-5.1 and -6.3 mV) still died.
- Fix: the wider first pairs and the start window of the note above, with which the threshold
  follows the sense mean while the loop starts. All ten samples start both states at ss_hot,
  with offsets of -2.1 to 9.4 mV (same command).

### Settled comparator with an NMOS drive
The notes from here to "Start-up with mismatch at ss_hot" record one redesign, which was not
kept. It had four resistor-loaded pairs, two mirror-loaded converters into equal three-inverter
chains, NMOS steering with static NMOS arm selects, a drive held by an amplifier at 0.4 vdd over
an rppd, a 110 ns input coupling and a start window cleared while disabled. Its best loop runs
read bit_error_ps 3.55 at tt and 19.20 at ss_hot, with bit-3 comparator parts of 5.16 and
21.13 ps, and five of ten mismatch samples started neither loop at ss_hot (`signoff sim
signoff/borlag.toml loop --corner CORNER`, and the startup bench with `--samples 10`). The
four-pair chain with its CMOS drive stays as it was (notes "Six milliamp drive on the four-pair
chain" and "Slow coupling and a cleared start window on the four-pair chain").

### PMOS steering from a 6 mA tail
- Failed: the first draft of the settled comparator steered a 6 mA PMOS tail with three
  96 um PMOS devices (drive a, drive b and dump). At ss_hot the tail's drain sat at 0.88 V,
  leaving the tail 0.2 V, and the drive plateau was 0.113 V into the 25 ohm load (4.5 mA)
  against 0.163 V at tt (a block run of the comparator bench's circuit at 830 and 1040 ps,
  outside signoff).
- Cause: a PMOS steering device whose drain sits at the 0.15 V near end needs its source
  about 0.7 V up at ss_hot, which the tail cannot spare at 1.08 V.
- Fix: NMOS steering with the gate at full CMOS swing. The tail's drain then sits about
  0.3 V up at every corner, and the arm is chosen by a static NMOS below the steering device.

### Reference amplifier on the tail's gate
- Failed: with the reference amplifier driving the 6 mA tail's gate directly, the drive had
  not started 3 ns after enable at tt, and vbp was still at 0.73 V (same block run with the
  comparator enabled at 0.2 ns).
- Cause: the amplifier's 30 uA tail slews the 1.5 pF of the tail's gate at about 20 mV/ns.
- Fix: the amplifier drives only two small PMOS gates, and the tail mirrors a PMOS diode
  fed by a copy of the reference.

### Slow bias at enable
- Failed: the first loop run of the new comparator read startup_ns 31.2 at tt and 38.5 at
  ss_cold. The first full-swing edge came 6.2 ns after cal at tt, and the reference period
  drifted from 1114 to 1041 ps over the 70 ns run (`signoff sim signoff/borlag.toml loop
  --corner tt`, reference state).
- Cause: three slow nodes. The amplifier's reference divider carried a 0.15 pF filter, vbp
  and vbn slewed from the rails with 150 and 50 uA into about 1 and 0.3 pF, and vgb took
  the precharge of both 0.86 pF coupling capacitors through a 50 uA diode, which moved the
  first pair's common mode for about 20 ns.
- Fix: no filter on the reference, kick capacitors from two enable inverters on vbp and vbn,
  and a start-window branch four times larger at the same density on vgb. The loop then
  settled 7.9 ns after cal at tt, 11.9 ns at ss_cold and 13.6 ns at ss_hot (same command at
  each corner), with a 3 kohm fast coupling path at the time.

### Comparator part that follows the period at ss_hot
- Failed: with the settled bias, row bit_delay_accuracy read 10.28 ps at ss_hot and the
  comparator's part of the bits was 2.24, 4.31, 6.30 and 13.01 ps for bits 0 to 3. Bit 0
  changes the sense swing by 0.8 mV and its edges by under 1 ps, but its period by 30 ps.
  The bit-3 loop at 0.60 GHz gave only four divided periods after settling in the 70 ns run,
  so states_oscillating read 4 (`signoff sim signoff/borlag.toml loop --corner ss_hot`).
  ss_cold read 2.17 ps, tt 1.73 ps and ff_hot 1.38 ps (same command), with bit-3 comparator
  parts of 5.12, 4.10 and 3.66 ps.
- Cause: not settled. A block run at ss_hot with one sense swing and edge gave 662.39,
  662.09 and 661.43 ps at periods of 1415, 1445 and 1750 ps (outside signoff), so the
  comparator alone hardly follows the period, and the loop's part comes with the sense
  waveform that each state presents.
- Fix: none kept. 1 pF on vbn, 2 pF on vbp and a weak pull-down in the last inverter of
  each chain made it worse. The bias then settled about 18 ns after enable at the slow
  corners, and the slow turn-off of the dump split the 6 mA for about 150 ps, so the drive
  rose in two steps. ss_hot read 18.68 ps with no state dividing exactly, startup_ns read
  43.2 at ss_hot and 26.4 at tt, and ss_cold kept no steady loop (same command). The chains
  lost two inverters each, which brings the slowest loop back into the accepted range.

### Near-end swing at the fast corners
- Failed: with the tail at 27 times its diode, the near end peaked at 237 mV at ff_cold
  against 181 mV at tt and 138 mV at ss_hot, over the 200 mV budget (`signoff sim
  signoff/borlag.toml loop --corner CORNER`, reference state). The bit-2 and bit-3 loops at
  ss_hot did not divide exactly, since their periods of 1.51 and 1.64 ns left four divided
  periods after settling in the 70 ns run (same command).
- Cause: the drive follows 0.4 vdd over an rppd, so it rises with vdd at the fast corners,
  and the steering gates cross near vdd / 2, where both NMOS devices are nearly off. The
  tail charged td for 20 to 40 ps and then emptied it into the near end, a spike of 25%
  of the plateau at tt and 33% at ff_cold in the block run. At ss_hot the NOR gates at the
  head of each chain took 100 to 125 ps a stage.
- Fix: the tail at 22 times its diode, 1.5 pF on td, and chains of three inverters with a
  fan-out of about three, with xa and xb held high while disabled in place of the NOR
  gates. The block run then gave spikes of 14% at tt and 19% at ff_cold, and a delay of
  501 ps at ss_hot against 562 ps.

### Comparator part with the 4.7 mA drive
- Failed: with the tail at 22 times its diode and chains of three inverters, row
  bit_delay_accuracy read 2.48 ps at tt, 14.45 ps at ss_hot, 0.56 ps at ff_cold and 2.22 ps
  at ff_hot. The comparator's part of bit 3 was 4.20, 16.42, 3.02 and 4.88 ps, and of bit 0
  0.58, 2.90, 1.00 and 0.49 ps. The near end peaked at 148, 114, 191 and 187 mV, and the
  bit-3 loop at ss_hot again left too few divided periods after a 16 ns start
  (`signoff sim signoff/borlag.toml loop --corner CORNER`).
- Cause: the smaller drive lowered the sense swing by 16%, and at ss_hot the bit-3 sense
  rises in 59 ps against 52 ps in the reference loop. The comparator's four pairs are
  still linear at these swings, and their lag of about 170 ps at ss_hot (block run,
  outside signoff) is three times the sense edge, so the crossing follows the edge and
  the swing. The first full-swing edge came 7.2 ns after cal at ss_hot, because the
  reference amplifier and vbn took 5 to 8 ns to settle.
- Fix: none kept for the state delay. A kick on vg, a larger kick on vbn and a 7 ns start
  window settle the bias within about 3 ns at tt, and pair tails 1.5 times larger cut the
  delay at ss_hot from 501 to 447 ps in the block run, which brings the slowest loop back
  into the accepted range.

### Short start window at ss_hot
- Failed: with a 7 ns start window and a 2.6 ns fast coupling, the ss_hot loop gave two
  full-swing edges 2.3 and 3.7 ns after cal, stopped, and started again only when the
  window closed at 12.7 ns, so startup_ns read 16.5 and the bit-3 loop again left too few
  divided periods (`signoff sim signoff/borlag.toml loop --corner ss_hot`). tt, ff_cold and
  ff_hot settled 5.7, 2.4 and 4.9 ns after cal (same command).
- Cause: the kicks start the loop while the bias still moves, and a 2.6 ns coupling lets
  the threshold follow the sense mean closely enough to stall the loop when it slows.
- Fix: the window went back to 11 ns with the 6 kohm fast path, and the kicks stay. The
  stall at ss_hot remained (next note).

### Start-up with mismatch at ss_hot
- Failed: with the 11 ns start window, samples 2 to 6 of ten started neither the reference
  nor the bit-3 loop at ss_hot, and the offsets read -1.3 to -7.5 mV, all negative
  (`signoff sim signoff/borlag.toml startup --corner ss_hot --samples 10 -j 2`). The nominal
  ss_hot loop gave two full-swing edges 2.3 and 3.7 ns after cal and then rested until
  12.0 ns, so startup_ns read 16.8 and the bit-3 loop left too few divided periods
  (`signoff sim signoff/borlag.toml loop --corner ss_hot`).
- Cause: a run of sample 2 with the internal nodes saved shows the first-pair gates still
  0.17 V above vgb 12 ns after enable. They are precharged to vdd, and the 1 um PMOS
  switch of the fast path adds about 6 kohm at ss_hot, so the fast coupling takes about
  11 ns there instead of 5 ns. The comparator meanwhile settles with the drive half on,
  as the reference and the tails are still short of their currents.
- Fix: none kept. Without the kick on vg all of samples 1 to 4 failed, and 4 um switches
  with 3 kohm and the kick failed them too (same command with --samples 4). The precharge
  of the gates to vdd and the slow reference amplifier at ss_hot are the next things to
  change.

### Six milliamp drive on the four-pair chain
- Failed: the four-pair chain with its steering tail widened to 6 mA, a 80 ns input coupling
  and the window's capacitor cleared while disabled read bit_error_ps 6.61 at ss_hot (8.83 ps
  raw), with the comparator's part of bit 3 at 9.87 ps, against 0.71 ps at tt (`signoff sim
  signoff/borlag.toml loop --corner CORNER`). In the start-up bench sample 7 at ss_hot gave
  only seven full-swing edges in the bit-3 run, about 2 ns apart against a settled period of
  1.39 ns (`signoff sim signoff/borlag.toml startup --corner ss_hot --samples 10 -j 2`). A
  20 ns start window failed the same sample, with both loops slow.
- Cause: the sample's own run deck, rerun by hand with one change at a time, started both
  loops with the 4 mA tail and failed with 6 mA whatever the coupling, so the larger sense
  mean step at enable is what the window cannot follow at ss_hot. The near end also sagged
  from 156 mV at tt to 116 mV at ss_hot, since the tail is still biased by a resistor into a
  diode. The 50% larger sense swing left the comparator's part of bit 3 nearly where it was
  (10.09 ps with 4 mA and the 100 ns coupling of the next note, same command at ss_hot), so the part does not come from the swing alone.
- Fix: none kept. The tail stays at 4 mA.

### Slow coupling and a cleared start window on the four-pair chain
- Failed: the four-pair chain with 4 mA, its input coupling raised from 36 to 118 kohm into
  0.86 pF (32 to 100 ns at tt) and an NMOS that clears the start window's capacitor while en
  is low started all ten samples at ss_hot, but sample 7 at ss_cold started neither loop. Each
  gave two full-swing edges, at 3.6 and 7.7 ns, and stopped, with an offset of -11.96 mV
  (`signoff sim signoff/borlag.toml startup --corner ss_cold --samples 10 -j 2`). The loop
  bench read bit_error_ps 0.49 at tt, 6.32 at ss_hot (8.68 ps raw), 2.80 at ss_cold, 1.26 at
  ff_cold and 0.43 at ff_hot (`signoff sim signoff/borlag.toml loop --corner CORNER`), with
  the comparator's part of bit 3 at 2.56, 10.09, 6.82, 1.06 and 1.47 ps.
- Cause: the sample's own run deck, rerun by hand, failed in the same way with the 36 kohm
  coupling and the clearing NMOS, and started both loops without the NMOS. The NMOS adds a
  device ahead of the pairs, so every later device of sample 7 takes another mismatch draw,
  and the comparator drawn is one whose offset the start window does not carry at ss_cold.
  Without the NMOS the ten samples at ss_cold reach -11.91 mV and all start, so the window
  carries offsets near that size only just.
- Fix: none kept. The comparator stays as it was, so the 80 ns coupling and the window that
  reopens at every enable are not built, and the start-up of the largest offsets at the slow
  corners is what a new comparator must improve first.

### Start-up at ss with best-case passives
- Failed: at the crossing of ss devices with best-case passives, mismatch sample 2 of the
  start-up bench started neither loop, with an offset of +8.77 mV, while sample 1 (+0.19 mV)
  started both (`make review-crossings`, startup bench with two samples). The run of the same
  crossing before the fingers were merged as m copies started both samples.
- Cause: not settled. The merged line changed the switch nodes slightly, and the window that
  carries the comparator's offset at start-up has little margin at the slow corners (see "Slow
  coupling and a cleared start window on the four-pair chain").
- Fix: none yet. The sign-off corners start all ten samples, and the crossing stands in the
  review table as missed.

### Loop stopped after the state step at ss_hot
- Failed: with 20 mismatch samples, each enabled in the reference state and stepped to bit 3
  at 100 ns, samples 7 and 14 at ss_hot (+9.99 and +10.37 mV) lost the loop within 20 ns of
  the step, and their reference periods rose from 1309 to 1332 ps over the 20 ns before it
  (`signoff sim signoff/borlag.toml startup --corner ss_hot --samples 20`). Sample 7's own deck
  run to 300 ns without the step stopped at 158 ns. The other corners started and held every
  sample.
- Cause: the input coupling centres the sense waveform on its mean, not on the comparator's
  threshold. With +10 mV of offset on a 40 mV sense swing, the gate differential of sample 7
  moved from -18 to +21 mV at 20 ns to -22 to +16 mV at 150 ns, so the rising decisions came
  later until the loop stopped. A stopped loop stays stopped, because the coupling then holds
  the gates on the side of the threshold that the offset sets. The kick at enable acts on the
  first decision only and opposes offsets of the other sign.
- Fix: the comparator's complementary outputs drive its coupled gates through a filtered
  feedback path, so the mean output pulls the threshold back to the middle of the swing and a
  stopped loop restarts. With 470 kohm from pa and pb straight to the gates (7% of the bias
  path), samples 7 and 14 ran both states to 300 ns, but the comparator bench's delay change
  between loop periods went from 0.49 to 0.99 ps at tt, because the loop-rate ripple reached
  the gates. With 470 kohm split by a 0.2 pF midpoint it read 0.56 ps, since the fed-back mean
  follows the duty cycle and so the period. The kept form has 940 kohm (4%) split by 0.2 pF,
  and two NAND gates on the enable hold both paths at vdd while disabled, so the static
  current at 125 C stays 1.81 uA at tt (4.70 uA with the ungated resistors). It reads 0.48 ps
  between periods at tt (`signoff sim signoff/borlag.toml comparator --corner tt`), all 20
  samples hold both states at every corner, and samples 7 and 14 at ss_hot still run at 300 ns
  with the step at 150 ns (copies of their run decks, rhigh form). The resistors were first rhigh, and two
  of 20 calibration runs at tt and at ff_hot stopped on a singular matrix at the midpoint in
  their operating point (`signoff sim signoff/borlag.toml calibration --corner CORNER`). rppd
  of the same value cleared the failed sample's noise deck, so the path is rppd. The correction
  table was generated again with the rhigh form (`make correction`), whose reference periods
  the rppd form keeps.

## Divider

### Clock gate at the slow corners
- Failed: the divider did not toggle at 6 GHz at ss_cold. Its gated clock peaked at 0.83 V of
  1.08 V (a copy of the divider deck at ss_cold, driven through the comparator's clock stage).
- Cause: the NOR clock gate's pull-up was two PMOS in series, driving the first stage's clock
  gates from an edge that is already slow at ss.
- Fix: a single NAND gate with the enable at its foot. While disabled the gated clock sits high,
  the first stage's dynamic nodes are forced and q1 is driven low. The divider then divides by
  exactly eight up to 5 GHz at ss_hot and ss_cold, and at 6 GHz at tt and both ff corners
  (`make review-divider`).

### 6 GHz at the slow corners
- Failed: own row `divider_6ghz` misses at ss_hot and ss_cold. The divider divides at 5 GHz and
  gives no divided edge at 5.5 GHz (`make review-divider`, and copies of the divider deck at 5 and
  5.5 GHz).
- Cause: at ss the comparator-sized clock inverter and the TSPC first stage each take most of an
  83 ps half period, so the first stage settles with q1 near mid-rail. A search over about 70 size
  sets of the TSPC stage at ss_hot and ss_cold found none that works at 6 GHz.
- Fix: none yet. The loop runs well below 5 GHz at the slow corners, so the divider has margin
  in use. Passing at 6 GHz at ss needs a faster first divide-by-2 (an extended TSPC or a current-mode
  stage with a stronger local clock buffer).

### First stage as a latch pair
- Failed: a static master-slave pair with transmission-gate latches and a C2MOS master-slave
  pair, each clocked by two local inverters after the NAND gate, did not divide at 6 GHz at
  ss_hot or ss_cold. The C2MOS pair divides by exactly eight up to 3.5 GHz at both slow corners
  and at 6 GHz at tt (0.55 mA), and the transmission-gate pair fails at 3.5 GHz (copies of the
  divider deck at 3.5 to 6 GHz).
- Cause: a loaded inverter takes about 37 ps at ss_hot. The transmission-gate loop needs five
  such delays in a 167 ps period, and in the C2MOS pair the second clock phase trails the first
  by one inverter, nearly half of the 83 ps half period. A complement taken through a matched
  pass gate cut the skew to 15 to 20 ps, but loaded the NAND output until the local clocks
  swung only 0.2 to 0.9 V.
- Fix: none. The TSPC first stage stays, at 5 GHz at the slow corners, and the row is marked out
  of reach with its three attempts. A current-mode first divide-by-2 with its own bias and a CMOS
  level restore is the route left, at about 0.5 mA more in the calibration current.

## Benches

### Divider figures lost between runs
- Failed: the divider deck stopped with "vector idd_ma is not available".
- Cause: every `tran` opens a new plot, so vectors made with `let` after one run are out of reach
  at the final `print`.
- Fix: the results are kept in the `const` plot and printed from there
  (`signoff sim signoff/borlag.toml divider --corner tt`).

### Static current read before settling
- Failed: the static bench averaged 4 to 5 ns and printed 153 to 180 uA at 125 C.
- Cause: the 5 kohm gate resistors and the comparator's 32 ns coupling networks take over 100 ns
  to settle.
- Fix: the deck runs to 200 ns and prints two windows, 150 to 160 ns and 190 to 200 ns. They
  agree to 0.01% at tt (2.050 uA) and 0.03% at ff_hot (8.067 uA)
  (`signoff sim signoff/borlag.toml static --corner tt` and `--corner ff_hot`).

### Static current at ff_hot and 125 C
- Failed: 8.07 uA against the 5 uA stretch row (`signoff sim signoff/borlag.toml static --corner
  ff_hot`).
- Cause: split supplies in copies of the static deck put 6.75 uA in the disabled comparator, 1.10 uA
  in the line's drivers and 0.22 uA in the divider. In the comparator, the limiter tails are
  turned off only through their bias (3.65 uA through the load resistors), the conversion
  stage's outputs float a threshold below vdd so the inverters after them conduct, and the mirror
  loads and the drive tail leak the rest.
- Fix: none yet. Holding the conversion outputs at a rail while disabled, and a stacked switch in
  the limiter tails, should bring the total near 3 uA. With the comparator's single conversion
  stage the figure is 7.11 uA at both ff corners at 125 C and 1.79 uA at tt at 125 C (`signoff run
  signoff/borlag.toml` on a clean clone).

### Offset read at ss_cold
- Failed: the start-up bench gave comparator offsets of -12.16 to +5.24 mV at ss_cold, eight
  of ten negative, and -10.0 mV for the comparator without mismatch
  (`signoff sim signoff/borlag.toml startup --corner ss_cold --samples 0`).
- Cause: the read took the output's first edges after cal as trips. At ss_cold the first edge
  answers the enable 2.3 ns after cal, after the triangle's first peak, at a gate differential
  of -29 mV. An 80 ns copy of the offset run gives +0.49 mV from its settled trips.
- Fix: the read takes the last down trip and the up trip after it. The 20 samples at ss_cold
  give -4.12 to +8.45 mV (same command with `--samples 20`), and a test holds an output that
  wakes after the triangle's peak.

### CI time over its aim
- Failed: a clean-clone CI run of commit 7fbca76 took 34.6 minutes on eight cores and about
  242 CPU minutes, against 30 minutes and 180 CPU minutes.
- Cause: the calibration and startup benches run 20 seeds or samples at five corners, about 35 s
  of CPU each at tt, and the loop bench 590 s a corner (`signoff sim signoff/borlag.toml BENCH
  --corner tt`). Device evaluation is nearly all of each run.
- Tried and not kept: KLU (5% faster on the loop, slower on the start-up run, singular pivots in
  the calibration bench at ss_hot), a 4 ps step limit in the loop bench (7% faster, bit-delay
  error 0.58 to 0.63 ps at tt), and a 3 ps step limit in the calibration bench's comparator table
  (no faster over 20 seeds at tt, RMS error 0.79 to 1.94 ps against 0.68 to 1.77 ps).

## Sequencer

### Block counter controls at 1.4 ns
- Failed: with the binary block counter replaced by an XNOR LFSR but its enable and clear still
  computed in the same cycle, OpenSTA on the unbuffered Yosys netlist at the slow corner with a 5%
  derate gave -0.018 ns of div_clk setup slack. The path ran from the arm synchroniser through a
  NAND and a NOR driving nine LFSR selects.
- Cause: the select nets had a fanout of nine and a 0.4 ns slew, and the clear was one more gate
  level deep.
- Fix: the advance and hold controls are decoded a cycle ahead into flops of their own, and each
  LFSR bit's next state is an AND-OR of the two, since they are never high together. The same
  check gives +0.23 ns, with the registered compare as the worst endpoint, against -0.99 ns for
  the binary counter. This is an estimate from an unrouted netlist, not the flow's figure.

### Watchdog and restart on the model's periods
- Failed: the sequencer bench on the model's loop periods gave 55 failures on the sequencer with a
  2048-cycle watchdog and a level-sensitive start (`signoff sim signoff/borlag.toml seq_bench
  --corner tt` with the earlier RTL).
- Cause: a full-gate state of a loop at 1187.5 ps needs about 2080 clk cycles, so the slow but
  live case timed out in state b0. With start sampled as a level, a start held high after done
  brought cal back high after 30 ns.
- Fix: a watchdog of 4096 cycles, a start taken on its rising edge, and a rest of 20 clk cycles
  with cal low after every calibration.

### Readout at the port budgets
- Failed: with the SDC of the flow (2.0 ns input and output budgets on the 5 ns clk), OpenSTA on
  the unrouted netlist at the slow corner gave the path from rd_sel to rd_data about 3.4 ns
  against the 1 ns left between the budgets.
- Cause: rd_data was the selected bit count less the reference count, so a 16-bit subtraction sat
  behind the rd_sel multiplexer in a port-to-port path.
- Fix: each bit state stores its count less the reference as a 13-bit two's complement value when
  it ends, and rd_data is the selected value sign-extended. rd_data reads the same once a
  calibration is done, for 16 more flops. The routed sequencer then gives +0.094 ns on this path at
  the slow corner (`make flow`), and the sequencer bench still gives no failure.

### Reference count on the read port
- Failed: rd_sel widened to three bits, with rd_sel[2] putting the reference count in the place of
  bit 0 ahead of the four-way multiplexer. The routed sequencer gave -0.017 ns of setup slack at
  the slow corner (`make flow`), on the path from rd_sel[2] through a mux2 and a mux4 to rd_data.
- Cause: the port path was already the worst at +0.094 ns, and the extra multiplexer with the
  buffers for a fan-out of 13 added about 0.25 ns between the 2.0 ns input and output budgets.
- Fix: rd_sel is taken into three flops on clk, and rd_data is decoded from them, so rd_data
  follows rd_sel after the next rising edge of clk. The flow then gives +0.123 ns of setup slack
  at the slow corner (on a div_clk register path), +0.122 ns of hold slack at the fast corner and
  no routing violation (`signoff sim signoff/borlag.toml flow`), and the read path has +0.91 ns.

### A Metal3 spacing fault at the die edge
- Failed: the detailed routes of the flow kept one Metal3 spacing violation between the clk pin's
  net and VDD on the right edge through many repair passes. The last pass cleared it, but detailed
  routing took 148 s of the flow's 4 minutes in a clean-clone CI run.
- Cause: the pin placer put clk on Metal3 on the right edge, beside a VDD strap, where the router
  needs its later passes to move the wire.
- Fix: the pins are given sides (`flow/seq/io.tcl`). The line's controls and div_clk face the
  macro on the left edge and the controller's pins leave at the top on Metal2. The flow then took
  2.4 minutes on two threads with no violation after the first passes, and the slack and the
  planted fault's figure moved by a few ps (`make flow`).

## Model

### Repeated time points in the model loop
- Failed: the model loop's wrdata file was rejected with "the scale does not rise" (`python3 -m
  borlag.model predict`, tt).
- Cause: the transient cut its step at breakpoints finer than wrdata prints, so time values
  repeated.
- Fix: the model's reader drops a repeated time, keeping the first, and still rejects time that
  runs backwards.

### Crossing at the edge of the window
- Failed: the delay of the last edge in a window fell after the end of the run.
- Cause: the window was found on the sense crossings, but the delay step recomputed the sense
  mean over that window, so the last crossing moved slightly inside it.
- Fix: the mean found with the window is passed on to the delay step.

### Comparator block run at ss_hot
- Failed: the model bench stopped at ss_hot with "no crossing after 7.585 ns" (`signoff sim
  signoff/borlag.toml model --corner ss_hot`).
- Cause: the comparator takes about 450 ps there, and the run ended less than that after the last
  input edge. Its stimulus periods of 0.8 and 1.1 ns also left the ss_hot loops (1.14 to 1.37 ns)
  to extrapolation.
- Fix: the run goes on for 0.6 ns after the last edge, and the stimulus periods are 0.7 and
  1.4 ns, which bracket the loops of every corner. The model's state-15 error is then 0.04 ps at
  ss_hot.

### Comparator table below the loop's swing
- Failed: one tt mismatch sample of the calibration bench read every bit about 16% long, an RMS
  error of 19.3 ps against 1.9 to 3.4 ps for the others (`signoff sim signoff/borlag.toml
  calibration --corner tt`).
- Cause: the table's low swing was 24 mV, where an offset of a few mV already doubles the
  comparator's delay. The sample's loops ran at 44 to 47 mV, and interpolation in log swing from
  24 to 72 mV put a slope of several ps per mV between the reference and bit 3.
- Fix: the table's swings are about 36 and 96 mV, which bracket the loops of every corner (42 to
  93 mV in the model bench). The tt samples then give 1.37 to 3.12 ps.

### Timestep too small in the model loop
- Failed: two to four of twenty tt samples stopped in the model loop with a timestep too small,
  at varying nodes (calibration bench, tt).
- Cause: the delay lines that stand for the comparator's delay set a breakpoint at every bend of
  their input. Gear integration, a softer limiter and a 0.5 ps step each cleared some samples and
  not others.
- Fix: the delay lines run with rel and abs of 10, which cleared every failed sample. Bit delays at
  tt moved by less than 0.1 ps.

### Table periods the loop never runs at
- Failed: at ss_hot, with table periods fixed at 0.7 and 1.4 ns, mismatch samples read bits far
  off or negative, up to 166 ps of RMS error (`signoff sim signoff/borlag.toml calibration
  --corner ss_hot`).
- Cause: the comparator takes 430 to 500 ps there, longer than the 350 ps half period of the
  short stimulus, so it answered each input edge after the next had come and the table's period
  slope was false. A loop never runs there, since its half period is the delay plus the line's.
  With a slope of delay on period above one half, the model loop's passes also diverged.
- Fix: a probe at 1.3 ns gives the delay D0, and the table's periods are 2 (D0 + 100 ps) and
  2 (D0 + 260 ps). A table delay longer than half its period fails the run, and so does a model
  loop that has not settled on its table within 0.1 ps after four passes. The ss_hot samples then
  give 5.0 to 21.8 ps, with one sample unsettled.

