Design review
=============

The plan was reviewed twice by reading, against the specification and the locked rows, before any
circuit existed, and the first circuits on main were reviewed again with runs of their own. Each
finding below gives the failing case, its severity, the fix taken into the design, and the test or
run that covers it. Findings 1 to 8 come from the first review of the plan and findings 9 to 12 from
the second. Findings 13 to 17 come from the review of the plan's changes after the first circuit,
and findings 18 to 25 from the review "Design review: line, switch cells and first comparator".
Findings 26 and 27 come from the first extractions of the drawn switch cells in the line, and
their figures are from the extracted cells. Findings 28 to 32 come from the review of the revised
calibration loop, and findings 33 to 38 from the review "Design review: drawn core and the loop at the
corners" (its findings 4, 6, 1, 2, 3 and 5 in that order). The figures of findings 26 to 38 are from
the extracted cells, and every other figure quoted here is from the schematic.
Each names its command in doc/design_notes.md or in the covering row. Where a covering row is still missed, its figure stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 0.5 GHz the reference path is electrically short, so its input impedance is 50 ohm plus the
       summed series resistance. Five 11 ohm switches and six inductors at ss_hot reach 61 ohm,
       which is 8.4 dB of return loss.
     - fails a row
     - Series Ron of 3.5 ohm at tt. Each switch node becomes a line node of its own (about 250 fF)
       with inductors sized from its measured capacitance.
     - sparams rows ``input_return_loss`` and ``output_return_loss`` at every corner, and the switch
       block run at five corners (``make review-switch``)
   * - 2
     - A fixed 0.98 ohm inductor resistance gives Q = 1 at 0.5 GHz, so a long state's ladder shows
       55 - j23 ohm there and reflects before any switch does.
     - margin risk
     - The inductor keeps Q = 12 at 6 GHz, with half its resistance at DC and a skin-effect branch.
     - ``make review-inductor`` (Q at 0.5 and 6 GHz), sparams rows
   * - 3
     - Ron rises 1.6 to 1.9 times from tt to ss_hot in the kit's models. With 8 ohm switches the
       reference loss reaches 6.7 to 7.2 dB.
     - fails a row
     - Ron is budgeted at 1.8 times its tt value, 3.5 ohm at tt.
     - sparams row ``ref_insertion_loss`` at ss_hot and ss_cold, ``make review-switch``
   * - 4
     - A section cell that owned a full 125 fF at its output put an excess capacitance on every
       switch node and on rf_out, reflecting about 0.41 at 6 GHz.
     - fails a row
     - Each node's capacitance belongs to one cell. Rails own interior capacitors only, switch
       cells own their top-up MIMs, and each pin node has 62.5 fF.
     - sparams return-loss rows at tt, and the planted fault ``rail_mim_tenth``
   * - 5
     - The calibration ends (shunt Ron plus 50 ohm rppd) sat at 58 to 71 ohm, and their echoes with
       the DPDTs ripple the group delay by 2.8 to 6.8 ps in the bit-3 state while the period sees
       little of them.
     - fails a row
     - rppd is 50 ohm less the shunt's tt Ron, switches are 3.5 ohm, and every node is matched.
     - loop row ``bit_delay_accuracy`` at every corner
   * - 6
     - At ff_cold the reference loop reaches 5.0 to 5.5 GHz, so div_clk falls to 1.45 ns, below a
       1.6 ns constraint that a plain 10-bit increment needs in the slow library.
     - margin risk
     - The loop budget reaches 5.5 GHz, div_clk is constrained at 1.4 ns, and the window counter is
       a 2-bit prescaler ahead of a registered terminal count.
     - loop row ``function_corners`` at ff_cold, own row ``divider_6ghz`` and ``make review-divider``,
       and row ``flow_setup_slack`` (+0.094 ns at the slow corner on the routed sequencer)
   * - 7
     - A loop that never starts stops div_clk, so the settle never ends and cal stays high with both
       series switches off. A 1 mA drive gave 6 mV at the sense node against 3 to 5 mV of offset.
     - blocks the design
     - A watchdog drops cal and sets error when a state outlasts it (2048 clk cycles at first,
       4096 since finding 33). The drive is 4 mA.
     - row ``sequencer_bench`` (div_clk stopped in a settle, in a gate and from the start), loop
       row ``loop_startup``
   * - 8
     - A -3 dBm 2.4 GHz tone at rf_in couples through the two off series devices into the active
       arm, and the bit-3 loop near 2.2 GHz can lock to it.
     - margin risk
     - A shunt NMOS grounds each SPDT common node during calibration.
     - ``make review-loop-tone``
   * - 9
     - At enable the line and the threshold both sit at 0 V. With a 2 mV offset the comparator reads
       its input as high, the inverting drive stays off and no edge ever occurs, since the limiting
       stages leave little small-signal gain. The offset budget compared the offset with a running
       amplitude that does not exist yet at start-up, and no loop row drew mismatch.
     - blocks the design
     - The threshold is kicked above the resting line at enable, so the first decision turns the
       drive on whatever the offset sign, and then it tracks the input mean. The drive, the dump
       and clk_out share one conversion stage (finding 18). Ten of ten mismatch samples start both
       states at tt (``signoff sim signoff/borlag.toml startup --corner tt --samples 10``). Ten
       samples are drawn at every corner (the same command with ``--corner CORNER``), and the
       bench measures each sample's comparator offset in the same run. With the first comparator
       one sample died at ss_hot and ss_cold (-13.9 and -14.4 mV). Wider first pairs and a start
       window in which the threshold follows the input mean within 5 ns let all fifty samples start
       both states, with offsets of -2.6 to 9.5 mV of both signs at every corner.
     - own row ``loop_startup_mismatch`` (startup bench, 10 mismatch samples), loop row
       ``loop_startup`` at every corner
   * - 10
     - The echo budget took one reflection pair across one rail. At ss_hot in the bit-3 state all
       four switches ahead of the 100 ps rail echo against the output SPDT at 112.5 to 150 ps, with
       round-trip phases of 162 to 216 degrees near 2 GHz, so the echoes add to about 3.5 ps in the
       group delay while the period does not follow them.
     - fails a row
     - No budget line stands in for the sum. The bit delay is judged directly against the group
       delay at each state's own loop frequency at every corner, which carries every echo pair and
       the inductor loss.
     - loop row ``bit_delay_accuracy`` at every corner
   * - 11
     - The comparator cancels in a bit delay only if its delay is the same in both states, but its
       nearly linear first stages delay a 2.2 GHz loop more than a 4 GHz one. One 25 ps pole gives
       22.3 ps against 24.1 ps, so two such stages break the 2 ps row on their own.
     - fails a row
     - The linear stages are set well above the loop frequency, and the comparator block run prints
       its delay at both loop frequencies. The model must take comparator delay against amplitude
       and frequency (listed with the model, not built yet).
     - own rows ``comparator_frequency_delay`` (0.5 ps) and ``comparator_amplitude_delay`` (0.7 ps)
   * - 12
     - The sequencer runs in Verilator and draws nothing from the simulated supply, so the whole
       bench's calibration current leaves out the budgeted 1 mA of logic. A macro at 11.5 mA
       would pass while the IP takes 12.5 mA.
     - fails a row
     - ``idd_cal_ma`` is the simulated macro current plus an estimate of the sequencer's current
       from a Yosys netlist on the kit's cells and an OpenSTA power report at the calibration clock
       rates. The routed power replaces the estimate once the flow exists.
     - row ``calibration_current`` (``whole.idd_cal_ma``, with ``idd_logic_est_ma`` printed beside it)
   * - 13
     - clk_out came from a 6:1 inverter on one limiter output, which switches near 0.60 V while
       that output rests at 0.90 V and a fully switched stage reaches only about 0.59 V at tt.
       The divider would see no edge and every loop row would read zero.
     - blocks the design
     - clk_out is taken from the same mirror-loaded differential-to-single-ended stage and
       inverter that steer the drive, so it switches at the limiter's differential zero and
       toggles whenever the drive does.
     - loop row ``function_corners`` (the divider must give exactly one eighth of the loop in
       every state), comparator bench
   * - 14
     - One phase-to-group conversion constant per bit cannot follow the corners. Only about 2.5
       ps of the 100 ps bit's gap is the inductor model's dispersion, and the rest is echo
       ripple that follows Ron, so a tt constant leaves +0.48 ps at ss_hot and -0.83 ps at
       ff_cold before the comparator's own terms.
     - fails a row
     - No constant is applied yet. The loop bench prints, for every bit, the delay from the
       periods beside the group-delay difference at the bit state's own loop frequency, and the
       row judges the raw gap. A constant per bit, fixed before any loop run, is added only if
       the corners show it is needed.
     - loop row ``bit_delay_accuracy`` at every corner, with ``bit_*_loop_ps`` and
       ``bit_*_gd_ps`` printed
   * - 15
     - The limiter outputs rest near 0.89 V, but a PMOS steering pair under a 4 mA tail needs
       its gates at or below about 0.55 V at tt and 0.43 V at ss_hot. Source followers would
       cost about 2 mA and a pole.
     - margin risk
     - The steering gates are driven rail to rail by CMOS gates after a mirror-loaded conversion
       stage, so their level does not depend on the limiter's common mode.
     - own rows ``comparator_frequency_delay`` and ``calibration_current``
   * - 16
     - The model's one check against the transistors, state-15 group delay at 3 GHz, cannot see
       phase delay. An ideal-inductor ladder trimmed at 3 GHz passes it yet reads the bits about
       2.4% low after conversion.
     - margin risk
     - The model's inductors carry the same skin-effect branch as the transistor line's, and its
       loop is closed by the comparator's delay against swing and period from a block run at the
       same corner and sample, timed at the sense crossings. The model bench prints the bits from
       the model's own periods beside its group-delay bits. A row holding them against the loop
       bench is not built, and the model's table misses the dependence on the sense edge (bit 3
       at ss_hot reads 110.35 ps in the model and 117.10 ps in the loop bench).
     - row ``model_agreement`` at every corner, the model bench's printed bits, and planted fault
       ``rail_100_section_cap``
   * - 17
     - A window of N blocks with a registered compare ends on state N-2, so a 256-block gate on
       an 8-bit maximal LFSR needs state 254, and a terminal of state 255 is state 0 again. The
       full gate then silently becomes 8 cycles, which the gate_short whole bench cannot see.
       Clears to zero would also lock an XOR LFSR.
     - margin risk
     - The block counter is an 8-bit Galois LFSR with XNOR taps, so zero lies on its cycle. Its
       terminal states for 64, 1024 and 8 cycles come from a constant function, are compared
       into a register and are acted on through control flops decoded a cycle ahead.
     - row ``sequencer_bench``, whose bench counts div_clk cycles in every settle and gate
       (exactly 64 and 1024, or 8 and 8 with gate_short) on the model's loop periods
   * - 18
     - The first comparator could not start the loop. Its CMOS converters switched near 0.6 V,
       about 0.28 V below the limiter's common mode, so near balance the gain from sense to
       drive was zero, all three steering devices were off and the 4 mA source was starved.
     - blocks the design
     - The drive is steered about the limiter's differential zero through one mirror-loaded
       conversion stage. Its inverter drives the arm gates, a second inverter drives the dump
       and clk_out, so the arm and the dump are always complementary. A first version with a
       separate conversion pair for the dump died in one of ten mismatch samples.
     - loop row ``function_corners`` (all five states oscillate and divide exactly at tt), own
       row ``loop_startup_mismatch`` (ten of ten samples start at tt)
   * - 19
     - The static bench averaged 4 to 5 ns, before the gate resistors and the comparator's
       coupling networks settled, and printed 153 to 180 uA at 125 C.
     - false figure
     - The deck runs to 200 ns and prints two late windows, which agreed to 0.03% in the first runs.
       With the present comparator the figure at 125 C is 1.79 uA at tt and 7.11 uA at both ff
       corners, which misses the 5 uA stretch row, mostly through leakage of the disabled
       comparator (design notes).
     - stretch row ``static_current``
   * - 20
     - The whole bench printed a calibration current of 3.56 mA while no state completed and the
       drive was starved, so the row passed on a dead loop.
     - false pass
     - ``idd_cal_ma`` is printed only when all five states stored their counts in order.
       Otherwise the row has no figure and fails.
     - pytest cases ``dead_loop`` and ``stops_in_b2`` under tests/cases/whole
   * - 21
     - The divider bench stopped before its verdict at every corner, because vectors made after
       one transient were gone by the final print.
     - bench fault
     - The figures are kept in the const plot and printed at every corner. The divider divides
       exactly at 6 GHz at tt, ff_cold and ff_hot and at 5 GHz at the slow corners. The 6 GHz
       row is kept as written and listed as missed at ss_hot and ss_cold.
     - own row ``divider_6ghz``, ``make review-divider``
   * - 22
     - The delay of state 15 reads about 195 ps at 0.5 GHz against 187.8 ps at 3 GHz, and no
       figure reported the delay flatness over the band or the RMS error against 12.5 ps steps.
     - margin risk
     - None in the circuit yet. The sparams post prints ``delay_rms_error_ps`` and
       ``delay_flatness_ps`` beside its row figures, for the datasheet.
     - figures printed by the sparams bench (no row)
   * - 23
     - The loop oscillates where its phase condition holds, so its period measures phase delay
       while the row asks for group delay. With an idealised loop the gap was 2.1 to 3.7 ps over
       the corners.
     - fails a row
     - The bit delay from the periods is judged against the group-delay difference at the bit
       state's own loop frequency. No constant is applied yet (finding 14).
     - loop row ``bit_delay_accuracy`` at every corner
   * - 24
     - The stock OpenROAD flow missed the 1.4 ns div_clk constraint by 0.45 ns at the slow
       corner, through the binary block counter's increment, limit select and compare in one
       cycle.
     - fails a row
     - The LFSR block counter of finding 17. OpenSTA on the unrouted Yosys netlist at the slow
       corner with a 5% derate gives +0.23 ns, against -0.99 ns for the binary counter by the
       same method. The routed sequencer gives +0.10 ns on its worst div_clk register path at the
       slow corner, and the binary counter -0.040 ns.
     - rows ``flow_setup_slack`` and ``flow_hold_slack`` (``make flow``, timed one corner at a
       time), planted fault ``seq_binary_block_counter``
   * - 25
     - The configuration named the loop, startup and comparator benches, whose decks did not
       exist, and there was no README.
     - bench fault
     - The decks exist and the README opens the project.
     - every row that names those benches
   * - 26
     - The drawn cells have no room for a top-up MIM. In the line's capacitance-only extraction
       at tt the SPDT node reads 528 fF and the DPDT node 410 fF, against the 300 fF that the
       inductors were sized for.
     - fails a row
     - The inductors at each switch node are sized from the node's extracted value by
       L = Z0^2 (Ca + Cb) / 2. With every node raised to 500 fF of plain shunt capacitance and
       the inductors resized, the return loss at ss_hot was still 11.89 dB.
     - sparams rows ``input_return_loss``, ``output_return_loss`` and ``ref_insertion_loss`` at
       every corner with both cells extracted
   * - 27
     - The first drawn DPDT interleaved its four switches and ran stacked spines side by side,
       which coupled a to b by 74.5 fF, a2 to b by 80 fF and a to b2 by 64 fF. In the line the
       return loss fell to 6 dB, and with resized inductors one step went backwards.
     - fails a row
     - The four switches are one block placed four times in a ring, with each RF net a corner
       plate between two switches. The largest coupling between RF nets left is 33.2 fF, across
       an off switch.
     - sparams rows ``monotonic`` and the return-loss rows with the extracted DPDT, and
       ``signoff run signoff/dpdt.toml``
   * - 28
     - A per-bit constant from the model's phase criterion at tt would put bit 3 at 104.83 ps
       against 102.40 ps of group delay, 1.75 ps from what the transistor loop reads, and a tt
       constant leaves -1.5 to +3.5 ps over the corners.
     - fails a row
     - Each bit is corrected by a straight line in the stored reference period, fitted to the
       model's transient loop (edge crossings) at the five corners and fixed before any
       transistor loop run (``make correction``, datasheet "Reading the bit delays"). The
       sequencer reads the reference count at rd_sel 4. The line leaves up to 1.35 ps on bit 3
       at the slow corners in the model.
     - row ``bit_delay_accuracy`` (corrected gap, with the raw gap beside it): 0.23 ps at tt,
       6.77 ps at ss_hot, 2.60 ps at ss_cold, 0.97 ps at ff_cold and
       0.20 ps at ff_hot (``signoff sim signoff/borlag.toml loop --corner CORNER`` on commit 9ac3bb7); row ``calibrated_rms_error``
   * - 29
     - A loop held at 0.8 to 1.3 GHz by padding needs a comparator share with a corner spread of
       1.46, while the comparator's spreads 2.06 and any CMOS or RC padding tracks the same
       corners.
     - fails the plan's budget
     - The loop runs where the corners take it, and the correction follows the reference period.
     - loop bench frequencies: reference and bit-3 loops at 1.19 and 0.96 GHz at tt, 0.85 and 0.71 GHz at ss_hot, 0.91 and 0.76 GHz at ss_cold, 1.47 and 1.14 GHz at ff_cold, 1.40 and 1.10 GHz at ff_hot (``signoff sim signoff/borlag.toml loop --corner CORNER`` on commit 9ac3bb7)
   * - 30
     - A linear front end that lags the sense by much less than its edge is out of reach at
       15 mV in this kit, so the comparator's delay follows the sense edge of each state.
     - blocks the design
     - Not met. A settled comparator with an NMOS drive from a reference of 0.4 VDD over rppd was
       built and read worse (19.20 ps at ss_hot, five of ten samples not starting), and a 6 mA
       drive on the present chain failed a start-up sample at ss_hot (design notes). The
       comparator bench now drives the comparator with the loop's own reference and bit-3 sense
       waveforms at each corner.
     - row ``comparator_state_delay`` (pending with its figures), loop bench comparator share
   * - 31
     - A 25 ns coupling moves bit 3 against the reference by about 0.5 ps through its droop.
     - margin risk
     - Not built. A 100 ns coupling read 0.49 ps at tt and 6.32 ps at ss_hot on bit_delay_accuracy
       and started every sample at ss_hot, but with the window's clearing NMOS one ss_cold sample
       did not start (design notes). The coupling stays at 32 ns.
     - loop bench comparator share
   * - 32
     - cal followed busy and IDLE took start as a level, so after done or a watchdog error with
       start held high cal was low for one 5 ns cycle. The comparator's start window (100 kohm
       into 150 fF) was then still at 0.72 VDD and did not reopen, so a retry relied on the slow
       coupling alone.
     - margin risk
     - A calibration starts on the rising edge of start. After done or an error cal stays low for
       20 clk cycles (100 ns), and a start edge during that rest is held until it ends. In 100 ns
       the window's capacitor empties through its own 100 kohm (15 ns) to below 0.2% of VDD, so
       the window reopens. An NMOS that clears it for any gap was tried and not kept, since it
       changed the start-up of a slow-corner mismatch sample (design notes, "Slow coupling and a
       cleared start window on the four-pair chain").
     - row ``sequencer_bench`` (start held high, a start two cycles after done or after a
       timeout, and every cal-low gap of the run checked against 100 ns)
   * - 33
     - The watchdog of 2048 clk cycles (10.24 us) was shorter than a full-gate state of a slow
       but live loop, about 12.3 us with the bit-3 loop at 0.71 GHz at ss_hot. In the sequencer
       bench a loop of 1187.5 ps timed out in state b0.
     - fails a row
     - The watchdog is the sequencer's own constant, 4096 clk cycles for each state (20.5 us),
       sized from the slowest full-gate state at the slowest corner.
     - row ``sequencer_bench`` (a loop at 0.70 GHz completes, and a stopped loop drops cal exactly
       4096 cycles after its state began), planted fault ``seq_watchdog_2048``
   * - 34
     - The drawn through switch of the DPDT reads 12.24% over the schematic's Ron at ff_cold
       against the 10% row, after three drawn variants. About 0.34 ohm of wiring, half of it in
       contacts and vias, sits on a 2.79 ohm device, and each 0.01 ohm taken off costs 3 to 6 fF
       at the node.
     - misses an own row
     - None that holds both Ron and the node. The row is marked out of reach with the three
       drawn variants as its records, and stays printed as unmet at ff_cold.
     - row ``ron_drawn`` in ``signoff run signoff/dpdt.toml`` (met at tt, ss_hot, ss_cold and
       ff_hot)
   * - 35
     - The comparator's delay follows the state at the slow corners. In the loop at ss_hot its
       delay from the sense crossing its mean to the drive crossing its middle is 495.4 ps in
       the reference state and 505.9 ps in the bit-3 state, 10.5 ps of bit 3's 9.07 ps error,
       against 2.87 ps at tt.
     - fails a row
     - Measured in the loop bench for every state and split from the line's part. A comparator
       whose delay does not follow the state is not built (findings 30 and 31).
     - loop bench figures ``comparator_STATE_ps``, ``bit_BIT_comparator_ps``,
       ``bit_BIT_line_ps`` and ``comparator_share_ps``: comparator part of bit 3 2.89 ps at tt, 10.43 ps at ss_hot, 6.48 ps at ss_cold, 1.41 ps at ff_cold and 1.97 ps at ff_hot (``signoff sim signoff/borlag.toml loop --corner CORNER`` on commit 9ac3bb7)
   * - 36
     - The drawn line closed by a constant-delay comparator reads bit 3 up to about 2 ps from its
       group delay near 1 GHz, with a sign and size that follow the corner.
     - margin risk
     - The per-bit correction of finding 28, printed beside the raw gap.
     - loop bench ``raw_bit_error_ps`` and ``bit_error_ps``, model bench ``model_bit_BIT_ps`` and
       ``model_group_BIT_ps``
   * - 37
     - The line's drawn cells were simulated with each device's fingers merged into one ng
       instance, which read 189.12 ps for state 15, 4.10 dB of reference loss and a smallest step
       of 10.14 ps at tt, against 189.74 ps, 4.23 dB and 9.38 ps on Magic's own netlists. The
       merge also dropped ``pre_layout=0``.
     - fidelity
     - The kit's model sets each finger's outer fringe to 2e-16 / ng, so an ng=72 instance carries
       one finger's fringe in all (36.6 fF short on an off switch). The merge now writes each
       device as m copies of Magic's own finger, with every parameter Magic wrote, and gives
       Magic's S21 within 1e-9 dB.
     - pytest ``tests/test_pex_line.py`` (S21 of codes 0 and 15 at tt on both netlists, 0.02 dB and
       0.1 ps), ``make review-fingers``
   * - 38
     - A faster comparator alone would move the loop towards 2 GHz, where the line's gap and the
       divider get worse.
     - margin risk
     - The comparator keeps its delay, and the loop stays at 0.71 to 1.47 GHz over the states and corners.
     - loop bench frequencies (``signoff sim signoff/borlag.toml loop --corner CORNER`` on commit 9ac3bb7)
   * - 39
     - Enabled in the reference state and stepped to bit 3, two of 20 ss_hot samples (+10 mV)
       stopped as the input coupling settled.
     - fails a row
     - Filtered feedback of the mean output to the coupled gates.
     - row ``loop_startup_mismatch``, 20 samples
   * - 40
     - The schematic line read 9.11 dB of return loss at ss_cold: its cells lacked the drawn
       wiring that sized the inductors.
     - fails a row
     - Wire estimates on the schematic cells' RF nets in the line.
     - rows ``input_return_loss_schematic`` and ``output_return_loss_schematic``
   * - 41
     - The comparator noise deck of tt seed 11 stopped on a singular pivot inside a duty-feedback
       rppd, in Newton's first pass from zero.
     - fails a row
     - Each operating point of that deck starts with gmin stepping (noopiter).
     - row ``calibrated_rms_error``, 20 seeds
   * - 42
     - The datasheet gave the reference loss from the cells' capacitance-only extraction alone;
       with RC extraction it reads 6.86 dB at tt.
     - fidelity
     - The datasheet and README state the extraction and the RC figures.
     - datasheet, Drawn cells
