# Divider at 6 GHz at the slow corners, first cell: NOR clock gate

- Circuit: the TSPC divide-by-8 behind a NOR clock gate with two PMOS in series in its pull-up
  (`spice/tspc_div8.spice` as of commit 570f56f).
- Run: a copy of the divider deck at ss_cold, driven through the comparator's clock stage.
- Figure: no division at 6 GHz at ss_cold. The gated clock peaked at 0.83 V of 1.08 V.
- Why it was left: the series pull-up drove the first stage's clock gates from an edge that is
  already slow at ss. A single NAND gate with the enable at its foot replaced it, which divides
  up to 5 GHz at ss_hot and ss_cold (`make review-divider`).
