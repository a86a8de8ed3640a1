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
period difference from the reference.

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

Every figure below is from the schematic (no block is drawn yet) and names the command that made
it. Rows not met, and parts not built yet, are listed in `signoff/pending`.

Figures at the typical corner (tt, 1.20 V, 27 C) come from `signoff sim signoff/borlag.toml BENCH
--corner tt`, and the loop and comparator benches were run the same way at the other four corners.
The worst corner of the sparams, p1db and static rows comes from a whole `signoff run
signoff/borlag.toml` on a clean clone, which gave the same figures for every other row. Every
corner of every row is judged by that command in CI.

| Row | Limit | tt | Other corners | Bench |
|---|---|---|---|---|
| Relative delay of state 15 at 3 GHz | 165 to 205 ps | 187.75 ps | 178.56 to 195.90 ps | sparams |
| Non-monotonic steps at 3 GHz | 0 | 0 | 0 | sparams |
| Reference-state insertion loss, 0.5 to 6 GHz | 6.5 dB max | 2.94 dB | 3.75 dB at ss_hot | sparams |
| Input and output return loss, all states | 10 dB min | 13.26 and 13.33 dB | 12.04 and 12.02 dB at ss_hot | sparams |
| RMS amplitude error across states (stretch) | 1.2 dB max | 0.79 dB | 0.84 dB at ss_cold | sparams |
| Input P1dB at 2.4 GHz, reference and state 15 | -3 dBm min | 9.71 and 10.01 dBm | 6.24 and 6.31 dBm at ff_hot | p1db |
| Bit delay from the loop against group delay | 2 ps max | 1.17 ps | 9.85 ps at ss_hot, 4.92 ps at ss_cold (missed) | loop |
| States that oscillate and divide by exactly 8 | 5 | 5 | 5 | loop |
| Start-up to a settled oscillation | 20 ns max | 8.8 ns | 12.4 ns at ss_cold | loop |
| Loop start-up with mismatch, 10 samples | 2 states | 2 in every sample | 2 in every sample | startup |
| Calibration states completed by the whole circuit | 5 | 5 | tt only | whole |
| Calibration current, macro plus logic estimate | 12 mA max | 8.33 mA | tt only | whole |
| Comparator delay change over 3 dB of input | 0.7 ps max | 4.26 ps (missed) | 16.7 ps at ss_hot | comparator |
| Comparator delay change between loop frequencies | 0.5 ps max | 0.18 ps | 3.02 ps at ss_hot (missed) | comparator |
| Static current at 125 C (stretch) | 5 uA max | 1.79 uA | 7.17 uA at ff_hot (missed) | static |

The calibration current adds an estimate of the sequencer's current (1.53 mA, from a Yosys
netlist on the kit's cells and an OpenSTA power report, `make logic-power`) to the simulated
macro current (6.80 mA). The loop runs at 1.29 GHz in the reference state and 1.02 GHz in the
bit-3 state at tt, slower than planned, because the comparator's delay is about 320 ps at tt and
446 ps at ss_hot. Other figures of the sparams bench at tt: RMS delay error against 12.5 ps steps
0.28 ps, and worst departure of any state from its 3 GHz delay over 0.5 to 6 GHz 6.99 ps. The loop
and start-up figures come from 70 ns and 20 ns runs of the present comparator, and the static
figure at ff_hot from `signoff sim signoff/borlag.toml static --corner ff_hot`.

The startup bench also opens the loop in each sample's run and feeds a 30 mV, 8 ns triangle to
the comparator, whose offset is the mean first-pair gate differential at its output's up and down
trips. The table gives the offsets and the time from the cal edge to the first full-swing edge
over ten samples at each corner (`signoff sim signoff/borlag.toml startup --corner CORNER
--samples 10`).

| Corner | Offset | Negative and positive samples | First edge, reference | First edge, bit 3 | Samples that start both states |
|---|---|---|---|---|---|
| tt | -2.20 to 7.10 mV | 2 and 8 | 1.29 to 1.39 ns | 1.29 to 1.39 ns | 10 |
| ss_hot | -2.01 to 9.48 mV | 1 and 9 | 1.75 to 1.91 ns | 1.75 to 1.91 ns | 10 |
| ss_cold | -1.59 to 7.35 mV | 2 and 8 | 1.94 to 2.10 ns | 1.94 to 2.10 ns | 10 |
| ff_cold | -2.07 to 6.47 mV | 3 and 7 | 0.97 to 1.03 ns | 0.97 to 1.03 ns | 10 |
| ff_hot | -2.57 to 6.28 mV | 3 and 7 | 0.96 to 1.05 ns | 0.96 to 1.05 ns | 10 |

![S-parameters of all 16 states at tt](doc/img/sparams_tt.png)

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
| borlag_seq | rtl/borlag_seq.sv | clk rst_n start gate_short code div_clk in_sel out_sel cal x busy done error rd_sel rd_data |

For a code b the decode is in_sel = not b0, out_sel = not b3 and x_k = b(k-1) xor b(k).

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator, Yosys,
OpenSTA (`sta`), Python 3 and the `signoff` command, which is the project's sign-off tool. Python
packages are listed in `requirements.txt`.

S-parameters of all 16 states at the typical corner, with the plot in `doc/img/sparams_tt.png`:

```
python3 -m pip install -r requirements.txt
make sim
```

Every test, as CI runs it (builds the co-simulation library and the logic current estimate, runs
pytest, then `signoff run signoff/borlag.toml`):

```
bash .ci/run
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is on the pending list.

Longer block runs are make targets whose results are kept in `doc/review/`: `make review-switch`,
`make review-inductor`, `make review-divider`, `make review-loop-tone` and `make seq-test`.

`make -j2 review-crossings` runs the short block benches at the four corner crossings of
`review/crossings.toml` (slow devices with best-case passives, fast devices with worst-case ones,
and each process at the other end of the supply and temperature ranges). It takes about 25 minutes
on two cores. The crossings are a review only, and sign-off stays on the five locked corners.

## Documents

- `doc/design_review.rst` holds the review findings, each with its fix and the run that covers it.
- `doc/design_notes.md` holds the design failures met while building, with cause and fix.
