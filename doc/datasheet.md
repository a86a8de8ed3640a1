# Borlag datasheet

Borlag is a 4-bit true-time-delay hard macro for IHP SG13G2. It gives 0 to 187.5 ps of relative
delay in 12.5 ps steps between 50 ohm ports over 0.5 to 6 GHz. The line is switched-path: an input
SPDT, three DPDTs and an output SPDT pick, in each of four stages, a delay rail of CLC pi sections
or a thru rail. At start-up the macro closes its own line into an oscillation loop through a
comparator, and a sequencer turns the loop periods into stored bit delays.

The DPDT and SPDT are drawn and are simulated from Magic's capacitance-only extraction in every
instance of the line, which leaves out the resistance of their wiring and of the switch bodies'
path to their substrate ties. With Magic's RC extraction of the cells the reference-state loss
misses 6.5 dB at every corner except ff_cold (6.86 dB at tt, 8.18 dB at ss_hot; Drawn cells).
The rows that the specification sets on the schematic (delay, return loss and P1dB) are also
given on a line of the schematic DPDT and SPDT with their wire estimates. The comparator,
divider, inductors and rails are simulated from their schematics, and the sequencer is RTL.

## Pins

The macro is the `borlag` cell.

| Pin | Direction | Function |
|---|---|---|
| rf_in | RF | Port 1, 50 ohm |
| rf_out | RF | Port 2, 50 ohm |
| in_sel | input | Input SPDT. Low picks the 12.5 ps rail of stage 1 |
| x1, x2, x3 | input | DPDTs between stages. High crosses the rails |
| out_sel | input | Output SPDT. Low picks the 100 ps rail of stage 4 |
| cal | input | High opens the RF path, terminates both line ends in 50 ohm and enables the comparator and divider |
| div_clk | output | Loop frequency divided by 8 while cal is high |
| vdd, vss | supply | 1.2 V nominal |

For a code b (b3 to b0) the controls are in_sel = not b0, out_sel = not b3 and x_k = b(k-1) xor
b(k). Bit k puts the 12.5 x 2^k ps rail of stage k + 1 in the path.

The sequencer is `borlag_seq`. It drives the macro's controls from `code` while idle and steps the
loop through the reference state and the four single-bit states during a calibration.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 200 MHz count clock |
| rst_n | input | 1 | Asynchronous reset, active low |
| start | input | 1 | A rising edge starts a calibration |
| gate_short | input | 1 | Settle and gate of 8 divided cycles in place of 64 and 1024, sampled at start |
| code | input | 4 | Delay code outside calibration |
| div_clk | input | 1 | From the macro |
| in_sel, out_sel, cal | output | 1 each | To the macro |
| x | output | 3 | To the macro's x1 to x3 |
| busy, done, error | output | 1 each | Calibration running, ended, stopped by the watchdog |
| rd_sel | input | 3 | Value to read, taken on the rising edge of clk |
| rd_data | output | 16 | The value that rd_sel picked at the last rising edge of clk (table below) |

| rd_sel | rd_data |
|---|---|
| 0 to 3 | Count of the state of bit 0 to 3 less the reference count, two's complement |
| 4 | Reference count, unsigned |
| 5 to 7 | Zero |

With the full gate one count of a bit is 0.305 ps of bit delay (5 ns over 2 x 8 x 1024), and the
bit delays are read with the formula of the section on reading the bit delays. When a
state's loop stops, the calibration is ended 4096 clk cycles (20.5 us) after that state began, and
error is set. Between two calibrations cal stays low for at least 20 clk cycles. `borlag_seq_cosim` packs the same ports into one input and
one output vector for the whole-circuit bench and is not part of the product.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply (vdd) | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Frequency | 0.5 | | 6 | GHz |
| Count clock (clk) | | 200 | | MHz |

Every row is judged at five corners. Passives take their worst-case models at the slow corners and
their best-case models at the fast ones.

| Corner | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 125 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 125 C | bcs |

## Results

Every figure below comes from a whole `signoff run signoff/borlag.toml` of commit c4dc43f, which
the clean-clone CI run (`bash .ci/run`) repeats on the commit that carries this page, except the
bit-delay, start-up, comparator, calibrated-error, calibration-current and schematic-cell rows, which come from
`signoff sim` runs of their benches at each corner (README, Results). Its verdict
is OPEN, because the rows below that are not met stand on the pending list. The run column names the bench and what it simulates:

- sparams, p1db, loop, startup, whole and static: transistors, with the extracted DPDT and SPDT in
  every instance and the other blocks from their schematics.
- sparams_schematic and p1db_schematic: the same decks on a line of the schematic DPDT and SPDT,
  with a wire estimate on every RF net of each cell (README, Drawn core).
- comparator: the comparator's schematic between extracted SPDTs.
- divider: the divider's schematic.
- model: the Verilog-A line model, whose parameters come from block runs of the extracted cells,
  against the transistor line.
- calibration: the sequencer in Verilator on the model's loop periods, 20 seeds at each corner.
- seq_bench and seq_reset: the sequencer's RTL in Verilator and in Icarus.

Note that the run's own table prints every row as met or missed "on the schematic", because each
bench keeps some blocks schematic. The decks of those runs list the DPDT and SPDT as extracted.
The extracted DPDT and SPDT are Magic's capacitance-only extraction, which leaves out the
resistance of their wiring and of the switch bodies' path to their substrate ties. With Magic's
RC extraction of the cells the reference-state loss misses 6.5 dB at every corner except ff_cold.

| Row | Limit | tt | Worst other corner | Status | Run |
|---|---|---|---|---|---|
| Relative delay of state 15 at 3 GHz | 165 to 205 ps | 189.74 ps | 198.27 ps at ss_hot, 181.18 ps at ff_cold | met | sparams |
| Non-monotonic steps at 3 GHz | 0 | 0 | 0 | met | sparams |
| Reference-state insertion loss, 0.5 to 6 GHz | 6.5 dB max | 4.23 dB | 4.99 dB at ss_hot | met on the capacitance-only extraction; with the RC extraction 6.86 dB at tt, missed at every corner but ff_cold | sparams |
| Input return loss, all states | 10 dB min | 13.09 dB | 11.92 dB at ss_hot | met | sparams |
| Output return loss, all states | 10 dB min | 13.20 dB | 11.92 dB at ss_hot | met | sparams |
| Input P1dB at 2.4 GHz, reference state | -3 dBm min | 10.03 dBm | 6.87 dBm at ff_hot | met | p1db |
| Input P1dB at 2.4 GHz, state 15 | -3 dBm min | 9.81 dBm | 6.12 dBm at ff_hot | met | p1db |
| Relative delay of state 15 at 3 GHz, schematic cells | 165 to 205 ps | 188.38 ps | 197.41 ps at ss_hot, 179.22 ps at ff_cold | met | sparams_schematic |
| Non-monotonic steps at 3 GHz, schematic cells | 0 | 0 | 0 | met | sparams_schematic |
| Input return loss, all states, schematic cells | 10 dB min | 13.07 dB | 11.90 dB at ss_hot | met | sparams_schematic |
| Output return loss, all states, schematic cells | 10 dB min | 13.18 dB | 11.91 dB at ss_hot | met | sparams_schematic |
| Input P1dB at 2.4 GHz, reference state, schematic cells | -3 dBm min | 9.90 dBm | 6.43 dBm at ff_hot | met | p1db_schematic |
| Input P1dB at 2.4 GHz, state 15, schematic cells | -3 dBm min | 10.06 dBm | 6.35 dBm at ff_hot | met | p1db_schematic |
| Bit delay from the loop against group delay, corrected | 2 ps max | 0.58 ps | 7.55 ps at ss_hot, 2.41 ps at ss_cold | missed at ss_hot and ss_cold | loop |
| States that oscillate and divide by exactly 8 | 5 | 5 | 5 | met | loop |
| Start-up to a settled oscillation | 20 ns max | 8.59 ns | 12.04 ns at ss_cold | met | loop |
| Loop start-up with mismatch, 20 samples, reference held to 100 ns and bit 3 to 130 ns | 2 states | 2 in every sample | 2 in every sample | met | startup |
| Calibration states completed by the whole circuit | 5 | 5 | tt only | met | whole |
| Calibration current, macro and routed sequencer | 12 mA max | 9.77 mA | tt only | met | whole and flow |
| Calibrated RMS delay error, 20 seeds, corrected | 5 ps max | 0.68 to 1.77 ps | 3.19 to 4.15 ps at ss_hot | met | calibration |
| Model against transistors, state-15 group delay at 3 GHz | 3 ps max | 1.68 ps | 2.62 ps at ff_cold | met | model |
| Comparator delay change over 3 dB of loop swing | 0.7 ps max | 5.64 ps | 30.78 ps at ss_hot | missed at every corner | comparator |
| Comparator delay change between loop periods | 0.5 ps max | 0.47 ps | 0.38 ps at ss_cold | met | comparator |
| Comparator delay change between reference and bit-3 loop waveforms (own row) | 0.8 ps max | 1.13 ps | 6.16 ps at ss_hot, 3.16 ps at ss_cold | met at ff_cold only | comparator |
| Divider alone divides 6 GHz by exactly 8 | 1 | 1 | 0 at ss_hot and ss_cold | missed at ss_hot and ss_cold | divider |
| Sequencer bench failures | 0 | 0 | tt only | met | seq_bench |
| Unknown outputs after reset | 0 | 0 | no corner | met | seq_reset |
| Routed sequencer setup and hold slack | 0 ns min | | +0.123 ns (slow) and +0.122 ns (fast) | met | flow |
| Routed sequencer routing violations | 0 | | 0 | met | flow |
| RMS amplitude error across states (stretch) | 1.2 dB max | 0.83 dB | 0.89 dB at ss_cold | met | sparams |
| Static current at 125 C (stretch) | 5 uA max | 1.81 uA | 7.16 uA at ff_cold and ff_hot | missed | static |

The drawn cells have their own configurations, run in the same CI job (`signoff run
signoff/dpdt.toml` and `signoff run signoff/spdt.toml`). Both pass DRC and LVS. The on-resistance
of a series switch through its drawn wiring must be within 10% of the schematic's. The SPDT meets
it at every corner (+8.38% at ff_cold, the worst), and the DPDT misses it at ff_cold (+12.24%).

### Rows not met

Each row below but the stretch row stands on the pending list with its figures.

- Bit delay from the loop at the slow corners. In the loop the comparator's delay from the sense
  crossing its mean to the drive crossing its middle follows the state there (bit 3 reads 10.43 ps
  of comparator part at ss_hot and 6.48 ps at ss_cold), because its four resistor-loaded pairs are
  still linear at the sense swing and their lag follows each state's sense edge. The correction of
  the reference period does not take that out. A settled comparator with an NMOS drive and a 6 mA
  drive on the present chain were built and not kept (design notes).
- Comparator delay change between the reference and bit-3 loop waveforms (own row, 0.8 ps), and
  over 3 dB of input at every corner. The comparator's first
  stages are not limiting at the sense swing.
- Divider at 6 GHz at the slow corners. It divides correctly up to 5 GHz there, and the loops at
  those corners run below 1 GHz. Three first stages were tried, and the row is marked out of reach
  for CMOS at 1.08 V.
- DPDT on-resistance through its wiring at ff_cold, where about 0.34 ohm of wiring sits on a
  2.79 ohm device. Three drawn variants missed it, so the row is marked out of reach and stays
  printed as unmet.
- Static current at 125 C at the ff corners (stretch, gates nothing).

## Delay and loss

All 16 codes at tt, extracted switch cells. The loss limit applies to code 0 alone. Longer codes
reach 6.81 dB at 6 GHz.

![Relative group delay of all codes at tt](img/relative_delay_tt.png)

![Insertion loss and worst-case return loss at tt](img/loss_tt.png)

## Delay error before and after calibration

The solid lines compare each code's group delay, relative to code 0, with ideal 12.5 ps steps. The
dashed lines compare the calibrated state delay with the same group delay. The calibrated delay of
a code is the sum of the stored delays of its set bits, read from sample 1 of the calibration bench
at the same corner. Both are RMS over the 16 codes at each frequency.

Note that the two halves come from different runs. The stored bits come from the sequencer running
on the model's loop periods, and the group delay comes from the transistor line of the sparams
bench. The calibration bench's own figure compares the same bits with the model's group delay at
3 GHz (1.99 ps at tt in sample 1). Against the transistor line at 3 GHz the plot reads 1.41 ps
calibrated and 1.36 ps uncalibrated at tt, and 0.86 and 4.12 ps at ff_cold. At ss_hot the
calibration makes the error larger (8.23 against 6.24 ps), because the stored bits read long there.

![RMS delay error over the band at each corner](img/delay_error.png)

## Calibration loop

The loop at tt, from the transistor loop bench. loop_clk is the comparator's output and div_clk the
divider's. The table gives each bit from half the change of the loop period against the group
delay of the same bit at that state's loop frequency.

![Loop waveforms and bit table at tt](img/loop_tt.png)

## Reading the bit delays

A bit taken from the loop periods is not quite the line's group delay, because the loop runs as a
square wave and its period does not follow the group delay at the fundamental. Each bit is
therefore corrected by a function of the reference period, one for each bit. The host reads the
four bit counts N_k (rd_sel 0 to 3) and the reference count N_ref (rd_sel 4), and forms

```
T_ref = N_ref x 5 ns / (8 x 1024)
bit_k = N_k x 5 ns / (2 x 8 x 1024) - c_k(T_ref)
c_k(T_ref) = a_k + s_k x (T_ref - 1000 ps) / 1 ns
```

With the full gate a reference count is 0.610 ps of loop period and a bit count 0.305 ps of bit
delay. With gate_short the gate is 8 divided cycles, so the counts are 78.1 ps and 39.1 ps.

| Bit | a_k | s_k | Worst residual at the five corners |
|---|---|---|---|
| 0 | -0.069 ps | +0.341 ps/ns | 0.22 ps |
| 1 | +0.143 ps | +0.026 ps/ns | 0.39 ps |
| 2 | +0.520 ps | +0.366 ps/ns | 0.76 ps |
| 3 | +1.429 ps | +4.893 ps/ns | 1.34 ps |

The correction is taken from the line model's transient loop at the five corners, timed at the
sense crossings as the transistor loop is, and no transistor loop run enters it. At each corner
the gap of a bit is its delay from the model's periods less the model's group delay of the same
bit at that bit state's own loop frequency. Each line is a least-squares fit of the five gaps
against the model's reference period. `make correction` runs the model bench at the five corners
(`signoff sim signoff/borlag.toml model --corner C`), then `python3 -m borlag.correction generate`
writes the gaps, the lines and their residuals to `model/correction.toml`. It takes about 1.5
minutes on two cores. The reference period follows the corner and the comparator, so the table
must be generated again whenever the comparator or the line changes.

The gaps and residuals below come from the model runs that made the present table (commit
846dd8f).

| Corner | Reference period | Gap, bits 0 to 3 | Residual, bits 0 to 3 |
|---|---|---|---|
| tt | 830.3 ps | -0.20, +0.04, +0.29, +0.51 ps | -0.07, -0.10, -0.17, -0.08 ps |
| ss_hot | 1139.2 ps | +0.18, +0.50, +1.25, +3.25 ps | +0.21, +0.36, +0.68, +1.14 ps |
| ss_cold | 1074.5 ps | -0.27, -0.25, -0.21, +0.45 ps | -0.22, -0.39, -0.76, -1.34 ps |
| ff_cold | 678.5 ps | -0.24, +0.08, +0.17, -0.51 ps | -0.06, -0.06, -0.24, -0.36 ps |
| ff_hot | 710.1 ps | -0.02, +0.33, +0.91, +0.66 ps | +0.15, +0.19, +0.49, +0.65 ps |

Note that the straight line leaves 1.1 and 1.3 ps on bit 3 at the slow corners, above the 0.8 ps
that the budget gives the line's gap after correction. The two slow corners' bit-3 gaps differ by
2.8 ps at reference periods only 65 ps apart, and no smooth function of the reference period
separates them, so a quadratic was not taken. At ss_hot the model's gap also holds the
comparator's share, since its delay there follows the loop period and swing.

The transistor loop bench subtracts the same correction at its own measured reference period.
Its bit_error_ps is the worst corrected gap, and raw_bit_error_ps the worst gap before the
correction. At tt on commit 245638f (`signoff sim signoff/borlag.toml loop --corner tt`, reference
period 838.2 ps) they are 0.23 and 0.66 ps.

| Bit | Raw gap | Correction | Corrected gap |
|---|---|---|---|
| 0 | -0.35 ps | -0.12 ps | -0.23 ps |
| 1 | +0.29 ps | +0.14 ps | +0.15 ps |
| 2 | +0.61 ps | +0.46 ps | +0.15 ps |
| 3 | +0.66 ps | +0.64 ps | +0.02 ps |

At ss_hot (same command on commit c68919d, reference period 1177.4 ps) they are 6.77 and 9.07 ps,
with bit 3 corrected by 2.30 ps. Most of that gap is the comparator's, whose delay there still
follows the state, and the correction does not cover it.

The calibration bench applies the formula to the sequencer's counts on the model's
periods, and prints the raw figures beside the corrected ones. Over the 20 seeds at tt
(`signoff sim signoff/borlag.toml calibration --corner tt`) the RMS delay error is 0.68 to
1.77 ps corrected and 1.24 to 2.42 ps raw. The other corners are in the Results table.

## Drawn cells

The DPDT and SPDT are drawn in Magic and pass DRC and LVS in their own configurations
(`signoff run signoff/dpdt.toml` and `signoff run signoff/spdt.toml`, in the same CI job). Both
also meet the kit's wide-line spacing rules on Metal1 to Metal5 (M1.e, M1.f, Mn.e, Mn.f),
measured with shielding off by `tests/test_layout_spacing.py`. Their
areas are 3590 um2 (DPDT) and 5832 um2 (SPDT), and their whole wiring is 342 fF and 625 fF. In the
line's capacitance-only extraction their nodes read 415 fF (DPDT) and 532 fF (SPDT) at tt
(`signoff sim signoff/borlag.toml switch --corner tt`); the inductors are sized from 410 and
528 fF, which the nodes read before the merge kept every finger's fringe capacitance. The plots are drawn from the GDS that `make layout` writes.

Magic's RC extraction of the same cells (`signoff extract signoff/dpdt.toml dpdt` and the same
for spdt, the netlists handed to the sparams bench by `-D dpdt_pex=build/extracted/dpdt.spice
-D spdt_pex=build/extracted/spdt.spice`) adds the resistance of the cells' wiring and of the
switch bodies' path to their substrate ties. Its reference-state loss, worst over 0.5 to 6 GHz and at 6 GHz at every corner, is 6.86 dB at
tt, 8.18 dB at ss_hot, 7.17 dB at ss_cold, 6.22 dB at ff_cold and 7.09 dB at ff_hot.

| DPDT | SPDT |
|---|---|
| ![DPDT layout](img/dpdt_layout.png) | ![SPDT layout](img/spdt_layout.png) |

## Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow (`make flow`). The flow
repairs timing at the slow and fast Liberty corners together, and the figures below are timed one
corner at a time on the routed netlist and its extracted parasitics, with a 5% derate early and
late. clk is constrained at 5 ns and div_clk at 1.4 ns, the fastest divided loop. The figures
below come from `signoff sim signoff/borlag.toml flow` on commit 2ae028a, with rd_sel registered
and the reference count on the read port.

| Figure | Value |
|---|---|
| Standard cells (fill excluded) | 811 |
| Cell area | 15,473 um2 |
| Die | 216.5 um x 216.5 um, floorplanned for 40% core utilisation |
| Setup slack, slow and fast | +0.123 ns and +0.868 ns |
| Hold slack, slow and fast | +0.167 ns and +0.122 ns |
| Routing and antenna violations | 0 and 0 |
| Current at the calibration clock rates, routed | 2.92 mA |
| Current at the same rates, unrouted estimate | 1.69 mA |

The line's controls and div_clk leave on the left edge, which faces the macro, and the
controller's pins at the top. The worst setup path is a div_clk register path of the block
counter, and the path from the registered read select to rd_data has +0.91 ns at the slow corner.
The routed current is taken at the typical corner
with clk at 200 MHz and div_clk at 148 MHz (the tt reference loop of 846.8 ps divided by 8), with
every net making 0.1 transitions a cycle and the control inputs static. It is an estimate, because
the activity is assumed and not taken from a simulation. The calibration current row adds it to
the macro's simulated 6.85 mA (`signoff sim signoff/borlag.toml whole --corner tt`).

## Making the plots and Touchstone views

The plots of delay, loss, delay error and the loop are made from the folder of a whole sign-off
run. The target reads every input before it writes a plot and fails on a missing or unreadable one.

```
make datasheet-plots RUN=build/signoff/borlag
```

The two layout plots are made from the drawn cells' GDS by `make layout-png`.

The Touchstone views are one two-port file per code on a 50 ohm reference, written by scikit-rf
into `build/touchstone` (for example `borlag_code07_tt.s2p`). The default input is the tt sparams
run of `make sim`. Each file's header names the code, the rails and control levels it selects, the
corner, whether the DPDT and SPDT were extracted and the run folder.

```
make sim
make touchstone
make touchstone TOUCHSTONE_RUN=build/signoff/borlag/spec/sparams/ss_hot
```
