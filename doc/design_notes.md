# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix taken. The
run that showed it is named with each one.

## Line

### Switch nodes above 250 fF
- Failed: with 3.5 ohm series devices (w = 186 um) the bare switch nodes measured 247 fF (SPDT
  common node with its selected arm) and 274 fF (DPDT through node) at tt, so no top-up MIM could
  hold them at the planned 250 fF (`signoff sim signoff/borlag.toml switch --corner tt`).
- Cause: a DPDT node carries one conducting and two off 186 um devices, and the SPDT node also
  carries the arm and common shunts.
- Fix: every switch node is designed to 300 fF. The SPDT top-up is 53 fF on its common node and
  the DPDT top-up 13 fF on each terminal. The inductors follow L = Z0^2 (Ca + Cb) / 2, so thru
  rails are 750 pH, rail transitions 531.25 pH and port inductors 453.125 pH. Relative delays do
  not change, since the thru rail grows with the transitions.

### Group delay of the inductor model
- Failed: the first inductor model, trimmed so that its phase inductance was l at 3 GHz, gave a
  state-15 delay of 185.2 ps at 3 GHz (sparams, tt).
- Cause: the inductance of the skin-effect branch falls with frequency, so the group inductance
  d(wL)/dw at 3 GHz was 0.974 l.
- Fix: the main inductor is 0.96 l, which puts the group inductance at l at 3 GHz with Q still
  12.0 at 6 GHz. The state-15 delay became 187.75 ps.

### Calibration termination spread
- Failed: the calibration termination (arm shunt Ron plus rppd) runs from 45.0 ohm at ff_cold to
  59.1 ohm at ss_hot, beyond the plan's 12% (`make review-switch`).
- Cause: the rppd corners alone move it by 10%, and the 8 ohm shunt's rise at ss_hot adds the rest.
- Fix: none yet. A larger shunt helps only at ss_hot and loads the arm node. Its effect on the
  bit delays is judged by the loop rows at every corner.

### ngspice file names in a loop
- Failed: the sparams deck built each file name as `$&code.dat` and ngspice read a variable named
  `code.dat`.
- Fix: the deck walks a list of file names with foreach.
