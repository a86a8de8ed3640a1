import pytest

from borlag import seq_bench, seq_reset
from borlag.data import MeasurementError

PREDICTION = {"period_ps": {"ref": 836.8, "b0": 861.8, "b1": 886.8, "b2": 936.8, "b3": 1036.8}}


@pytest.fixture
def folder(cases):
    return cases / "seq"


# LOOP PERIODS

def test_periods_in_state_order():
    table = {"b3": 1036.8, "b1": 886.8, "ref": 836.8, "b2": 936.8, "b0": 861.8}
    assert seq_bench.loop_periods({"period_ps": table}) == (836.8, 861.8, 886.8, 936.8, 1036.8)


@pytest.mark.parametrize("prediction", [
    {},
    None,
    {"period_ps": {"ref": 836.8, "b0": 861.8, "b1": 886.8, "b2": 936.8}},
    {"period_ps": {**PREDICTION["period_ps"], "b2": "nan"}},
    {"period_ps": {**PREDICTION["period_ps"], "b2": "fast"}},
    {"period_ps": {**PREDICTION["period_ps"], "ref": -836.8}},
    {"period_ps": {**PREDICTION["period_ps"], "b3": 1.0368e-9}},
    {"period_ps": {**PREDICTION["period_ps"], "b3": 1036.8e3}},
])
def test_bad_prediction_fails(prediction):
    with pytest.raises(MeasurementError):
        seq_bench.loop_periods(prediction)


@pytest.mark.parametrize("periods", [(836.8, 861.8, 886.8, 936.8, 1036.8), (1036.8, 936.8, 886.8, 861.8, 836.8)])
def test_slow_periods_stretch_the_longest_to_0p7_ghz(periods):
    slow = seq_bench.slow_periods(periods)
    assert max(slow) == pytest.approx(1e3 / 0.70)
    assert slow.index(max(slow)) == periods.index(max(periods))
    for period, stretched in zip(periods, slow):
        assert stretched / period == pytest.approx(1428.571 / 1036.8, rel=1e-5)


def test_slow_periods_never_shorten():
    periods = (1500.0, 1520.0, 1540.0, 1580.0, 1660.0)
    assert seq_bench.slow_periods(periods) == periods


def test_plusargs():
    words = seq_bench.plusargs((836.8, 861.8, 886.8, 936.8, 1036.8), (1153.0, 1187.5, 1221.9, 1290.8, 1428.6))
    assert words[0] == "+ref_ps=836.800"
    assert words[4] == "+b3_ps=1036.800"
    assert words[5] == "+slow_ref_ps=1153.000"
    assert words[9] == "+slow_b3_ps=1428.600"


# BENCH LOG

def test_passing_log(folder):
    failures, figures, failed = seq_bench.read_result((folder / "bench_pass.log").read_text())
    assert failures == 0
    assert failed == []
    assert figures["count_ref"] == 1371
    assert figures["count_b3"] == 1699
    assert figures["bit3_ps"] == pytest.approx(100.098)
    assert figures["watchdog_cycles"] == 4096
    assert figures["rest_cycles"] == 20


def test_failing_log(folder):
    failures, _, failed = seq_bench.read_result((folder / "bench_fail.log").read_text())
    assert failures == 55
    assert len(failed) == 55
    assert any("slow loop, full gate" in line for line in failed)


def replace_line(text, start, new):
    lines = [new if line.startswith(start) else line for line in text.splitlines()]
    return "\n".join(line for line in lines if line is not None)


@pytest.mark.parametrize("start, new", [
    ("failures", None),
    ("failures", "failures = many"),
    ("failures", "failures = -1"),
    ("failures", "failures = 2"),
    ("figure count_b0", "figure count_b0 = x"),
    ("figure count_b0", "figure count_b0 1412"),
])
def test_bad_log_fails(folder, start, new):
    text = replace_line((folder / "bench_pass.log").read_text(), start, new)
    with pytest.raises(MeasurementError):
        seq_bench.read_result(text)


def test_two_failures_lines_fail(folder):
    text = (folder / "bench_pass.log").read_text() + "\nfailures = 0\n"
    with pytest.raises(MeasurementError):
        seq_bench.read_result(text)


def test_failure_lines_must_match_the_count(folder):
    text = (folder / "bench_fail.log").read_text()
    lines = text.splitlines()
    lines.remove(next(line for line in lines if line.startswith("FAIL")))
    with pytest.raises(MeasurementError):
        seq_bench.read_result("\n".join(lines))


def test_missing_plusarg_stop_fails():
    text = "%Error: plusarg +b2_ps is missing\nAborting...\n"
    with pytest.raises(MeasurementError):
        seq_bench.read_result(text)


# RESET LOG

def test_reset_pass(folder):
    assert seq_reset.read_result((folder / "reset_pass.log").read_text()) == (0, 5, [])


def test_reset_unknown(folder):
    unknown_outputs, checks, lines = seq_reset.read_result((folder / "reset_unknown.log").read_text())
    assert unknown_outputs == 323
    assert checks == 5
    assert any("cal x" in line for line in lines)


@pytest.mark.parametrize("start, new", [
    ("unknown_outputs", None),
    ("unknown_outputs", "unknown_outputs = x"),
    ("unknown_outputs", "unknown_outputs = 3"),
    ("checks", None),
    ("checks", "checks = 0"),
])
def test_bad_reset_log_fails(folder, start, new):
    text = replace_line((folder / "reset_pass.log").read_text(), start, new)
    with pytest.raises(MeasurementError):
        seq_reset.read_result(text)


def test_reset_count_without_lines_fails(folder):
    text = replace_line((folder / "reset_unknown.log").read_text(), "unknown_outputs", "unknown_outputs = 0")
    with pytest.raises(MeasurementError):
        seq_reset.read_result(text)
