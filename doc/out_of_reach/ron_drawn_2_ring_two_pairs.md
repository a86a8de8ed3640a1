# DPDT Ron, second drawn cell: ring of four switches, two pairs of rows

- Layout: one switch block placed four times in a ring (a, Maa, a2, Mba, b, Mbb, b2, Mab) with
  each RF net a corner plate, each switch as 18-finger rows in two pairs with 1.44 um buses
  (`layout/dpdt.tcl` as of commit 5d8ac61).
- Run: `signoff sim signoff/dpdt.toml ron --corner tt`.
- Figure: the through switch read +13.2% over the schematic's Ron at tt, against the 10% row.
- Why it was left: the two pairs doubled the bus length between the rows and the corner plates.
