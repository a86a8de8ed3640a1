"""Add the EXTBlock that Magic leaves off its rppd resistors."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18   # Rppd.d


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    # Magic names each rppd it generates rppd_<suffix>, and draws its body in that subcell.
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        box = db.Region(cell.begin_shapes_rec(poly)).bbox()
        if box.empty():
            sys.exit(f"extblock: {cell.name} has no GatPoly")
        cell.shapes(block).insert(box.enlarged(grow, grow))

    layout.write(target)
    print(f"extblock: {len(resistors)} rppd cells in {source}")


if __name__ == "__main__":
    main(*sys.argv[1:])
