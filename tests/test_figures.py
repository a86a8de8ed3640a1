import shutil

import numpy as np
import pytest
from PIL import Image

from borlag import figures
from borlag.data import MeasurementError

FREQUENCY = np.linspace(0.5e9, 6e9, 111)


def state(delay, reflection=0.1):
    s21 = 0.6 * np.exp(-2j * np.pi * FREQUENCY * delay)
    reflect = np.full(len(FREQUENCY), reflection, dtype=complex)
    return {"s11": reflect, "s21": s21, "s12": s21, "s22": reflect}


def ladder(delays_ps, **kwargs):
    return [state(60e-12 + delay * 1e-12, **kwargs) for delay in delays_ps]


def sums(bits):
    return [sum(bits[k] for k in range(4) if code >> k & 1) for code in range(16)]


NOMINAL = [12.5 * code for code in range(16)]


# STORED BITS

def test_bits_are_read_in_bit_order(cases):
    bits = figures.read_bits(cases / "figures" / "known.log")
    assert list(bits) == [12.5122, 25.3296, 51.2695, 102.234]


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "twice.log", "not_finite.log", "absent.log"])
def test_bad_calibration_log_fails(cases, name):
    with pytest.raises(MeasurementError):
        figures.read_bits(cases / "figures" / name)


# DELAY ERRORS

def test_relative_delay_of_a_ladder():
    relative = figures.relative_delays(FREQUENCY, ladder(NOMINAL))
    assert relative.shape == (16, len(FREQUENCY))
    assert np.allclose(relative, np.array(NOMINAL)[:, None], atol=1e-6)


def test_relative_delay_keeps_its_sign():
    delays = list(NOMINAL)
    delays[3] = -20.0
    relative = figures.relative_delays(FREQUENCY, ladder(delays))
    assert np.allclose(relative[3], -20.0, atol=1e-6)


def test_uncalibrated_error_of_one_state():
    delays = list(NOMINAL)
    delays[5] += 4.0
    error = figures.uncalibrated_rms(figures.relative_delays(FREQUENCY, ladder(delays)))
    assert np.allclose(error, 1.0, atol=1e-6)
    assert np.allclose(figures.uncalibrated_rms(figures.relative_delays(FREQUENCY, ladder(NOMINAL))), 0, atol=1e-6)


def test_calibrated_error_of_a_long_bit():
    relative = figures.relative_delays(FREQUENCY, ladder(NOMINAL))
    error = figures.calibrated_rms(relative, [13.0, 25.0, 50.0, 100.0])
    assert np.allclose(error, 0.5 / np.sqrt(2), atol=1e-6)


def test_calibrated_error_follows_bit_order():
    bits = [13.1, 26.0, 51.0, 99.0]
    relative = figures.relative_delays(FREQUENCY, ladder(sums(bits)))
    assert np.allclose(figures.calibrated_rms(relative, bits), 0, atol=1e-6)
    swapped = figures.calibrated_rms(relative, [26.0, 13.1, 51.0, 99.0])
    assert np.allclose(swapped, 12.9 / np.sqrt(2), atol=1e-6)


def test_calibrated_error_needs_four_bits():
    relative = figures.relative_delays(FREQUENCY, ladder(NOMINAL))
    with pytest.raises(MeasurementError):
        figures.calibrated_rms(relative, [12.5, 25.0, 50.0])


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_return_loss_in_either_order(worst):
    states = ladder(NOMINAL)
    states[worst] = dict(states[worst], s22=np.full(len(FREQUENCY), 0.4, dtype=complex))
    assert np.allclose(figures.worst_return_loss(states, "s22"), -20 * np.log10(0.4))
    assert np.allclose(figures.worst_return_loss(states, "s11"), 20.0)


def test_loop_rows_give_period_less_group():
    values = {}
    for k, bit in enumerate(figures.BITS):
        values[f"bit_{bit}_loop_ps"] = 12.5 * 2 ** k
        values[f"bit_{bit}_gd_ps"] = 12.5 * 2 ** k + 0.25 * (k + 1)
        values[f"frequency_{bit}_ghz"] = 1.0
        values[f"bit_{bit}_gap_ps"] = 0.1 * k
    rows = figures.loop_rows(values)
    assert [row[0] for row in rows] == ["b0", "b1", "b2", "b3"]
    assert [row[4] for row in rows] == ["-0.25", "-0.50", "-0.75", "-1.00"]
    assert [row[5] for row in rows] == ["+0.00", "+0.10", "+0.20", "+0.30"]


# PLOTS

def test_plots_are_small(tmp_path):
    states = ladder(NOMINAL)
    relative = figures.relative_delays(FREQUENCY, states)
    errors = {corner: (FREQUENCY, figures.uncalibrated_rms(relative), figures.uncalibrated_rms(relative) + 1)
              for corner in figures.CORNERS}
    figures.plot_relative_delay(FREQUENCY, states, tmp_path / "delay.png")
    figures.plot_loss(FREQUENCY, states, tmp_path / "loss.png")
    figures.plot_delay_error(errors, tmp_path / "error.png")
    for name in ("delay.png", "loss.png", "error.png"):
        path = tmp_path / name
        assert Image.open(path).size == (800, 500)
        assert path.stat().st_size < 100_000


# MISSING INPUTS

def write_sparams(folder):
    folder.mkdir(parents=True)
    for code, parameters in enumerate(ladder(NOMINAL)):
        columns = []
        for name in ("s11", "s21", "s12", "s22"):
            columns += [FREQUENCY, parameters[name].real, parameters[name].imag]
        np.savetxt(folder / f"sp_s{code:02d}.dat", np.column_stack(columns))


def test_missing_calibration_run_writes_nothing(tmp_path, cases):
    spec = tmp_path / "run" / "spec"
    for corner in figures.CORNERS:
        write_sparams(spec / "sparams" / corner)
        if corner != "ss_cold":
            log = spec / "calibration" / f"{corner}_sample_1" / "command.log"
            log.parent.mkdir(parents=True)
            shutil.copy(cases / "figures" / "known.log", log)
    with pytest.raises(MeasurementError, match="ss_cold_sample_1"):
        figures.plot_run(tmp_path / "run", tmp_path / "img")
    assert not (tmp_path / "img").exists()


def test_empty_run_exits_non_zero(tmp_path):
    assert figures.main([str(tmp_path), str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img").exists()
