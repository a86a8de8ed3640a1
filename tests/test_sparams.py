import shutil

import numpy as np
import pytest

from borlag import sparams
from borlag.data import MeasurementError

FREQUENCY = np.linspace(0.5e9, 6e9, 221)


def ideal_state(delay, loss_db=3.0, reflection=0.1, slope_db=0.0):
    """A matched line of pure delay, flat loss plus an optional tilt in dB per GHz, and a flat reflection."""
    magnitude = 10 ** (-(loss_db + slope_db * FREQUENCY / 1e9) / 20)
    s21 = magnitude * np.exp(-2j * np.pi * FREQUENCY * delay)
    reflect = np.full(len(FREQUENCY), reflection, dtype=complex)
    return FREQUENCY, {"s11": reflect, "s21": s21, "s12": s21, "s22": reflect}


def ladder(step=12.5e-12, base=60e-12, **kwargs):
    return [ideal_state(base + code * step, **kwargs) for code in range(16)]


def write_state(folder, code, state):
    frequency, parameters = state
    columns = []
    for name in ("s11", "s21", "s12", "s22"):
        columns += [frequency, parameters[name].real, parameters[name].imag]
    np.savetxt(folder / f"sp_s{code:02d}.dat", np.column_stack(columns))


def test_ideal_100ps_delay():
    frequency, parameters = ideal_state(100e-12)
    assert sparams.delay_at(frequency, parameters["s21"], 3e9) == pytest.approx(100e-12, rel=1e-6)
    assert np.allclose(sparams.group_delay(frequency, parameters["s21"]), 100e-12, rtol=1e-6)


def test_advance_gives_a_negative_delay():
    frequency = FREQUENCY
    s21 = np.exp(+2j * np.pi * frequency * 40e-12)
    assert sparams.delay_at(frequency, s21, 3e9) == pytest.approx(-40e-12, rel=1e-6)


def test_delay_outside_the_sweep_fails():
    frequency, parameters = ideal_state(100e-12)
    with pytest.raises(MeasurementError):
        sparams.delay_at(frequency, parameters["s21"], 7e9)


def test_ladder_figures():
    values = sparams.figures(ladder(loss_db=3.0, reflection=0.2))
    assert values["max_delay_ps"] == pytest.approx(187.5, abs=1e-3)
    assert values["nonmonotonic_steps"] == 0
    assert values["ref_il_db"] == pytest.approx(3.0, abs=1e-6)
    assert values["s11_rl_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-6)
    assert values["amp_rms_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["step_min_ps"] == pytest.approx(12.5, abs=1e-3)


def test_a_step_that_falls_is_counted():
    states = ladder()
    states[8], states[7] = states[7], states[8]
    assert sparams.figures(states)["nonmonotonic_steps"] == 1
    states[12] = states[11]
    assert sparams.figures(states)["nonmonotonic_steps"] == 2


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_return_loss_is_picked_in_either_order(worst):
    states = ladder(reflection=0.1)
    frequency, parameters = states[worst]
    parameters = dict(parameters, s22=np.full(len(frequency), 0.4, dtype=complex))
    states[worst] = (frequency, parameters)
    values = sparams.figures(states)
    assert values["s22_rl_db"] == pytest.approx(-20 * np.log10(0.4), abs=1e-6)
    assert values["s11_rl_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("tilt", [0.5, -0.5])
def test_reference_loss_takes_the_worst_frequency(tilt):
    states = ladder()
    states[0] = ideal_state(60e-12, loss_db=3.0, slope_db=tilt)
    expected = 3.0 + max(tilt * 0.5, tilt * 6.0)
    assert sparams.figures(states)["ref_il_db"] == pytest.approx(expected, abs=1e-6)


def test_amplitude_error_of_one_low_state():
    states = ladder(loss_db=3.0)
    states[5] = ideal_state(60e-12 + 5 * 12.5e-12, loss_db=7.0)
    # one state 4 dB down: its own error is 3.75 dB and the other fifteen are 0.25 dB high
    expected = np.sqrt((3.75 ** 2 + 15 * 0.25 ** 2) / 16)
    assert sparams.figures(states)["amp_rms_db"] == pytest.approx(expected, abs=1e-9)


def test_measure_reads_sixteen_files(tmp_path):
    for code, state in enumerate(ladder(step=12.0e-12)):
        write_state(tmp_path, code, state)
    assert sparams.measure(tmp_path)["max_delay_ps"] == pytest.approx(180.0, abs=1e-3)


def test_a_missing_state_fails(tmp_path):
    for code, state in enumerate(ladder()):
        if code != 9:
            write_state(tmp_path, code, state)
    with pytest.raises(MeasurementError):
        sparams.measure(tmp_path)


def test_a_garbled_state_fails(tmp_path, cases):
    for code, state in enumerate(ladder()):
        write_state(tmp_path, code, state)
    shutil.copy(cases / "data" / "garbled.dat", tmp_path / "sp_s04.dat")
    with pytest.raises(MeasurementError):
        sparams.measure(tmp_path)


def test_network_keeps_each_parameter_in_place():
    frequency, parameters = ideal_state(100e-12, reflection=0.3)
    parameters = dict(parameters, s12=parameters["s21"] * 0.5)
    two_port = sparams.network(frequency, parameters, "check")
    assert np.allclose(two_port.s[:, 1, 0], parameters["s21"])
    assert np.allclose(two_port.s[:, 0, 1], parameters["s12"])
    assert np.allclose(two_port.s[:, 0, 0], 0.3)


def test_delay_error_and_flatness_of_an_ideal_ladder():
    values = sparams.figures(ladder())
    assert values["delay_rms_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert values["delay_flatness_ps"] == pytest.approx(0.0, abs=1e-3)


def test_delay_error_of_a_scaled_ladder():
    values = sparams.figures(ladder(step=13e-12))
    expected = 0.5 * np.sqrt(np.mean(np.arange(16) ** 2))
    assert values["delay_rms_error_ps"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bent", [3, 12])
def test_flatness_takes_the_worst_state(bent):
    states = ladder()
    frequency, parameters = states[bent]
    extra = np.where(frequency < 1e9, 4e-12, 0.0) + np.where(frequency > 5e9, -2e-12, 0.0)
    phase = -2 * np.pi * np.cumsum(np.gradient(frequency) * extra)
    states[bent] = (frequency, dict(parameters, s21=parameters["s21"] * np.exp(1j * phase)))
    assert sparams.figures(states)["delay_flatness_ps"] == pytest.approx(4.0, abs=0.2)
