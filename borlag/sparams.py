from pathlib import Path

import numpy as np
import skrf

from borlag.data import MeasurementError, read_vectors

STATES = 16
DELAY_FREQUENCY = 3e9
STEP = 12.5e-12


def group_delay(frequency, s21):
    """Negative derivative of the unwrapped S21 phase with respect to angular frequency, in seconds."""
    if len(frequency) < 3:
        raise MeasurementError("group delay needs at least three frequencies")
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency))


def delay_at(frequency, s21, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(at, frequency, group_delay(frequency, s21)))


def loss_db(values):
    return -skrf.mathFunctions.complex_2_db(np.asarray(values))


def network(frequency, parameters, name):
    """The state as a two-port on 50 ohm, for Touchstone files and plots."""
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0] = parameters["s11"], parameters["s21"]
    matrix[:, 0, 1], matrix[:, 1, 1] = parameters["s12"], parameters["s22"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=50, name=name)


def read_state(folder, state):
    frequency, (s11, s21, s12, s22) = read_vectors(Path(folder) / f"sp_s{state:02d}.dat", 4, complex_values=True)
    return frequency, {"s11": s11, "s21": s21, "s12": s12, "s22": s22}


def figures(states):
    """The row figures from a list of (frequency, parameters) for codes 0 to 15."""
    if len(states) != STATES:
        raise MeasurementError(f"{len(states)} states, {STATES} expected")
    frequency = states[0][0]
    for code, (other, _) in enumerate(states):
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise MeasurementError(f"state {code} has another frequency grid")

    delays = np.array([delay_at(frequency, parameters["s21"], DELAY_FREQUENCY) for _, parameters in states])
    relative = delays - delays[0]
    gain_db = np.array([-loss_db(parameters["s21"]) for _, parameters in states])
    spread = gain_db - gain_db.mean(axis=0)
    over_band = np.array([group_delay(frequency, parameters["s21"]) for _, parameters in states])
    over_band -= over_band[0]
    return {
        "max_delay_ps": relative[-1] * 1e12,
        "nonmonotonic_steps": int(np.sum(np.diff(relative) <= 0)),
        "ref_il_db": float(np.max(loss_db(states[0][1]["s21"]))),
        "s11_rl_db": float(min(np.min(loss_db(parameters["s11"])) for _, parameters in states)),
        "s22_rl_db": float(min(np.min(loss_db(parameters["s22"])) for _, parameters in states)),
        "amp_rms_db": float(np.max(np.sqrt(np.mean(spread ** 2, axis=0)))),
        "step_min_ps": float(np.min(np.diff(relative)) * 1e12),
        "step_max_ps": float(np.max(np.diff(relative)) * 1e12),
        "delay_rms_error_ps": float(np.sqrt(np.mean((relative - STEP * np.arange(STATES)) ** 2)) * 1e12),
        "delay_flatness_ps": float(np.max(np.abs(over_band - relative[:, None])) * 1e12),
    }


def measure(folder):
    return figures([read_state(folder, state) for state in range(STATES)])
