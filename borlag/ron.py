"""Series on-resistance and node capacitance of a drawn switch cell against its schematic, and
the SPDT's calibration termination.

Run by signoff as a command bench with cell = CELL. The drawn cell comes from
$SIGNOFF_NETLIST, and the schematic is read from spice/CELL.spice under another name, so
both are simulated in one deck at the same corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# TEST FIXTURES
# Each places the cell twice, one copy with its series switch driven between two sources
# for Ron at 10 MHz, the other driven at one end with the far end open for the node
# capacitance at 3 GHz, where the gate resistors already float the gates.
FIXTURES = {
    "dpdt": """
X{tag}r a{tag}r b{tag}r p{tag}r q{tag}r x{tag}r vdd 0 {cell}
Rx{tag}r x{tag}r 0 1k
Va{tag}r a{tag}r 0 dc 0 ac 1
Vp{tag}r p{tag}r 0 dc 0
Rb{tag}r b{tag}r 0 50
Rq{tag}r q{tag}r 0 50
X{tag}c a{tag}c b{tag}c p{tag}c q{tag}c x{tag}c vdd 0 {cell}
Rx{tag}c x{tag}c 0 1k
Va{tag}c a{tag}c 0 dc 0 ac 1
Rb{tag}c b{tag}c 0 50
Rq{tag}c q{tag}c 0 50
""",
    "spdt": """
X{tag}r c{tag}r a{tag}r b{tag}r ta{tag}r tb{tag}r s{tag}r k{tag}r vdd 0 {cell}
Rs{tag}r s{tag}r 0 1k
Rk{tag}r k{tag}r 0 1k
Vc{tag}r c{tag}r 0 dc 0 ac 1
Va{tag}r a{tag}r 0 dc 0
X{tag}c c{tag}c a{tag}c b{tag}c ta{tag}c tb{tag}c s{tag}c k{tag}c vdd 0 {cell}
Rs{tag}c s{tag}c 0 1k
Rk{tag}c k{tag}c 0 1k
Vc{tag}c c{tag}c 0 dc 0 ac 1
""",
}

# The SPDT's calibration termination, seen at a with cal high and c held at 50 ohm.
TERMINATIONS = {
    "spdt": """
X{tag}t c{tag}t a{tag}t b{tag}t ta{tag}t tb{tag}t s{tag}t k{tag}t vdd 0 {cell}
Rs{tag}t s{tag}t 0 1k
Rk{tag}t k{tag}t vdd 1k
Va{tag}t a{tag}t 0 dc 0 ac 1
Rc{tag}t c{tag}t 0 50
""",
}
RON_SOURCE = {"dpdt": "Vp{tag}r", "spdt": "Va{tag}r"}
NODE_SOURCE = {"dpdt": "Va{tag}c", "spdt": "Vc{tag}c"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"ron: {name} is not set")
    return value


def schematic(cell):
    text = Path(f"spice/{cell}.spice").read_text()
    return re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_schematic", text, flags=re.M | re.I)


def deck(cell, header, netlist, vdd):
    lines = [f"{cell} series Ron and node capacitance, drawn and schematic",
             f".include {header}", f".include {netlist}", schematic(cell),
             f"Vdd vdd 0 {vdd}"]
    measures = []
    for tag, name in (("l", cell), ("s", f"{cell}_schematic")):
        lines.append(FIXTURES[cell].format(tag=tag, cell=name))
        view = "layout" if tag == "l" else "schematic"
        ron = RON_SOURCE[cell].format(tag=tag)
        node = NODE_SOURCE[cell].format(tag=tag)
        measures += [f"let ron_{tag} = 1 / real(i({ron}))",
                     f"let cnode_{tag} = -imag(i({node})) / (2 * pi * frequency) * 1e15",
                     f"meas ac ron_{view}_ohm find ron_{tag} at=1e7",
                     f"meas ac cnode_{view}_ff find cnode_{tag} at=3e9"]
        if cell in TERMINATIONS:
            lines.append(TERMINATIONS[cell].format(tag=tag, cell=name))
            measures += [f"let rterm_{tag} = -1 / real(i(Va{tag}t))",
                         f"meas ac rterm_{view}_ohm find rterm_{tag} at=1e7"]
    lines += [".control", "set num_threads=1", "ac dec 20 1e6 1e10", *measures,
              "let ron_change_pct = 100 * (ron_layout_ohm / ron_schematic_ohm - 1)",
              "let cnode_change_pct = 100 * (cnode_layout_ff / cnode_schematic_ff - 1)",
              "print ron_change_pct cnode_change_pct", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(cell):
    if cell not in FIXTURES:
        sys.exit(f"ron: no fixture for {cell}")
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(cell, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                environment("SIGNOFF_VDD"))
    (folder / "ron.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ron.log").write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    wanted = ("ron_layout_ohm", "ron_schematic_ohm", "cnode_layout_ff", "cnode_schematic_ff",
              "ron_change_pct", "cnode_change_pct")
    if cell in TERMINATIONS:
        wanted += ("rterm_layout_ohm", "rterm_schematic_ohm")
    missing = [name for name in wanted if name not in figures]
    if run.returncode or missing or re.search(r"^Error|error:", run.stdout + run.stderr, re.M):
        sys.exit(f"ron: ngspice failed or printed no {', '.join(missing) or 'error-free run'} (see ron.log)")
    for name in wanted:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
