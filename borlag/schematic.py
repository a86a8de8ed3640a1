"""The line's schematic rows: a line bench run on the schematic DPDT and SPDT with their wire
estimates.

Run by signoff as a command bench, python3 -m borlag.schematic BENCH, for BENCH sparams or
p1db. signoff gives every deck bench the extracted switch cells, so this bench writes its own
deck: the kit header and the blocks of $SIGNOFF_NETLIST (inductors and rails), the schematic
cells from spice/spdt.spice and spice/dpdt.spice, and the body of benches/BENCH.sp with
line_wires set to 1, which puts the wire estimates of spice/ttd_line.spice on the cells' RF
nets. The bench's own measurement then reads what the deck wrote.
"""

import os
import re
import sys
from pathlib import Path

from borlag import model, post
from borlag.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_CELLS = ("spdt", "dpdt")
SCHEMATIC_BENCHES = ("sparams", "p1db")
WIRES_OFF = ".param line_wires = 0"
WIRES_ON = ".param line_wires = 1"


def measure(bench, folder):
    if bench not in SCHEMATIC_BENCHES:
        raise MeasurementError(f"no schematic form of bench '{bench}'")
    return post.measure(bench, folder)


def deck(bench, header, netlist, root=ROOT):
    """The bench's deck on schematic cells with wire estimates."""
    text = (Path(root) / "benches" / f"{bench}.sp").read_text()
    title, _, body = text.partition("\n")
    if body.count(WIRES_OFF) != 1:
        raise MeasurementError(f"benches/{bench}.sp must set '{WIRES_OFF}' once")
    if re.search(r"^\s*\.include\s+\S*(spdt|dpdt)\.spice", body, re.M | re.I):
        raise MeasurementError(f"benches/{bench}.sp includes a switch cell of its own")
    body = body.replace(WIRES_OFF, WIRES_ON).replace("$ROOT", str(root))
    lines = [f"{title.strip()}, schematic DPDT and SPDT with wire estimates",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(root) / 'spice' / (cell + '.spice')}" for cell in SCHEMATIC_CELLS]
    return "\n".join(lines) + "\n" + body


def run(bench, folder, header, netlist):
    model.ngspice(folder, f"{bench}_schematic", deck(bench, header, netlist))
    return measure(bench, folder)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m borlag.schematic BENCH", file=sys.stderr)
        return 2
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"schematic: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        values, notes = run(arguments[0], *(os.environ[name] for name in names))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post.report(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
