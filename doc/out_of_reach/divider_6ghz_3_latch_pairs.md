# Divider at 6 GHz at the slow corners, third cell: master-slave latch pairs

- Circuit: the first divide-by-2 as a static master-slave pair with transmission-gate latches,
  and as a C2MOS master-slave pair, each clocked by two local inverters after the NAND gate, with
  the same 7 um of gate on clk. The C2MOS latches were 2u/1u clocked and data devices, the local
  clock inverters 4.5u/1.5u and 3u/1u. Stages 2 and 3 were unchanged.
- Run: copies of the divider deck at 3.5 to 6 GHz at ss_hot, ss_cold and tt.
- Figure: the C2MOS pair divides by exactly eight up to 3.5 GHz at ss_hot and ss_cold (11 of 16
  edges at 4 GHz) and at 6 GHz at tt with 0.55 mA. The transmission-gate pair fails at 3.5 GHz.
  Both are below the present TSPC stage's 5 GHz.
- Why it is out of reach in CMOS at 1.08 V: a loaded inverter takes about 37 ps at ss_hot. The
  transmission-gate loop needs five such delays in a 167 ps period, and the C2MOS pair's second
  clock phase trails the first by one inverter, nearly half of the 83 ps half period. A
  complement through a matched pass gate cut the skew to 15 to 20 ps but loaded the gate output
  until the local clocks swung only 0.2 to 0.9 V. A current-mode stage with its own bias and a
  level restore is the route left, and it was not tried. The loops at the slow corners run below
  0.92 GHz (loop bench), so the 5 GHz that the TSPC stage divides there leaves a wide margin in use.
