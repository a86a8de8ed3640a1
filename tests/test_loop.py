import numpy as np
import pytest

from borlag import correction, loop
from borlag.data import MeasurementError
from borlag.model import edge_time

VDD = 1.2
STEP = 1e-12
START = 1e-9
COMPARATOR_DELAY = 100e-12
SENSE_MEAN = 20e-3
SENSE_SWING = 40e-3
NEAR_END_PEAK = 0.15


def square(time, period, start, sharpness=20.0):
    """A full-swing clock that starts at `start` with a rising edge half a period later."""
    phase = 2 * np.pi * (time - start) / period
    wave = 0.5 * VDD * (1 + np.tanh(sharpness * np.sin(phase - np.pi)))
    return np.where(time > start, wave, 0.0)


def loop_run(period, length=50e-9, division=8, dead=False):
    time = np.arange(0, length, STEP)
    clock = np.zeros_like(time) if dead else square(time, period, START)
    divided = np.zeros_like(time) if dead else square(time, division * period, START + 0.3 * period)
    cal = VDD * np.clip((time - START) / 50e-12 + 0.5, 0, 1)
    return time, clock, divided, cal


def write_loop(folder, state, run, comparator=COMPARATOR_DELAY):
    time, clock, divided, cal = run
    np.savetxt(folder / f"loop_{state}.dat", np.column_stack([time, clock, time, divided, time, cal]))
    write_ends(folder, state, time, clock, comparator)


def write_ends(folder, state, time, clock, comparator):
    """Sense ends that follow the clock, and drive ends that answer them inverted after the comparator's delay."""
    sense = SENSE_MEAN + SENSE_SWING * (clock / VDD - 0.5)
    late = np.interp(time - comparator, time, clock, left=0.0)
    drive = NEAR_END_PEAK * (1 - late / VDD)
    sensed, driven = loop.active_ends(state)
    quiet = np.zeros_like(time)
    columns = [time, sense if sensed == "a" else quiet, time, quiet if sensed == "a" else sense,
               time, drive if driven == "a" else quiet, time, quiet if driven == "a" else drive]
    np.savetxt(folder / f"ends_{state}.dat", np.column_stack(columns))


def write_delay(folder, state, delay):
    frequency = np.arange(1.5e9, 6e9 + 1, 5e6)
    s21 = 0.7 * np.exp(-2j * np.pi * frequency * delay)
    np.savetxt(folder / f"gd_{state}.dat", np.column_stack([frequency, s21.real, s21.imag]))


def test_rising_edges_of_a_known_clock():
    time = np.arange(0, 10e-9, STEP)
    edges = loop.rising_edges(time, square(time, 400e-12, 0.0), VDD)
    assert np.allclose(np.diff(edges), 400e-12, atol=0.1e-12)
    assert edges[0] == pytest.approx(200e-12, abs=1e-12)


def test_falling_edges_are_not_taken():
    time = np.arange(0, 10e-9, STEP)
    inverted = VDD - square(time, 400e-12, 0.0)
    edges = loop.rising_edges(time, inverted, VDD)
    assert edges[0] == pytest.approx(400e-12, abs=1e-12)


def test_small_swing_gives_no_edges():
    time = np.arange(0, 10e-9, STEP)
    assert len(loop.rising_edges(time, 0.4 + 0.3 * square(time, 400e-12, 0.0), VDD)) == 0


def test_period_and_startup():
    time = np.arange(0, 40e-9, STEP)
    wave = np.where(time < 5e-9, square(time, 800e-12, 0.0), square(time, 400e-12, 5e-9))
    period, settled = loop.settled_period(loop.rising_edges(time, wave, VDD))
    assert period == pytest.approx(400e-12, rel=1e-4)
    assert 5e-9 < settled < 6e-9


def test_divide_by_seven_is_not_exact():
    time, clock, _, _ = loop_run(400e-12)
    seventh = square(time, 7 * 400e-12, START + 120e-12)
    clock_edges = loop.rising_edges(time, clock, VDD)
    assert loop.divides_exactly(clock_edges, loop.rising_edges(time, seventh, VDD), 5e-9) is False
    eighth = square(time, 8 * 400e-12, START + 120e-12)
    assert loop.divides_exactly(clock_edges, loop.rising_edges(time, eighth, VDD), 5e-9) is True


REFERENCE_DELAY = 130e-12
BIT_DELAYS = {"b0": 12.5e-12, "b1": 25e-12, "b2": 50e-12, "b3": 100e-12}


def write_case(folder, errors, dead=(), comparator=None):
    """Periods whose half-difference from the reference is each bit delay plus its error.

    `comparator` gives a state's share of its error, so the rest is the line's.
    """
    comparator = comparator or {}
    write_loop(folder, "ref", loop_run(2 * REFERENCE_DELAY))
    write_delay(folder, "ref", REFERENCE_DELAY)
    for state, delay in BIT_DELAYS.items():
        period = 2 * (REFERENCE_DELAY + delay + errors.get(state, 0.0))
        write_loop(folder, state, loop_run(period, dead=state in dead), COMPARATOR_DELAY + comparator.get(state, 0.0))
        write_delay(folder, state, REFERENCE_DELAY + delay)


@pytest.fixture(autouse=True)
def no_correction(monkeypatch):
    """A zero correction, so that the gaps of a case are its own errors."""
    monkeypatch.setattr(loop, "correction_ps", lambda bit, reference_period_ps: 0.0)


def test_exact_periods_give_no_error(tmp_path):
    write_case(tmp_path, {})
    values, notes = loop.measure(tmp_path, VDD)
    assert values["states_oscillating"] == 5
    assert values["bit_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["raw_bit_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["bit_b3_loop_ps"] == pytest.approx(100.0, abs=0.05)
    assert values["period_ref_ps"] == pytest.approx(260.0, abs=0.05)
    assert values["startup_ns"] < 1.0
    assert values["comparator_ref_ps"] == pytest.approx(100.0, abs=0.1)
    assert values["comparator_share_ps"] == pytest.approx(0.0, abs=0.1)
    assert values["sense_swing_b3_mv"] == pytest.approx(40.0, abs=0.5)
    assert values["near_end_peak_b0_mv"] == pytest.approx(150.0, abs=1)


def test_error_splits_into_comparator_and_line(tmp_path):
    write_case(tmp_path, {"b3": 1.5e-12, "b1": -0.8e-12}, comparator={"b3": 1.0e-12, "b1": -0.8e-12})
    values, _ = loop.measure(tmp_path, VDD)
    assert values["bit_b3_comparator_ps"] == pytest.approx(1.0, abs=0.1)
    assert values["bit_b3_line_ps"] == pytest.approx(0.5, abs=0.1)
    assert values["bit_b1_comparator_ps"] == pytest.approx(-0.8, abs=0.1)
    assert values["bit_b1_line_ps"] == pytest.approx(0.0, abs=0.1)
    assert values["comparator_share_ps"] == pytest.approx(1.0, abs=0.1)


def test_sense_edges_of_a_ramp():
    time = np.arange(0, 4e-9, STEP)
    phase = (time % 1e-9) / 1e-9
    wave = np.where(phase < 0.1, phase / 0.1, np.where(phase < 0.5, 1.0, np.where(phase < 0.8, 1 - (phase - 0.5) / 0.3, 0.0)))
    assert edge_time(time, wave, 0, time[-1], (True,)) == pytest.approx(60e-12, abs=1e-12)
    assert edge_time(time, wave, 0, time[-1], (False,)) == pytest.approx(180e-12, abs=1e-12)


def test_a_missing_end_fails(tmp_path):
    write_case(tmp_path, {})
    (tmp_path / "ends_b2.dat").unlink()
    with pytest.raises(MeasurementError):
        loop.measure(tmp_path, VDD)


@pytest.mark.parametrize("errors, worst", [
    ({"b0": 0.5e-12, "b3": -1.5e-12}, 1.5),
    ({"b0": -1.5e-12, "b3": 0.5e-12}, 1.5),
    ({"b1": 0.8e-12, "b2": 0.3e-12}, 0.8),
])
def test_worst_bit_error_in_either_order(tmp_path, errors, worst):
    write_case(tmp_path, errors)
    values, _ = loop.measure(tmp_path, VDD)
    assert values["bit_error_ps"] == pytest.approx(worst, abs=0.05)


def test_each_gap_is_corrected_at_the_reference_period(tmp_path, monkeypatch):
    calls = []

    def known(bit, reference_period_ps):
        calls.append((bit, reference_period_ps))
        return 0.4 * (bit + 1)

    monkeypatch.setattr(loop, "correction_ps", known)
    errors = {"b0": 0.5e-12, "b1": 0.8e-12, "b2": 1.2e-12, "b3": 2.5e-12}
    write_case(tmp_path, errors)
    values, _ = loop.measure(tmp_path, VDD)
    for k, state in enumerate(loop.STATES[1:]):
        assert values[f"bit_{state}_raw_gap_ps"] == pytest.approx(errors[state] * 1e12, abs=0.05)
        assert values[f"bit_{state}_correction_ps"] == pytest.approx(0.4 * (k + 1))
        assert values[f"bit_{state}_gap_ps"] == pytest.approx(errors[state] * 1e12 - 0.4 * (k + 1), abs=0.05)
    assert [bit for bit, _ in calls] == [0, 1, 2, 3]
    assert all(period == pytest.approx(values["period_ref_ps"]) for _, period in calls)
    assert values["raw_bit_error_ps"] == pytest.approx(2.5, abs=0.05)
    assert values["bit_error_ps"] == pytest.approx(0.9, abs=0.05)


def test_the_committed_correction_is_applied(tmp_path, monkeypatch):
    monkeypatch.undo()
    write_case(tmp_path, {})
    values, _ = loop.measure(tmp_path, VDD)
    for k, state in enumerate(loop.STATES[1:]):
        expected = correction.correction_ps(k, values["period_ref_ps"])
        assert values[f"bit_{state}_correction_ps"] == pytest.approx(expected)
        assert values[f"bit_{state}_gap_ps"] == pytest.approx(values[f"bit_{state}_raw_gap_ps"] - expected)


def test_a_dead_state_is_counted_and_reported(tmp_path):
    write_case(tmp_path, {}, dead=("b3",))
    values, notes = loop.measure(tmp_path, VDD)
    assert values["states_oscillating"] == 4
    assert "bit_error_ps" not in values
    assert any("b3" in note for note in notes)


def test_a_missing_response_fails(tmp_path):
    write_case(tmp_path, {})
    (tmp_path / "gd_b2.dat").unlink()
    with pytest.raises(MeasurementError):
        loop.measure(tmp_path, VDD)


def test_a_garbled_response_fails(tmp_path, cases):
    write_case(tmp_path, {})
    (tmp_path / "gd_b1.dat").write_text((cases / "data" / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        loop.measure(tmp_path, VDD)


STEP_AT = 60e-9


def write_startup(folder, clock_start=3e-9, ref_stop=None, b3_stop=None, b3_restart=65e-9, length=90e-9,
                  step_at=STEP_AT, steps=1):
    """A loop enabled in the reference state and stepped to bit 3 at the fall of out_sel.

    The reference loop runs at 500 ps from clock_start until ref_stop, and the bit-3 loop at
    600 ps from b3_restart until b3_stop. None starts no reference loop, or stops none.
    """
    time = np.arange(0, length, STEP)
    clock = np.zeros_like(time)
    if clock_start is not None:
        reference = square(time, 500e-12, clock_start)
        clock = np.where(time < (ref_stop if ref_stop is not None else step_at), reference, 0.0)
        bit3 = square(time, 600e-12, b3_restart)
        clock = np.where((time >= b3_restart) & (time < (b3_stop if b3_stop is not None else length)), bit3, clock)
    cal = VDD * np.clip((time - START) / 50e-12 + 0.5, 0, 1)
    # Each step but the last returns high 2 ns after it falls.
    falls = step_at + 5e-9 * np.arange(steps)
    low = (time > falls[-1]) | np.any((time[:, None] > falls[:-1]) & (time[:, None] < falls[:-1] + 2e-9), axis=1)
    out_sel = np.where(low, 0.0, VDD)
    np.savetxt(folder / "start.dat", np.column_stack([time, clock, time, cal, time, out_sel]))


def write_offset(folder, offset, delay=400e-12, length=21e-9, period=16e-9, amplitude=30e-3, kick=10e-3, wake=0.0):
    """A limiting comparator on a triangle, whose gate differential carries a decaying kick.

    The output is held low for `wake` after cal, as a comparator whose bias is still settling.
    """
    time = np.arange(0, length, STEP)
    phase = np.clip(time - START, 0, None) / period % 1
    triangle = amplitude * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
    difference = triangle - kick * np.exp(-np.clip(time - START, 0, None) / 32e-9)
    decision = np.interp(time - delay, time, difference) > offset
    output = np.where(time > START + max(delay, wake), VDD * decision, 0.0)
    gate_a = 0.9 + difference / 2
    gate_b = 0.9 - difference / 2
    cal = VDD * np.clip((time - START) / 50e-12 + 0.5, 0, 1)
    np.savetxt(folder / "offset.dat", np.column_stack([time, output, time, gate_a, time, gate_b, time, cal]))


def test_startup_of_both_states(tmp_path):
    write_offset(tmp_path, 0.0)
    write_startup(tmp_path, clock_start=3e-9)
    values, notes = loop.measure_startup(tmp_path, VDD)
    assert values["startup_states"] == 2 and notes == []
    assert values["first_edge_ref_ns"] == pytest.approx(2.25, abs=0.01)
    assert values["period_ref_ps"] == pytest.approx(500, abs=1)
    assert values["period_b3_ps"] == pytest.approx(600, abs=1)


def test_a_loop_that_never_starts_counts_nothing(tmp_path):
    write_offset(tmp_path, 0.0)
    write_startup(tmp_path, clock_start=None)
    values, notes = loop.measure_startup(tmp_path, VDD)
    assert values["startup_states"] == 0 and "first_edge_ref_ns" not in values and len(notes) == 3


@pytest.mark.parametrize("ref_stop, b3_stop", [(40e-9, None), (None, 80e-9)])
def test_a_loop_that_stops_in_either_state_counts_once(tmp_path, ref_stop, b3_stop):
    write_offset(tmp_path, 0.0)
    write_startup(tmp_path, ref_stop=ref_stop, b3_stop=b3_stop)
    values, notes = loop.measure_startup(tmp_path, VDD)
    assert values["startup_states"] == 1 and len(notes) == 1
    assert ("period_ref_ps" in values) == (ref_stop is None)
    assert ("period_b3_ps" in values) == (b3_stop is None)


def test_a_slowing_loop_does_not_hold():
    edges = 10e-9 + np.cumsum(500e-12 * 1.02 ** np.arange(40))
    assert loop.running_until(edges[edges < 35e-9], 35e-9) is None
    steady = 10e-9 + 500e-12 * np.arange(50)
    assert loop.running_until(steady, 35e-9) == pytest.approx(500e-12)


def test_a_step_that_is_missing_or_repeated_fails(tmp_path):
    write_offset(tmp_path, 0.0)
    write_startup(tmp_path, step_at=200e-9)
    with pytest.raises(MeasurementError):
        loop.measure_startup(tmp_path, VDD)
    write_startup(tmp_path, steps=2)
    with pytest.raises(MeasurementError):
        loop.measure_startup(tmp_path, VDD)


def test_startup_without_its_file_fails(tmp_path):
    write_offset(tmp_path, 0.0)
    with pytest.raises(MeasurementError):
        loop.measure_startup(tmp_path, VDD)


def write_tone(folder, name, period):
    time, clock, divided, cal = loop_run(period)
    np.savetxt(folder / name, np.column_stack([time, clock, time, divided, time, cal]))


@pytest.mark.parametrize("quiet, tone", [(900e-12, 880e-12), (880e-12, 900e-12)])
def test_tone_shift_has_its_sign(tmp_path, quiet, tone):
    write_tone(tmp_path, "tone_off.dat", quiet)
    write_tone(tmp_path, "tone_on.dat", tone)
    values, _ = loop.measure_tone(tmp_path, VDD)
    assert values["bit3_shift_ps"] == pytest.approx((tone - quiet) / 2 * 1e12, abs=0.05)


def test_tone_without_its_quiet_run_fails(tmp_path):
    write_tone(tmp_path, "tone_on.dat", 900e-12)
    with pytest.raises(MeasurementError):
        loop.measure_tone(tmp_path, VDD)


@pytest.mark.parametrize("lag", [0.0, 1e-12, 399e-12, 401e-12])
def test_divider_edges_next_to_clock_edges(lag):
    time = np.arange(0, 40e-9, STEP)
    clock_edges = loop.rising_edges(time, square(time, 400e-12, 0.0), VDD)
    divided_edges = clock_edges[4::8] + lag
    assert loop.divides_exactly(clock_edges, divided_edges, 1e-9) is True
    assert loop.divides_exactly(clock_edges, clock_edges[4::9] + lag, 1e-9) is False


@pytest.mark.parametrize("offset", [-6e-3, 0.0, 4e-3])
def test_offset_of_either_sign_without_the_delay(tmp_path, offset):
    write_offset(tmp_path, offset)
    assert loop.read_offset(tmp_path / "offset.dat", VDD) == pytest.approx(offset, abs=0.2e-3)


@pytest.mark.parametrize("offset", [-5e-3, 5e-3])
def test_an_edge_that_answers_the_enable_is_not_a_trip(tmp_path, offset):
    # The 8 ns triangle of the deck, with the output's first edge after its first peak.
    write_offset(tmp_path, offset, delay=500e-12, length=13e-9, period=8e-9, kick=12e-3, wake=2.3e-9)
    assert loop.read_offset(tmp_path / "offset.dat", VDD) == pytest.approx(offset, abs=0.3e-3)


def test_offset_is_printed_with_the_startup(tmp_path):
    write_startup(tmp_path)
    write_offset(tmp_path, -3e-3)
    values, notes = loop.measure_startup(tmp_path, VDD)
    assert values["offset_mv"] == pytest.approx(-3.0, abs=0.2) and notes == []


def test_offset_beyond_the_triangle_is_not_printed(tmp_path):
    write_startup(tmp_path)
    write_offset(tmp_path, 45e-3)
    values, notes = loop.measure_startup(tmp_path, VDD)
    assert "offset_mv" not in values and values["startup_states"] == 2
    assert any("offset" in note for note in notes)


def test_startup_without_its_offset_run_fails(tmp_path):
    write_startup(tmp_path)
    with pytest.raises(MeasurementError):
        loop.measure_startup(tmp_path, VDD)


def test_a_garbled_offset_run_fails(tmp_path, cases):
    write_startup(tmp_path)
    (tmp_path / "offset.dat").write_text((cases / "data" / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        loop.measure_startup(tmp_path, VDD)
