Design review
=============

The plan was reviewed twice by reading, against the specification and the locked rows, before any
circuit existed. Each finding below gives the failing case, its severity, the fix taken into the
design, and the test or run that covers it. Findings 1 to 8 come from the first review and were
folded into the plan before the blocks were drawn up. Findings 9 to 12 come from the second review
and are entered with the fix taken into the design. Their covering rows exist in the sign-off
configuration, but the comparator, loop and startup benches have not run yet, so none of
findings 9 to 12 is shown closed by a run.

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
     - loop row ``function_corners`` at ff_cold, own row ``divider_6ghz`` and ``make review-divider``;
       flow slack is not built yet (pending)
   * - 7
     - A loop that never starts stops div_clk, so the settle never ends and cal stays high with both
       series switches off. A 1 mA drive gave 6 mV at the sense node against 3 to 5 mV of offset.
     - blocks the design
     - A watchdog of 2048 clk cycles per state drops cal and sets error. The drive is 4 mA.
     - ``make seq-test`` (div_clk stopped during a state), loop row ``loop_startup``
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
       drive on whatever the offset sign, and then it tracks the input mean.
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
