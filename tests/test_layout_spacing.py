"""Wide-line spacing of the drawn cells' lower metals (rules M1.e, M1.f, Mn.e and Mn.f).

Each rule asks for a larger space beside a line wider than a given width, over a parallel run
longer than a given length. The rule values are read from the kit's KLayout rule table. The
separation is measured with shielding off, so that a wide line's own edges do not hide its
neighbour: the kit's deck, which keeps shielding on, does not report these rules between
two lines that are both wide.
"""
import json
import os
from pathlib import Path

import pytest

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("spdt", "dpdt")
# layer number, rule name, rule-table prefix
METALS = ((8, "M1", "M1"), (10, "M2", "Mn"), (30, "M3", "Mn"), (50, "M4", "Mn"), (67, "M5", "Mn"))


@pytest.fixture(scope="module")
def rules():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = (Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")
    assert path.is_file(), f"no rule table at {path}"
    return json.loads(path.read_text())["drc_rules"]


@pytest.fixture(scope="module")
def layouts():
    read = {}
    for cell in CELLS:
        path = ROOT / "build" / "layout" / f"{cell}.gds"
        assert path.is_file(), f"{path} is missing (make layout)"
        read[cell] = kdb.Layout()
        read[cell].read(str(path))
    return read


def wide_line_misses(ly, layer, space, width, run):
    """Edge pairs closer than space beside a part wider than width, over more than run (um)."""
    dbu = ly.dbu
    metal = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(layer, 0))).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, kdb.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    return [pair.to_dtype(dbu) for pair in pairs.each()]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("layer,name,prefix", METALS)
@pytest.mark.parametrize("suffix", ("e", "f"))
def test_wide_line_space(rules, layouts, cell, layer, name, prefix, suffix):
    key = f"{prefix}_{suffix}"
    space, width, run = (float(rules[key]), float(rules[f"{key}_w"]), float(rules[f"{key}_cr"]))
    misses = wide_line_misses(layouts[cell], layer, space, width, run)
    assert not misses, (f"{cell} {name}.{suffix}: {len(misses)} spaces under {space} um beside "
                        f"a line wider than {width} um over more than {run} um: {misses[:4]}")


def test_finds_a_narrow_gap_between_wide_lines(rules):
    """Two 1 um lines 0.21 um apart over 8 um: Mn.e's 0.24 um is missed."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("gap")
    m3 = ly.layer(30, 0)
    top.shapes(m3).insert(kdb.DBox(0.0, 0.0, 8.0, 1.0))
    top.shapes(m3).insert(kdb.DBox(0.0, 1.21, 8.0, 2.21))
    misses = wide_line_misses(ly, 30, rules["Mn_e"], rules["Mn_e_w"], rules["Mn_e_cr"])
    assert misses
    top.shapes(m3).clear()
    top.shapes(m3).insert(kdb.DBox(0.0, 0.0, 8.0, 1.0))
    top.shapes(m3).insert(kdb.DBox(0.0, 1.24, 8.0, 2.24))
    assert not wide_line_misses(ly, 30, rules["Mn_e"], rules["Mn_e_w"], rules["Mn_e_cr"])
