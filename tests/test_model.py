import numpy as np
import pytest

from borlag import model
from borlag.data import MeasurementError

STEP = 1e-12


def trapezoid(time, period, edge, start=0.0, low=-1.0, high=1.0):
    """A square wave that rises at start + k period and falls half a period later, with linear edges."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def loop_waves(period=800e-12, delay=300e-12, length=12e-9):
    """A sense square of 60 mV and the inverted drive that answers it `delay` later."""
    time = np.arange(0, length, STEP)
    sense = 0.03 * trapezoid(time, period, 40e-12)
    # The sense crosses its mean halfway up its edge, the drive halfway down its own.
    drive = -trapezoid(time, period, 40e-12, start=delay)
    return time, sense, drive


# CROSSINGS

def test_crossings_of_a_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert model.crossings(time, value, 0.5, True) == pytest.approx([0.25, 2.25])
    assert model.crossings(time, value, 0.5, False) == pytest.approx([1.75])


def test_crossings_need_matching_lengths():
    with pytest.raises(MeasurementError):
        model.crossings([0.0, 1.0], [0.0], 0.5, True)


def test_edge_time_of_a_linear_edge():
    time = np.arange(0, 4e-9, STEP)
    value = trapezoid(time, 1e-9, 50e-12)
    assert model.edge_time(time, value, 0.2e-9, 3.2e-9) == pytest.approx(30e-12, abs=0.2e-12)


def test_edge_time_of_a_flat_line_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasurementError):
        model.edge_time(time, np.zeros_like(time), 0, 1e-9)


# DELAY AND LOOP PERIOD

def test_delay_of_an_inverted_answer():
    time, sense, drive = loop_waves(delay=300e-12)
    assert model.delays(time, sense, drive, 2e-9, 10e-9) == pytest.approx(300e-12, abs=0.2e-12)


def test_delay_pairs_the_opposite_edge():
    # A drive that follows the sense without inversion is answered half a period later.
    time, sense, drive = loop_waves(period=800e-12, delay=300e-12)
    assert model.delays(time, sense, -drive, 2e-9, 10e-9) == pytest.approx(700e-12, abs=0.2e-12)


def test_delay_longer_than_half_a_period():
    time, sense, drive = loop_waves(period=800e-12, delay=450e-12)
    assert model.delays(time, sense, drive, 2e-9, 10e-9) == pytest.approx(450e-12, abs=0.2e-12)


def test_loop_figures_of_a_known_loop():
    time, sense, drive = loop_waves(period=830e-12, delay=320e-12)
    figures = model.loop_figures(time, sense, drive, 1e-9)
    assert figures["period"] == pytest.approx(830e-12, abs=0.05e-12)
    assert figures["swing"] == pytest.approx(0.06, rel=1e-3)
    assert figures["delay"] == pytest.approx(320e-12, abs=0.2e-12)


def test_loop_that_stops_fails():
    time, sense, drive = loop_waves()
    sense = np.where(time < 3e-9, sense, 0.03)
    with pytest.raises(MeasurementError):
        model.loop_figures(time, sense, drive, 1e-9)


# DELAY TABLE

TABLE = [(0.036, 800e-12, 327e-12), (0.072, 800e-12, 317e-12),
         (0.072, 1100e-12, 319e-12), (0.036, 1100e-12, 331e-12)]


def test_interpolation_hits_the_table():
    for swing, period, delay in TABLE:
        assert model.interpolate_delay(TABLE, swing, period) == pytest.approx(delay, abs=1e-15)


def test_interpolation_is_linear_in_log_swing_and_period():
    middle = float(np.sqrt(0.036 * 0.072))
    assert model.interpolate_delay(TABLE, middle, 800e-12) == pytest.approx(322e-12, abs=1e-15)
    assert model.interpolate_delay(TABLE, 0.072, 950e-12) == pytest.approx(318e-12, abs=1e-15)
    assert model.interpolate_delay(TABLE, 0.144, 800e-12) == pytest.approx(307e-12, abs=1e-15)


def test_interpolation_ignores_the_order_of_the_table():
    assert model.interpolate_delay(TABLE[::-1], 0.05, 900e-12) == pytest.approx(
        model.interpolate_delay(TABLE, 0.05, 900e-12), abs=1e-16)


@pytest.mark.parametrize("table", [TABLE[:3], [(0.036, 800e-12, 3e-10)] * 4,
                                   [(0.036, 800e-12, 3e-10), (0.036, 800e-12, 3e-10),
                                    (0.072, 1100e-12, 3e-10), (0.036, 1100e-12, 3e-10)]])
def test_interpolation_of_a_broken_table_fails(table):
    with pytest.raises(MeasurementError):
        model.interpolate_delay(table, 0.05, 900e-12)


# PARSING

def test_parse_figures():
    text = "Circuit: x\nron_spdt_ohm = 3.4779976749e+00\n  tap = 0.8394\n"
    assert model.parse_figures(text, ("ron_spdt_ohm", "tap")) == {"ron_spdt_ohm": 3.4779976749, "tap": 0.8394}


@pytest.mark.parametrize("text", ["", "ron_spdt_ohm = 5.3e-13,0.0e+00\n", "ron_spdt_ohm = nan\n"])
def test_missing_or_complex_figure_fails(text):
    with pytest.raises(MeasurementError):
        model.parse_figures(text, ("ron_spdt_ohm",))


def test_design_capacitances_of_the_line():
    values = model.design_capacitances(model.LINE.read_text())
    assert values["cspdt"] == pytest.approx(528e-15)
    assert values["cdpdt"] == pytest.approx(410e-15)


def test_design_capacitance_missing_fails():
    with pytest.raises(MeasurementError):
        model.design_capacitances(".param cspdt=528f\n")


def test_read_waveforms_drops_repeated_times(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n1e-12 5 1e-12 6\n2e-12 7 2e-12 8\n")
    time, (first, second) = model.read_waveforms(path, 2)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [1, 3, 7] and list(second) == [2, 4, 8]


def test_read_waveforms_garbled_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1 0 2\n1e-12 3 1e-12\n")
    with pytest.raises(MeasurementError):
        model.read_waveforms(path, 2)


# DECODE AND PATH

def test_decode():
    assert model.decode(0) == {"in_sel": 1, "out_sel": 1, "x1": 0, "x2": 0, "x3": 0}
    assert model.decode(1) == {"in_sel": 0, "out_sel": 1, "x1": 1, "x2": 0, "x3": 0}
    assert model.decode(8) == {"in_sel": 1, "out_sel": 0, "x1": 0, "x2": 0, "x3": 1}
    assert model.decode(15) == {"in_sel": 0, "out_sel": 0, "x1": 0, "x2": 0, "x3": 0}


PARTS = {"cspdt": 528e-15, "cdpdt": 410e-15, "c_section_ff": 125.0, "c_pin_ff": 62.5,
         "ron_spdt_ohm": 3.5, "ron_dpdt_ohm": 3.6, "cnode_spdt_ff": 530.0, "cnode_dpdt_ff": 410.0,
         "rterm_end_ohm": 50.6, "cnode_end_ff": 261.0}


def test_path_picks_the_rails_of_the_code():
    rails = [line.split()[4] for line in model.path("t", 9, PARTS, "rf") if line.startswith("Xr")]
    assert rails == ["model_rail_12p5", "model_rail_thru", "model_rail_thru", "model_rail_100"]


def test_calibration_path_has_ends_and_no_spdt():
    lines = model.path("t", 0, PARTS, "cal")
    assert sum(line.startswith("NE") for line in lines) == 2
    assert not any(line.startswith(("NSin", "NSout", "NL")) for line in lines)
    assert sum(line.startswith("NSd") for line in lines) == 3


def test_table_periods_follow_the_probe():
    short, long = model.table_periods(300e-12)
    assert short == pytest.approx(800e-12)
    assert long == pytest.approx(1120e-12)
    assert model.table_periods(450e-12)[0] > short


def test_stimulus_keeps_its_mean():
    steps, stop = model.stimulus_steps(model.table_periods(320e-12))
    assert [step[1] for step in steps] == sorted(step[1] for step in steps)
    time = np.arange(0, stop, STEP)
    points = np.array(model.stimulus_points(steps))
    value = np.interp(time, points[:, 0], points[:, 1])
    for start, period, amplitude in steps:
        inside = (time >= start + period) & (time < start + 2 * period)
        assert np.mean(value[inside]) == pytest.approx(0, abs=0.02 * amplitude)
        assert value[inside].max() == pytest.approx(amplitude)


def test_table_of_a_comparator_that_keeps_up():
    time, sense, drive = loop_waves(period=800e-12, delay=300e-12)
    steps = [(2e-9, 800e-12, 18), (4e-9, 800e-12, 48)]
    figures = model.comparator_figures(time, sense, drive, steps)
    assert [entry[2] for entry in figures["table"]] == pytest.approx([300e-12, 300e-12], abs=0.2e-12)


def test_table_of_a_comparator_that_misses_edges_fails():
    time, sense, drive = loop_waves(period=800e-12, delay=450e-12)
    with pytest.raises(MeasurementError):
        model.comparator_figures(time, sense, drive, [(2e-9, 800e-12, 18)])
