from pathlib import Path

import numpy as np

from borlag.data import MeasurementError, read_vectors

TONE = 2.4e9
STEP = 5e-9
WINDOW = 2.5e-9  # the last six periods of each step
SAMPLES_PER_PERIOD = 64
PORT_OHM = 50.0


def tone_amplitude(time, value, start, stop, tone=TONE):
    """Peak amplitude of the tone over [start, stop], which must hold whole periods."""
    periods = (stop - start) * tone
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError("the window must hold a whole number of periods")
    count = int(round(periods)) * SAMPLES_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2 * abs(np.mean(samples * np.exp(-2j * np.pi * tone * grid)))


def sweep(time, emf, out):
    """Available input power and output power of each whole step, in dBm."""
    steps = int(np.floor(time[-1] / STEP + 1e-6))
    if steps < 3 or time[0] > 1e-15:
        raise MeasurementError(f"the run holds {steps} whole steps from t = 0, at least 3 are needed")
    power_in, power_out = [], []
    for step in range(steps):
        stop = (step + 1) * STEP
        source = tone_amplitude(time, emf, stop - WINDOW, stop)
        load = tone_amplitude(time, out, stop - WINDOW, stop)
        if source <= 0 or load <= 0:
            raise MeasurementError(f"step {step} carries no tone")
        power_in.append(10 * np.log10(source ** 2 / (8 * PORT_OHM) / 1e-3))
        power_out.append(10 * np.log10(load ** 2 / (2 * PORT_OHM) / 1e-3))
    power_in = np.array(power_in)
    if np.any(np.diff(power_in) <= 0):
        raise MeasurementError("the input power does not rise from step to step")
    return power_in, np.array(power_out)


def compression_point(power_in, power_out):
    """Input power where the gain falls 1 dB under its small-signal value (the first step).

    Returns the point and whether it was reached; a sweep that never compresses gives its last power,
    which is then only a lower bound."""
    gain = power_out - power_in
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        return float(power_in[-1]), False
    index = beyond[0]
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(power_in[index - 1] + fraction * (power_in[index] - power_in[index - 1])), True


def measure_file(path):
    time, (emf, out) = read_vectors(path, 2)
    return compression_point(*sweep(time, emf, out))


def measure(folder):
    values, notes = {}, []
    for state, name in (("ref", "p1db_ref_dbm"), ("max", "p1db_max_dbm")):
        values[name], reached = measure_file(Path(folder) / f"p1db_{state}.dat")
        if not reached:
            notes.append(f"{name}: no 1 dB compression up to {values[name]:.1f} dBm, so the figure is a lower bound")
    return values, notes
