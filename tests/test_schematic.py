import pytest

from borlag import schematic
from borlag.data import MeasurementError


@pytest.mark.parametrize("bench", ["sparams", "p1db"])
def test_deck_runs_the_bench_on_schematic_cells_with_wire_estimates(bench):
    text = schematic.deck(bench, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    for cell in ("spdt", "dpdt"):
        assert f".include {schematic.ROOT / 'spice' / (cell + '.spice')}" in lines
    assert schematic.WIRES_ON in lines and schematic.WIRES_OFF not in text
    assert "$ROOT" not in text
    lines_of_the_line = [line for line in lines if line.startswith("X") and " ttd_line" in line]
    assert lines_of_the_line and all(line.endswith("ttd_line wires={line_wires}") for line in lines_of_the_line)


def test_a_deck_without_the_wire_switch_is_refused(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sparams.sp").write_text("title\n.include $ROOT/spice/ttd_line.spice\n.end\n")
    with pytest.raises(MeasurementError, match="line_wires"):
        schematic.deck("sparams", "h", "n", root=tmp_path)


def test_a_deck_with_its_own_switch_cell_is_refused(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "p1db.sp").write_text(
        "title\n.param line_wires = 0\n.include $ROOT/spice/spdt.spice\n.end\n")
    with pytest.raises(MeasurementError, match="switch cell"):
        schematic.deck("p1db", "h", "n", root=tmp_path)


def test_an_unknown_bench_has_no_schematic_form(tmp_path):
    with pytest.raises(MeasurementError):
        schematic.measure("loop", tmp_path)
