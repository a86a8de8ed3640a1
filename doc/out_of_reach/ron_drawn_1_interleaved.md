# DPDT Ron, first drawn cell: interleaved rows

- Layout: 24 rows of 12 fingers with the four switches interleaved over the height and the stacked
  spines side by side (`layout/dpdt.tcl` as of commit 1ef8ae2).
- Run: `signoff run signoff/dpdt.toml` and `signoff sim signoff/dpdt.toml ron --corner ff_cold`.
- Figure: the through switch read +11.87% over the schematic's Ron at ff_cold, against the 10%
  row. The through node read 676 fF at tt against 268 fF for the bare devices.
- Why it was left: the coupling between different RF nets (a to b 74.5 fF, a2 to b 80 fF, a to b2
  64 fF) dropped the line's return loss to 6 dB, and one step went backwards.
