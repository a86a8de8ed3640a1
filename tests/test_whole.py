import pytest

from borlag import whole
from borlag.data import MeasurementError

VDD = 1.2


@pytest.fixture
def folder(cases):
    return cases / "whole"


def measure(folder, case, logic="power.txt", routed="routed_power.txt"):
    return whole.measure(folder / case, VDD, folder / logic, folder / routed)


@pytest.fixture
def built(folder, monkeypatch):
    """main() reads the case folder's reports and builds nothing."""
    monkeypatch.setattr(whole, "bring_up_to_date", lambda run: None)
    monkeypatch.setattr(whole, "LOGIC_ESTIMATE", folder / "power.txt")
    monkeypatch.setattr(whole, "LOGIC_ROUTED", folder / "routed_power.txt")


def test_known_run(folder):
    values, notes = measure(folder, "known")
    assert values["cal_states"] == 5
    assert notes == []
    assert values["idd_analog_ma"] == pytest.approx(8.0, abs=0.01)
    assert values["idd_logic_est_ma"] == pytest.approx(1.25)
    assert values["idd_logic_routed_ma"] == pytest.approx(2.5)
    assert values["idd_cal_ma"] == pytest.approx(10.5, abs=0.01)
    assert values["count_ref_expected"] == pytest.approx(8 * 2.667 / 5, abs=1e-3)
    assert values["count_b3_expected"] == pytest.approx(8 * 4.267 / 5, abs=1e-3)
    assert [values[f"count_{state}"] for state in whole.STATES] == [4, 5, 5, 6, 7]


def test_count_within_one_is_taken(folder):
    values, _ = measure(folder, "off_by_one")
    assert values["cal_states"] == 5
    assert values["count_b1"] == 4


@pytest.mark.parametrize("case, state", [("off_by_two", "ref"), ("short_by_two", "b3")])
def test_count_off_by_two_is_rejected(folder, case, state):
    values, notes = measure(folder, case)
    assert values["cal_states"] == 4
    assert any(f"state {state} counts" in note for note in notes)


@pytest.mark.parametrize("case, completed", [("dead_loop", 0), ("stops_in_b2", 3)])
def test_unfinished_calibration_gives_no_current(folder, case, completed):
    values, notes = measure(folder, case)
    assert values["cal_states"] == completed
    assert "idd_cal_ma" not in values
    assert any(note.startswith("idd_cal_ma is not given") for note in notes)


def test_count_off_by_two_keeps_current(folder):
    values, _ = measure(folder, "off_by_two")
    assert values["idd_cal_ma"] == pytest.approx(10.5, abs=0.01)


@pytest.mark.parametrize("case", ["garbled", "half_bits", "cal_twice", "absent"])
def test_bad_runs_fail(folder, case):
    with pytest.raises(MeasurementError):
        measure(folder, case)


@pytest.mark.parametrize("logic", ["absent.txt", "power_missing_line.txt"])
def test_missing_logic_estimate_fails(folder, logic):
    with pytest.raises(MeasurementError):
        measure(folder, "known", logic)


@pytest.mark.parametrize("routed", ["absent.txt", "routed_power_garbled.txt", "power.txt"])
def test_missing_routed_logic_fails(folder, routed):
    with pytest.raises(MeasurementError):
        measure(folder, "known", routed=routed)


def test_main_prints_figures(folder, built, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "known"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert whole.main() == 0
    assert "cal_states = 5" in capsys.readouterr().out.splitlines()


def test_main_leaves_out_current_of_dead_loop(folder, built, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "dead_loop"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert whole.main() == 0
    output = capsys.readouterr()
    assert "cal_states = 0" in output.out.splitlines()
    assert "idd_cal_ma" not in output.out
    assert "note: idd_cal_ma is not given" in output.err


def test_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert whole.main() != 0
    assert "error" in capsys.readouterr().err


def test_main_fails_when_the_flow_fails(folder, built, monkeypatch, capsys):
    def failed(run):
        raise MeasurementError("make flow failed")

    monkeypatch.setattr(whole, "bring_up_to_date", failed)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "known"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert whole.main() != 0
    assert "make flow failed" in capsys.readouterr().err
