# DPDT Ron, third drawn cell: ring of four switches, one pair of rows

- Layout: the same ring, each switch one 36-finger pair with the drain bus between the rows and
  gates joined by poly strips (`layout/dpdt.tcl` as of commit 411a5e3), then with contacts at 90%
  coverage and Metal2 to Metal5 buses and combs (commit 41ae10e, the cell in use).
- Run: `signoff run signoff/dpdt.toml`, every corner.
- Figure: +9.73% at tt, +6.38% at ss_hot, +8.23% at ss_cold, +8.81% at ff_hot and +12.24% at
  ff_cold, against the 10% row. At 70% contact coverage tt read +11.3% with 403 fF at the node.
- Why it is out of reach: the wiring adds about 0.34 ohm at every corner, half of it in contacts
  and vias (Magic gives 17 ohm per diffusion contact and 9 ohm per via cut), which is 12% of the
  2.79 ohm device at ff_cold. Around this layout each 0.01 ohm less costs 3 to 6 fF at the switch
  node, which the line's return loss and step size cannot absorb.
