import shutil

import pytest

from borlag import flow
from borlag.data import MeasurementError


@pytest.fixture
def folder(cases):
    return cases / "flow"


def collected(folder, case, tmp_path):
    work = tmp_path / case
    shutil.copytree(folder / case, work)
    return flow.collect(work), work


# CORNER REPORTS

def test_known_corner(folder):
    figures = flow.read_figures(folder / "known" / "corner_slow.txt", flow.CORNER_FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(0.0719)
    assert figures["hold_slack_ns"] == pytest.approx(0.1832)
    assert figures["cells"] == 809
    assert figures["antenna_violations"] == 0


@pytest.mark.parametrize("case", ["corner_garbled.txt", "corner_missing_line.txt", "corner_twice.txt",
                                  "corner_nan.txt", "corner_no_path.txt", "corner_fractional_count.txt",
                                  "power.txt", "absent.txt"])
def test_bad_corner_report_fails(folder, case):
    with pytest.raises(MeasurementError):
        flow.read_figures(folder / case, flow.CORNER_FIGURES)


# WORST OVER CORNERS

def test_worst_in_both_orders():
    assert flow.worst({"slow": {"x": -0.2}, "fast": {"x": 0.3}}, "x") == -0.2
    assert flow.worst({"slow": {"x": 0.3}, "fast": {"x": -0.2}}, "x") == -0.2


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        flow.worst({}, "x")


def test_collect_slow_setup_and_fast_hold(folder, tmp_path):
    figures, work = collected(folder, "known", tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(0.0719)
    assert figures["hold_slack_ns"] == pytest.approx(0.1138)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.6242)
    assert figures["route_violations"] == 0
    assert flow.read_figures(work / "figures.txt", flow.FIGURES)["hold_slack_slow_ns"] == pytest.approx(0.1832)


def test_collect_fast_setup_and_slow_hold(folder, tmp_path):
    figures, _ = collected(folder, "swapped", tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(-0.021)
    assert figures["hold_slack_ns"] == pytest.approx(0.013)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 2


def test_collect_without_drc_report_fails(folder, tmp_path):
    with pytest.raises(MeasurementError):
        collected(folder, "no_drc_report", tmp_path)


def test_collect_with_layouts_that_differ_fails(folder, tmp_path):
    work = tmp_path / "known"
    shutil.copytree(folder / "known", work)
    shutil.copy(folder / "known_other_cells_fast.txt", work / "corner_fast.txt")
    with pytest.raises(MeasurementError):
        flow.collect(work)


def test_collect_without_a_corner_fails(folder, tmp_path):
    work = tmp_path / "known"
    shutil.copytree(folder / "known", work)
    (work / "corner_fast.txt").unlink()
    with pytest.raises(MeasurementError):
        flow.collect(work)


# RESULTS

def test_results_of_a_collected_run(folder, tmp_path):
    _, work = collected(folder, "known", tmp_path)
    shutil.copy(folder / "power.txt", work / "power.txt")
    figures, routed = flow.read_results(work)
    assert figures["setup_slack_ns"] == pytest.approx(0.0719)
    assert routed == pytest.approx(2.7881)


def test_results_whose_worst_is_not_the_worst_fail(folder):
    with pytest.raises(MeasurementError):
        flow.read_results(folder / "not_worst")


# ROUTED POWER

def test_routed_logic(folder):
    assert flow.read_routed_logic(folder / "power.txt") == pytest.approx(2.7881)


@pytest.mark.parametrize("case", ["power_garbled.txt", "power_missing_line.txt", "power_zero.txt", "absent.txt",
                                  "corner_garbled.txt"])
def test_bad_power_report_fails(folder, case):
    with pytest.raises(MeasurementError):
        flow.read_routed_logic(folder / case)


# BENCH

def test_bench_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1


def test_collect_command_fails_on_a_bad_folder(folder, capsys):
    assert flow.main(["collect", str(folder / "no_drc_report")]) == 1
