import numpy as np
import pytest

from borlag import p1db
from borlag.data import MeasurementError

RATE = 2.4e9 * 64


def stepped_run(powers_dbm, stage, gain=1.0):
    """emf stepped every 5 ns to give each available power, and a matched stage y(x) driven by emf / 2."""
    time = np.arange(int(round(len(powers_dbm) * p1db.STEP * RATE)) + 1) / RATE
    step = np.minimum((time / p1db.STEP).astype(int), len(powers_dbm) - 1)
    amplitude = 2 * np.sqrt(2 * p1db.PORT_OHM * 1e-3 * 10 ** (np.asarray(powers_dbm)[step] / 10))
    emf = amplitude * np.sin(2 * np.pi * 2.4e9 * time)
    return time, emf, gain * stage(emf / 2)


def square_amplitude(power_dbm):
    return 2 * p1db.PORT_OHM * 1e-3 * 10 ** (power_dbm / 10)


def cubic_stage(p1db_dbm):
    # y = x - a3 x^3 loses 1 dB at an input amplitude A with A^2 = 0.145 / a3
    a3 = (1 - 10 ** (-1 / 20)) * 4 / 3 / square_amplitude(p1db_dbm)
    return lambda x: x - a3 * x ** 3


def expected_point(p1db_dbm, first_dbm):
    """Where the cubic's gain is 1 dB under its gain at the first step, which is not quite small-signal."""
    a3 = (1 - 10 ** (-1 / 20)) * 4 / 3 / square_amplitude(p1db_dbm)
    first = 1 - 0.75 * a3 * square_amplitude(first_dbm)
    amplitude_sq = (1 - 10 ** (-1 / 20) * first) / (0.75 * a3)
    return 10 * np.log10(amplitude_sq / (2 * p1db.PORT_OHM * 1e-3))


POWERS = np.arange(-15, 13, 1.0)


@pytest.mark.parametrize("known", [-2.0, 4.5])
def test_cubic_compressor_gives_its_known_point(known):
    power_in, power_out = p1db.sweep(*stepped_run(POWERS, cubic_stage(known)))
    assert np.allclose(power_in, POWERS, atol=1e-3)
    point, reached = p1db.compression_point(power_in, power_out)
    assert reached
    assert expected_point(known, POWERS[0]) == pytest.approx(known, abs=0.25)
    assert point == pytest.approx(expected_point(known, POWERS[0]), abs=0.05)


def test_linear_stage_never_compresses():
    power_in, power_out = p1db.sweep(*stepped_run(POWERS, lambda x: x, gain=0.7))
    assert np.allclose(power_out - power_in, 20 * np.log10(0.7), atol=1e-3)
    point, reached = p1db.compression_point(power_in, power_out)
    assert not reached
    assert point == pytest.approx(12.0, abs=1e-3)


def test_gain_is_taken_from_the_first_step():
    power_in = np.array([-10.0, -9.0, -8.0, -7.0])
    power_out = power_in - np.array([3.0, 3.0, 3.5, 4.5])
    point, reached = p1db.compression_point(power_in, power_out)
    assert reached
    assert point == pytest.approx(-7.5, abs=1e-9)


def test_falling_input_power_fails():
    time, emf, out = stepped_run(POWERS[::-1], lambda x: x)
    with pytest.raises(MeasurementError):
        p1db.sweep(time, emf, out)


def test_a_run_that_ends_early_fails():
    time, emf, out = stepped_run(POWERS[:2], lambda x: x)
    with pytest.raises(MeasurementError):
        p1db.sweep(time, emf, out)


def test_measure_needs_both_states(tmp_path):
    time, emf, out = stepped_run(np.arange(-14.0, -6.0), cubic_stage(-10.0))
    np.savetxt(tmp_path / "p1db_ref.dat", np.column_stack([time, emf, time, out]))
    with pytest.raises(MeasurementError):
        p1db.measure(tmp_path)
    np.savetxt(tmp_path / "p1db_max.dat", np.column_stack([time, emf, time, out]))
    values, notes = p1db.measure(tmp_path)
    assert values["p1db_ref_dbm"] == pytest.approx(expected_point(-10.0, -14.0), abs=0.05)


def test_a_garbled_run_fails(tmp_path, cases):
    (tmp_path / "p1db_ref.dat").write_text((cases / "data" / "garbled.dat").read_text())
    (tmp_path / "p1db_max.dat").write_text((cases / "data" / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        p1db.measure(tmp_path)
