# Divider at 6 GHz at the slow corners, second cell: TSPC first stage resized

- Circuit: the NAND clock gate and TSPC first stage of commit 64660fb, the cell in use, with
  about 70 size sets of the first stage searched at ss_hot and ss_cold.
- Run: `make review-divider`, and copies of the divider deck at 5, 5.5 and 6 GHz.
- Figure: exact division up to 5 GHz at ss_hot and ss_cold, none at 5.5 GHz, for every size set.
- Why it was left: at ss the comparator-sized clock inverter and the TSPC first stage each take
  most of an 83 ps half period, so the first stage settles with q1 near mid-rail.
