# Borlag

Borlag is a 4-bit true-time-delay hard macro for IHP SG13G2. It gives 0 to 187.5 ps of relative
delay in 12.5 ps steps between 50 ohm ports over 0.5 to 6 GHz, from a 1.08 to 1.32 V supply on
sg13_lv devices, over -40 to 125 C. The line is switched-path: an input SPDT, three DPDTs and an
output SPDT pick, in each of four stages, a delay rail of CLC pi sections (312.5 pH, 125 fF,
6.25 ps each) or a short thru rail.

At start-up the macro measures its own bit delays. The SPDTs open the RF path and terminate both
line ends in 50 ohm, a continuous-time comparator senses the far end and drives the near end, and
the line oscillates with a period of twice the loop delay. A TSPC divider gives the loop frequency
divided by 8 to a SystemVerilog sequencer, which counts 200 MHz clock cycles over a window of
divided cycles in the reference state and in each single-bit state. A bit delay is half the
period difference from the reference, less a correction for each bit that is a function of the
reference period (doc/datasheet.md, "Reading the bit delays").

```
        port     stage 1            stage 2            stage 3            stage 4          port
rf_in -- L -- SPDT ==A: 12.5 ps== DPDT1 ==A: 25 ps== DPDT2 ==A: 50 ps== DPDT3 ==A: 100 ps== SPDT -- L -- rf_out
              in   ==B: thru  ==        ==B: thru==        ==B: thru==        ==B: thru ==  out
              |ta tb                                                                  ta tb|
              +<------ drive (current) ------ comparator <-------------- sense (voltage) --+
                                                  |
                                             TSPC divide-by-8 --> div_clk --> sequencer (200 MHz clk)
```

## Results

The rows marked "schematic cells" run the line with the schematic DPDT and SPDT and their wire
estimates (benches sparams_schematic and p1db_schematic, see Drawn core). Every other figure is
simulated with the drawn DPDT and SPDT extracted in every instance of the line, from Magic's
capacitance-only extraction, which leaves out the resistance of their wiring and of the switch
bodies' path to their substrate ties; with Magic's RC extraction of the cells the reference-state
loss misses 6.5 dB at every corner except ff_cold (doc/datasheet.md, Drawn cells). The other
blocks are schematics. Rows not met, and parts not built yet, are listed in `signoff/pending`.

The figures come from a whole `signoff run signoff/borlag.toml` of commit c4dc43f, which judges
every corner of every row, as the clean-clone CI run (`bash .ci/run`) does, except the bit-delay,
start-up, comparator, calibrated-error, calibration-current and schematic-cell rows. Those come from `signoff sim`
runs of their benches at each corner, with the comparator's duty feedback (design notes, "Loop
stopped after the state step at ss_hot") and the schematic cells' wire estimates (design notes,
"Schematic line without the drawn cells' wiring"). A single bench at one corner is `signoff sim
signoff/borlag.toml BENCH --corner CORNER`.

| Row | Limit | tt | Other corners | Bench |
|---|---|---|---|---|
| Relative delay of state 15 at 3 GHz | 165 to 205 ps | 189.74 ps | 181.18 to 198.27 ps | sparams |
| Non-monotonic steps at 3 GHz | 0 | 0 | 0 | sparams |
| Reference-state insertion loss, 0.5 to 6 GHz | 6.5 dB max | 4.23 dB | 4.99 dB at ss_hot | sparams |
| Input and output return loss, all states | 10 dB min | 13.09 and 13.20 dB | 11.92 and 11.92 dB at ss_hot | sparams |
| RMS amplitude error across states (stretch) | 1.2 dB max | 0.83 dB | 0.89 dB at ss_cold | sparams |
| Input P1dB at 2.4 GHz, reference and state 15 | -3 dBm min | 10.03 and 9.81 dBm | 6.87 and 6.12 dBm at ff_hot | p1db |
| Relative delay of state 15 at 3 GHz, schematic cells | 165 to 205 ps | 188.38 ps | 179.22 to 197.41 ps | sparams_schematic |
| Non-monotonic steps at 3 GHz, schematic cells | 0 | 0 | 0 | sparams_schematic |
| Input and output return loss, all states, schematic cells | 10 dB min | 13.07 and 13.18 dB | 11.90 and 11.91 dB at ss_hot | sparams_schematic |
| Input P1dB at 2.4 GHz, reference and state 15, schematic cells | -3 dBm min | 9.90 and 10.06 dBm | 6.43 and 6.35 dBm at ff_hot | p1db_schematic |
| Bit delay from the loop against group delay, corrected | 2 ps max | 0.58 ps | 7.55 ps at ss_hot, 2.41 ps at ss_cold (missed) | loop |
| States that oscillate and divide by exactly 8 | 5 | 5 | 5 | loop |
| Start-up to a settled oscillation | 20 ns max | 8.6 ns | 12.0 ns at ss_cold | loop |
| Loop start-up with mismatch, 20 samples, reference held to 100 ns and bit 3 to 130 ns | 2 states | 2 in every sample | 2 in every sample | startup |
| Calibration states completed by the whole circuit | 5 | 5 | tt only | whole |
| Calibration current, macro plus routed sequencer | 12 mA max | 9.77 mA | tt only | whole, flow |
| Comparator delay change over 3 dB of loop swing | 0.7 ps max | 5.64 ps (missed) | 30.78 ps at ss_hot (missed at every corner) | comparator |
| Comparator delay change between loop periods | 0.5 ps max | 0.47 ps | 0.38 ps at ss_cold | comparator |
| Comparator delay change between reference and bit-3 loop waveforms (own row) | 0.8 ps max | 1.13 ps (missed) | 6.16 ps at ss_hot, met at ff_cold only | comparator |
| Static current at 125 C (stretch) | 5 uA max | 1.81 uA | 7.16 uA at ff (missed) | static |
| Model against transistors, state-15 group delay at 3 GHz | 3 ps max | 1.68 ps | 2.62 ps at ff_cold | model |
| Calibrated RMS delay error, 20 seeds (model periods, corrected) | 5 ps max | 0.68 to 1.77 ps over 20 seeds | 3.19 to 4.15 ps at ss_hot | calibration |
| Sequencer bench failures | 0 | 0 | tt only | seq_bench |
| Unknown outputs after reset (Icarus) | 0 | 0 | tt only | seq_reset |
| Routed sequencer setup and hold slack, 5% derate | 0 ns min | | +0.123 ns (slow), +0.122 ns (fast) | flow |
| Routed sequencer routing violations | 0 | | 0 | flow |

The calibration current adds the routed sequencer's current (2.92 mA, from the flow's netlist and
parasitics at the calibration clock rates, with assumed activities, so it is an estimate) to the
simulated macro current (6.85 mA), in `signoff sim signoff/borlag.toml whole --corner tt` with the
comparator's duty feedback. The unrouted estimate of `make logic-power` (1.69 mA) is printed
beside it. The loop runs at 1.18 GHz in the reference state and 0.95 GHz in the
bit-3 state at tt, slower than planned, because the comparator's delay in the loop is about 331 ps
at tt (`signoff sim signoff/borlag.toml loop --corner tt`), and the drawn switch nodes add to the
line's delay. The comparator bench drives
the comparator with the reference and bit-3 sense waveforms of the loop bench at each corner
(swing, 20 to 80% edges and period, typed into the deck from the runs it names). It judges the
delay change between the two states (own row comparator_state_delay, 0.8 ps), over 3 dB of swing
either side of each, and between the two periods. Other figures
of the sparams bench at tt: RMS delay error against 12.5 ps steps 1.36 ps, and worst departure of
any state from its 3 GHz delay over 0.5 to 6 GHz 12.65 ps. The loop figures come from 70 ns
runs and the start-up ones from 130 ns runs of the present comparator. CI is over the 30 minutes on eight cores and
180 CPU minutes that it aims at: a clean-clone run of commit 7fbca76 took 34.6 minutes and about
242 CPU minutes. Single-corner runs at tt put most of it in three benches, each run at five
corners: the calibration bench (about 35 s of CPU for each of its 20 seeds), the startup bench
(about 35 s for each of its 20 samples) and the loop bench (590 s). Three ways to shorten them
were tried and not kept, because they moved figures for little time: KLU in place of Sparse
(5% faster on the loop, slower on the start-up run, and singular pivots in the calibration
bench at ss_hot), a 4 ps step limit in the loop bench (7% faster, bit-delay error 0.58 to
0.63 ps at tt), and a 3 ps step limit in the comparator table of the calibration bench
(no faster over 20 seeds, 0.79 to 1.94 ps at tt against 0.68 to 1.77 ps). The whole bench
runs at a relative tolerance of 3e-3, and the start-up bench at 1e-3 with loose truncation
limits.

The startup bench enables the loop in each mismatch sample in the reference state, as the
sequencer does, and steps it to bit 3, the state of the smallest sense swing, at 100 ns, once the
input coupling has settled. A state counts when its loop holds a steady full swing over the last
20 ns of the state. The same sample's run then opens the loop and feeds a 30 mV, 8 ns triangle
to the comparator, whose offset is the mean first-pair gate differential at its last down trip
and the up trip after it. The comparator's output feeds its own mean back to the coupled gates,
so a threshold off the middle of the sense swing is pulled back and a stopped loop restarts. The
table gives the 20 samples at each corner (`signoff sim signoff/borlag.toml startup --corner
CORNER --samples 20`, with the comparator of this page). Their 130 ns run takes about 20 s of
CPU a sample.

| Corner | Offset | Negative and positive samples | First edge, reference | Reference period at 100 ns | Bit-3 period at 130 ns | Samples that hold both states |
|---|---|---|---|---|---|---|
| tt | -4.82 to 8.46 mV | 8 and 12 | 1.41 to 1.61 ns | 0.882 to 0.907 ns | 1.104 to 1.130 ns | 20 |
| ss_hot | -4.87 to 10.37 mV | 5 and 15 | 1.96 to 2.33 ns | 1.214 to 1.271 ns | 1.463 to 1.520 ns | 20 |
| ss_cold | -4.08 to 8.53 mV | 7 and 13 | 2.21 to 2.52 ns | 1.142 to 1.205 ns | 1.385 to 1.448 ns | 20 |
| ff_cold | -4.74 to 8.18 mV | 8 and 12 | 1.03 to 1.14 ns | 0.724 to 0.742 ns | 0.929 to 0.950 ns | 20 |
| ff_hot | -4.97 to 7.83 mV | 8 and 12 | 1.01 to 1.16 ns | 0.757 to 0.774 ns | 0.967 to 0.985 ns | 20 |

![S-parameters of all 16 states at tt](doc/img/sparams_tt.png)

## Model and calibration

The line model is a set of small Verilog-A modules compiled by OpenVAF (`make model`): an inductor
with the same loss as `spice/inductor.spice` (half of its 6 GHz resistance at DC and a skin-effect
branch), a section capacitor, a conducting switch (its series Ron between two halves of its node
capacitance, which holds the Coff of the off devices and the idle rail) and a calibration end.
`model/borlag_line.spice` builds the rails from them, and `borlag/model.py` places the path of any
code. Every parameter comes from block runs at the bench's own corner and sample: the drawn
switch cells' Ron and node capacitance, the calibration termination, the cap_cmim values, and the
comparator's delay from the sense crossing its mean to the drive current crossing its middle. A
probe at a 1.3 ns period gives the delay D0, and a second transient gives a table at sense swings
of about 36 and 96 mV and periods of 2 (D0 + 100 ps) and 2 (D0 + 260 ps). These bracket every
calibration loop, whose half period is the comparator's delay plus 90 to 210 ps of line, and
never ask the comparator for an edge before it has answered the last one. The table comes from
square-wave stimuli with 50 ps edges, so it carries the delay's dependence on swing and period but
not on the shape of the sense edge.

A loop period comes from a transient of the model line closed between its calibration ends by the
comparator's delay, timed at the sense crossings as the transistor loop is. OpenVAF has no delay
operator, so the model's deck closes the loop with a matched lossless line for the delay, a
limiter and a current source of the measured drive swing and edge. These stand for the comparator
in the model only, never in a transistor run.

| Bench | What it runs | Figures |
|---|---|---|
| model | block runs, the model's 16 codes and loops, the transistor line in codes 0 and 15 | max_state_error_ps, the model's bit delays from its own periods and its group-delay bits |
| calibration | the model's periods at the sample's corner and seed as div_clk for the sequencer in Verilator, full 1024-cycle gate, clk at a seeded phase | rms_error_ps of the 16 calibrated states against the model's group delay at 3 GHz |
| seq_bench | the sequencer in Verilator on the model's tt periods | failures |
| seq_reset | the sequencer in Icarus through reset | unknown_outputs |

The calibration bench adds a timing jitter to div_clk that is an estimate. It is the comparator's
output noise from a `.noise` run, referred to its input and divided by the sense slope, and it
changes a count by about 0.03 at tt. The sequencer starts a calibration on the rising edge of
start, holds cal low for at least 20 clk cycles between two calibrations, and ends a state whose
loop has stopped after 4096 clk cycles (20.5 us).

The model's figures come from `signoff sim signoff/borlag.toml model --corner C` at each corner.

| Corner | State-15 error | Bits from the model's periods | Group-delay bits at the loop frequencies |
|---|---|---|---|
| tt | 1.23 ps | 12.57, 25.51, 51.10, 101.95 ps | 12.78, 25.52, 50.89, 101.54 ps |
| ss_hot | 0.04 ps | 13.79, 27.70, 55.32, 110.35 ps | 13.63, 27.26, 54.18, 107.28 ps |
| ss_cold | 0.42 ps | 13.34, 27.00, 53.99, 107.92 ps | 13.61, 27.27, 54.28, 107.58 ps |
| ff_cold | 2.06 ps | 11.85, 24.16, 48.31, 96.07 ps | 12.09, 24.10, 48.17, 96.61 ps |
| ff_hot | 1.78 ps | 12.02, 24.22, 48.63, 96.67 ps | 12.04, 23.93, 47.80, 96.08 ps |

Note that at ss_hot the model reads bit 3 at 110.35 ps where the transistor loop bench reads
117.10 ps (the clean-clone run before the model), so the model's comparator table misses part of
the slow corner's dependence on the sense edge. The calibration figures come from `signoff sim
signoff/borlag.toml calibration --corner C`, 20 seeds at each corner: 1.37 to 3.01 ps at tt, 0.87
to 2.32 ps at ff_cold, 1.07 to 2.78 ps at ff_hot, 2.83 to 5.22 ps at ss_cold and 5.0 to 21.8 ps at
ss_hot, where one more seed's model loop does not settle on its comparator table. Those bits were
raw period differences. The bench now reads the reference count as well and applies the read-out
formula of the datasheet, which subtracts from each bit a correction that is a straight line in the
reference period, fitted to the model's loop at the five corners (`make correction`, table in
`model/correction.toml`). On commit 1464d39 the corrected error is 0.83 to 1.87 ps at tt (raw 1.39
to 2.56 ps) and 3.10 to 20.23 ps at ss_hot (raw 4.81 to 22.25 ps), with the same seed at ss_hot
giving no figure. The sequencer rows were run at tt by `signoff sim`.

## Sequencer layout

The sequencer goes through the kit's stock OpenROAD flow (`make flow`, configuration and
constraints in `flow/seq/`) with clk at 5 ns and div_clk at 1.4 ns, repaired at the slow and fast
Liberty corners together. The flow bench then times the routed netlist one corner at a time with
its extracted parasitics and a 5% derate early and late. The line's controls and div_clk leave on the edge that faces the macro, and the
controller's pins at the top. rd_sel is registered, so the read path starts at a flop. With
the reference count on the read port (commit 2ae028a, `signoff sim signoff/borlag.toml flow`) it
gives 811 cells (15,473 um2) on a 216.5 um square die, +0.123 ns of setup slack at the slow corner
(a div_clk register path, with +0.91 ns from the read select to rd_data), +0.122 ns of hold slack
at the fast corner, and no routing or antenna violation. The run
takes about 2.5 minutes on two threads, and the flow bench starts it during
`signoff run`, beside the whole bench, so that `make all` does not wait for it. The whole bench
reads the routed current from the same run. The planted fault `seq_binary_block_counter` puts a
plain binary block counter back, whose carry chain gives -0.034 ns at the slow corner (`make flow`
with the patch applied).

## Drawn core

The DPDT and the SPDT are drawn with their drivers, each by one Magic Tcl script on the kit's
device generators (`layout/dpdt.tcl`, `layout/spdt.tcl`, built by `make layout`). Each has its own
configuration of kind analog (`signoff/dpdt.toml`, `signoff/spdt.toml`) with DRC, LVS and one row:
the on-resistance of a series switch through its drawn wiring, from an RC extraction, within 10%
of the schematic's at every corner.
The kit's KLayout deck keeps shielding on, so it does not report the wide-line spacing rules
(M1.e, M1.f, Mn.e, Mn.f) between two lines that are both wide; `tests/test_layout_spacing.py`
measures those four rules on Metal1 to Metal5 of both cells with shielding off, from the kit's
rule values, and both cells meet them.

- The DPDT is one switch block (two rows of 36 fingers, drain bus between the rows, source combs
  outside) placed four times in a ring, a, Maa, a2, Mba, b, Mbb, b2, Mab. Each RF net is a corner
  plate between two switches, so through and cross paths see the same wiring and no RF net runs
  beside another. The gate resistors and drivers sit inside the ring. It is 59.9 by 59.9 um.
- The SPDT has four rows of 18 fingers in each arm, mirrored about the common node, with the
  buses in the gaps between rows, two contact columns, the arm shunts and their rppd
  terminations at the arm ends and the drivers along the top. It is 53.2 by 109.7 um.

Neither cell has room for a top-up MIM, since the wiring alone takes each node past the 300 fF
that the schematic was designed to. The line's inductors at each switch node are therefore sized
from the node's extracted capacitance at tt, by L = Z0^2 (Ca + Cb) / 2 (`cspdt` and `cdpdt` in
`spice/ttd_line.spice`). The line simulates both cells from Magic's capacitance-only extraction,
with the fingers of each device merged into one instance (`make pex`), in every instance. Each
device is written as m copies of one of Magic's fingers with every parameter Magic wrote, because
the kit's model gives an ng instance the fringe capacitance of a single finger. The merged line
gives the same S21 as Magic's own netlists (`tests/test_pex_line.py`) in a ninth of the time.

Figures from `signoff run signoff/dpdt.toml` and `signoff run signoff/spdt.toml` (series Ron and
the node capacitance at 3 GHz, RC extraction against the schematic):

| Cell | Corner | Ron drawn | Ron schematic | Change | Node drawn | Node schematic |
|---|---|---|---|---|---|---|
| DPDT | tt | 3.827 ohm | 3.488 ohm | +9.73% | 413.8 fF | 268.2 fF |
| DPDT | ss_hot | 5.577 ohm | 5.242 ohm | +6.38% | 438.0 fF | 291.5 fF |
| DPDT | ss_cold | 4.437 ohm | 4.100 ohm | +8.23% | 418.7 fF | 271.9 fF |
| DPDT | ff_cold | 3.132 ohm | 2.790 ohm | +12.24% (missed) | 398.4 fF | 254.0 fF |
| DPDT | ff_hot | 4.183 ohm | 3.844 ohm | +8.81% | 414.2 fF | 269.8 fF |
| SPDT | tt | 3.719 ohm | 3.488 ohm | +6.65% | 516.9 fF | 239.1 fF |
| SPDT | ss_hot | 5.469 ohm | 5.242 ohm | +4.33% | 551.4 fF | 260.5 fF |
| SPDT | ss_cold | 4.330 ohm | 4.100 ohm | +5.61% | 523.1 fF | 242.5 fF |
| SPDT | ff_cold | 3.024 ohm | 2.790 ohm | +8.38% | 493.4 fF | 226.0 fF |
| SPDT | ff_hot | 4.075 ohm | 3.844 ohm | +6.01% | 518.3 fF | 240.5 fF |

The DPDT's wiring adds about 0.34 ohm at every corner, half of it in contacts and vias, which is
12% of the device at ff_cold, so that corner stays pending. The SPDT's calibration termination
reads 53.6 ohm drawn against 50.6 ohm on the schematic at tt. The cells' whole wiring is 342 fF
(DPDT) and 625 fF (SPDT), and their areas are 3590 and 5832 um2. In the line's capacitance-only
extraction the nodes read 415 fF (DPDT) and 532 fF (SPDT) at tt (`signoff sim signoff/borlag.toml
switch --corner tt`). The inductors are sized from 410 and 528 fF, which the nodes read before
the merge kept every finger's fringe capacitance. Resizing them moves the line's figures by at
most 0.01 dB and 0.1 ps.

The schematic cells' conducting nodes are 239.1 fF (SPDT) and 268.2 fF (DPDT) at tt, so a line of
schematic cells sets `wires=1` on `ttd_line`, which puts half of each difference from 528 and
410 fF, 144 fF and 71 fF, on every RF net of each cell as its wire estimate. They sit in the
line, outside the cells, so the cells' LVS does not see them, and a line of extracted cells keeps
`wires=0`. The benches sparams_schematic and p1db_schematic (`borlag/schematic.py`) run the
sparams and p1db decks on that line for the specification's schematic rows, and give 13.07 and
13.18 dB of return loss at tt against 13.09 and 13.20 dB on the extracted line.

With both cells extracted in every instance, a whole `signoff run signoff/borlag.toml` on a clean
clone gave a reference-state loss of 4.10 dB at tt and 4.86 dB at ss_hot, the worst corner, and
input and output return loss of 13.05 and 13.15 dB at tt and 11.88 and 11.87 dB at ss_hot. The
schematic cells, with 300 fF nodes and top-up MIMs, had given 2.94 dB of loss at tt, and 3.75 dB
of loss and 12.04 and 12.02 dB of return loss at ss_hot, in the clean-clone run just before the
cells were drawn.

| DPDT | SPDT |
|---|---|
| ![DPDT layout](doc/img/dpdt_layout.png) | ![SPDT layout](doc/img/spdt_layout.png) |

## Blocks

| Block | File | Ports |
|---|---|---|
| spdt | spice/spdt.spice | c a b ta tb sel cal vdd vss |
| dpdt | spice/dpdt.spice | a b a2 b2 cross vdd vss |
| inductor | spice/inductor.spice | p n (parameter l) |
| rail_thru, rail_12p5, rail_25, rail_50, rail_100 | spice/rail_*.spice | p n vss |
| ttd_line | spice/ttd_line.spice | rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd vss |
| comparator | spice/comparator.spice | sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd vss |
| tspc_div8 | spice/tspc_div8.spice | clk en div_clk vdd vss |
| borlag | spice/borlag.spice | rf_in rf_out in_sel out_sel cal x1 x2 x3 div_clk vdd vss |
| model line | model/borlag_line.va, model/borlag_line.spice | Verilog-A inductor, capacitor, switch and termination, rails |
| borlag_seq | rtl/borlag_seq.sv | clk rst_n start gate_short code div_clk in_sel out_sel cal x busy done error rd_sel rd_data |

For a code b the decode is in_sel = not b0, out_sel = not b3 and x_k = b(k-1) xor b(k).

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, OpenVAF, Yosys, OpenSTA (`sta`), Python 3 and the `signoff` command, which is the project's
sign-off tool. Python packages are listed in `requirements.txt`.

S-parameters of all 16 states at the typical corner, with the plot in `doc/img/sparams_tt.png`:

```
python3 -m pip install -r requirements.txt
make sim
```

Every test, as CI runs it (builds the co-simulation library, the logic current estimate, the two
drawn cells and their merged netlists, runs pytest, then `signoff run` on every configuration in
`signoff/`, whose flow bench runs the OpenROAD flow):

```
bash .ci/run
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is on the pending list.

Longer block runs are make targets whose results are kept in `doc/review/`: `make review-switch`,
`make review-fingers`, `make review-inductor`, `make review-divider` and `make review-loop-tone`.
`make seq-test` runs the sequencer bench on fixed loop periods near those of tt, without the
model.

`make -j2 review-crossings` runs the short block benches at the four corner crossings of
`review/crossings.toml` (slow devices with best-case passives, fast devices with worst-case ones,
and each process at the other end of the supply and temperature ranges). It takes about 25 minutes
on two cores. The crossings are a review only, and sign-off stays on the five locked corners.

## Documents

- `doc/datasheet.md` describes the IP for its users, with its plots (`make datasheet-plots` from a
  whole sign-off run) and the Touchstone views of all 16 codes (`make sim`, then `make touchstone`).
- `doc/design_review.rst` holds the review findings, each with its fix and the run that covers it.
- `doc/design_notes.md` holds the design failures met while building, with cause and fix.
