import numpy as np
import pytest

from borlag import calibration, correction
from borlag.data import MeasurementError

BITS = [12.0, 25.0, 51.0, 99.0]


@pytest.fixture
def folder(cases):
    return cases / "calibration"


def prediction(bits_ps=(12.4, 24.9, 50.1, 100.3), reference_ps=833.0):
    """Model output of the same shape as the model's, for an ideal loop whose bits are bits_ps."""
    periods = {"ref": reference_ps}
    for name, bit in zip(calibration.BITS, bits_ps):
        periods[name] = reference_ps + 2 * bit
    return {"period_ps": periods,
            "bit_delay_ps": list(bits_ps),
            "delay_3ghz_ps": list(calibration.state_delays([12.5, 25.0, 50.0, 100.0])),
            "group_bit_ps": [12.5, 25.0, 50.0, 100.0],
            "parameters": {f"sense_swing_{state}_mv": 60.0 for state in calibration.STATES}}


# STATE DELAYS

def test_count_is_five_ns_over_16384():
    assert calibration.COUNT_PS == pytest.approx(0.30517578125, rel=1e-12)


def test_state_delays_sum_the_set_bits():
    delays = calibration.state_delays(BITS)
    assert delays[0] == 0
    assert delays[1] == 12
    assert delays[2] == 25
    assert delays[8] == 99
    assert delays[5] == 63
    assert delays[10] == 124
    assert delays[15] == 187


def test_state_delays_need_four_bits():
    with pytest.raises(MeasurementError):
        calibration.state_delays(BITS[:3])


def test_rms_error_of_known_offsets():
    reference = calibration.state_delays(BITS)
    shifted = reference + np.where(np.arange(16) % 2, 3.0, -3.0)
    assert calibration.rms_error(shifted, reference) == pytest.approx(3.0)
    single = reference.copy()
    single[7] += 8.0
    assert calibration.rms_error(single, reference) == pytest.approx(2.0)
    assert calibration.rms_error(reference, single) == pytest.approx(2.0)


def test_rms_error_catches_swapped_bits():
    reference = calibration.state_delays(BITS)
    swapped = calibration.state_delays(BITS[::-1])
    assert calibration.rms_error(swapped, reference) > 40


def test_rms_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        calibration.rms_error(np.zeros(15), np.zeros(16))
    with pytest.raises(MeasurementError):
        calibration.rms_error(np.full(16, np.nan), np.zeros(16))


def test_nominal_delays_step_by_12p5_ps():
    nominal = calibration.nominal_delays()
    assert nominal[1] == 12.5
    assert nominal[15] == 187.5


# HARNESS OUTPUT

def test_known_output_is_read(folder):
    values = calibration.parse_harness((folder / "known.txt").read_text())
    assert values["done"] == 1 and values["error"] == 0
    assert calibration.check_calibration(values) == ([41, -31, 164, 327], 1365)


def test_output_without_the_reference_count_fails(folder):
    text = (folder / "known.txt").read_text().replace("reference_count = 1365\n", "")
    with pytest.raises(MeasurementError, match="reference_count"):
        calibration.parse_harness(text)


def test_read_out_subtracts_each_bit_correction():
    raw, corrected, reference_period = calibration.read_out([41, 82, 164, 327], 1365)
    assert reference_period == pytest.approx(1365 * 5000.0 / (8 * 1024))
    assert raw == pytest.approx(np.array([41, 82, 164, 327]) * 5000.0 / (2 * 8 * 1024))
    for k in range(4):
        assert raw[k] - corrected[k] == pytest.approx(correction.correction_ps(k, reference_period))


@pytest.mark.parametrize("case", ["garbled", "missing", "twice", "empty"])
def test_bad_output_fails(folder, case):
    with pytest.raises(MeasurementError):
        calibration.parse_harness((folder / case).with_suffix(".txt").read_text())


@pytest.mark.parametrize("flag, value", [("done", 0), ("error", 1), ("cal", 1), ("reference_count", 0)])
def test_unfinished_calibration_fails(folder, flag, value):
    values = calibration.parse_harness((folder / "known.txt").read_text())
    values[flag] = value
    with pytest.raises(MeasurementError):
        calibration.check_calibration(values)


def test_arguments_are_in_femtoseconds():
    divided = {state: 6664.0 + index for index, state in enumerate(calibration.STATES)}
    divided["b3"] = 8264.2504
    arguments = calibration.harness_arguments(divided, 1234.5676, 2.5, 17)
    assert "+ref_fs=6664000" in arguments
    assert "+b0_fs=6665000" in arguments
    assert "+b3_fs=8264250" in arguments
    assert "+phase_fs=1234568" in arguments
    assert "+jitter_fs=2500" in arguments
    assert "+seed=17" in arguments


# HARNESS RUN

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    calibration.build_harness(tmp_path_factory.mktemp("harness") / "build.log")


def test_harness_counts_known_periods(harness, tmp_path):
    divided = {"ref": 6664.0, "b0": 6864.0, "b1": 6514.0, "b2": 7464.0, "b3": 8264.4}
    counts, reference_count = calibration.run_harness(divided, 1700.0, 0.0, 5, tmp_path / "harness.log")
    for k, name in enumerate(calibration.BITS):
        expected = calibration.GATE_CYCLES * (divided[name] - divided["ref"]) / calibration.CLOCK_PERIOD_PS
        assert abs(counts[k] - expected) <= 1, f"{name}: {counts[k]} counts, {expected:.2f} expected"
    expected = calibration.GATE_CYCLES * divided["ref"] / calibration.CLOCK_PERIOD_PS
    assert abs(reference_count - expected) < 1, f"reference: {reference_count} counts, {expected:.2f} expected"


def test_harness_reports_a_timeout(harness):
    divided = {"ref": 6664.0, "b0": 6864.0, "b1": 6514.0, "b2": 7464.0, "b3": 19900.0}
    with pytest.raises(MeasurementError, match="error 1"):
        calibration.run_harness(divided, 0.0, 0.0, 5)


# JITTER ESTIMATE

def test_flat_noise_integrates_to_root_bandwidth():
    frequency = np.linspace(0, 1e9, 101)
    assert calibration.integrated_noise(frequency, np.full(101, 10e-9)) == pytest.approx(316.2e-6, rel=1e-3)


def test_midband_gain_is_chain_over_sense():
    frequency = np.logspace(7, 10, 31)
    gain = calibration.midband_gain(frequency, np.full(31, 0.4 + 0j), np.full(31, 12.0 + 5.0j))
    assert gain == pytest.approx(32.5)


def test_midband_gain_needs_the_mid_band():
    frequency = np.logspace(9, 10, 11)
    with pytest.raises(MeasurementError):
        calibration.midband_gain(frequency, np.ones(11), np.full(11, 10.0))


@pytest.mark.parametrize("slow", ["ref", "b3"])
def test_sense_slope_of_the_slowest_state(slow):
    periods = {state: 800.0 for state in calibration.STATES}
    periods[slow] = 1000.0
    parameters = {f"sense_swing_{state}_mv": 60.0 for state in calibration.STATES}
    parameters[f"sense_swing_{slow}_mv"] = 50.0
    mean, slope = calibration.sense_figures(parameters, periods)
    assert mean == pytest.approx(0.025)
    assert slope == pytest.approx(np.pi * 0.05 / 1000.0)


def test_sense_swing_must_be_given():
    periods = {state: 800.0 for state in calibration.STATES}
    parameters = {f"sense_swing_{state}_mv": 60.0 for state in calibration.STATES}
    del parameters["sense_swing_b1_mv"]
    with pytest.raises(MeasurementError):
        calibration.sense_figures(parameters, periods)


def test_divided_jitter_adds_sixteen_decisions():
    single, divided = calibration.decision_jitter(0.2e-3, 0.8e-3)
    assert single == pytest.approx(0.25)
    assert divided == pytest.approx(1.0)


# BENCH

def test_prediction_is_checked():
    periods, delays, group_bits = calibration.prediction_figures(prediction())
    assert periods["b3"] == pytest.approx(833.0 + 200.6)
    assert delays[15] == 187.5
    broken = prediction()
    del broken["period_ps"]["b2"]
    with pytest.raises(MeasurementError):
        calibration.prediction_figures(broken)
    short = prediction()
    short["delay_3ghz_ps"] = short["delay_3ghz_ps"][:15]
    with pytest.raises(MeasurementError):
        calibration.prediction_figures(short)


def test_bench_on_ideal_loop(harness, tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "run_noise", lambda *arguments: (0.2e-3, 30.0))
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "",
                "SIGNOFF_VDD": 1.2, "SIGNOFF_SEED": 3, "SIGNOFF_CORNER": "tt"}
    values = calibration.measure(settings, prediction())
    raw = [values[f"bit_{name}_raw_ps"] for name in calibration.BITS]
    assert raw == pytest.approx([12.4, 24.9, 50.1, 100.3], abs=0.7)
    assert values["reference_period_ps"] == pytest.approx(833.0, abs=0.7)
    bits = []
    for k, name in enumerate(calibration.BITS):
        applied = correction.correction_ps(k, values["reference_period_ps"])
        assert values[f"bit_{name}_correction_ps"] == pytest.approx(applied)
        bits.append(raw[k] - applied)
    assert [values[f"bit_{name}_cal_ps"] for name in calibration.BITS] == pytest.approx(bits)
    reference = calibration.state_delays([12.5, 25.0, 50.0, 100.0])
    assert values["rms_error_ps"] == pytest.approx(calibration.rms_error(calibration.state_delays(bits), reference))
    assert values["rms_error_raw_ps"] == pytest.approx(calibration.rms_error(calibration.state_delays(raw), reference))
    assert values["rms_error_uncal_ps"] == pytest.approx(0.0)
    slope = np.pi * 0.06 / (833.0 + 200.6)
    assert values["divided_jitter_ps"] == pytest.approx(4 * 0.2e-3 / slope)
