import os
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

from borlag import model
from borlag.correction import correction_ps
from borlag.build import make
from borlag.data import MeasurementError, read_vectors

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "calibration" / "calibration_tb"
PDK_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

STATES = ("ref", "b0", "b1", "b2", "b3")
BITS = STATES[1:]
CODES = 16
DIVISION = 8
GATE_CYCLES = 1024
CLOCK_PERIOD_PS = 5000.0
COUNT_PS = CLOCK_PERIOD_PS / (2 * DIVISION * GATE_CYCLES)  # bit delay of one count, 0.305 ps
REFERENCE_COUNT_PS = CLOCK_PERIOD_PS / (DIVISION * GATE_CYCLES)  # reference loop period of one count
DECISIONS = 2 * DIVISION  # comparator decisions in one divided cycle
NOMINAL_STEP_PS = 12.5
HARNESS_FIGURES = ("cycles", "done", "error", "cal", "rd_data_0", "rd_data_1", "rd_data_2", "rd_data_3",
                   "reference_count")

# Output noise of the linear chain is integrated over this band and referred to
# the sense node by the mid-band gain, so the comparator's own roll-off sets the
# noise bandwidth.
NOISE_START_HZ = 1e7
NOISE_STOP_HZ = 2e10
MIDBAND_HZ = 3e8


# STATE DELAYS

def state_delays(bit_delays):
    """Delay of every code 0..15 as the sum of the delays of its set bits."""
    bits = np.asarray(bit_delays, dtype=float)
    if bits.shape != (4,):
        raise MeasurementError(f"{bits.size} bit delays, 4 expected")
    return np.array([sum(bits[k] for k in range(4) if code >> k & 1) for code in range(CODES)])


def rms_error(delays, reference):
    delays = np.asarray(delays, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if delays.shape != (CODES,) or reference.shape != (CODES,):
        raise MeasurementError(f"state delays of shapes {delays.shape} and {reference.shape}, {CODES} expected")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(reference)):
        raise MeasurementError("state delays that are not finite")
    return float(np.sqrt(np.mean((delays - reference) ** 2)))


def nominal_delays():
    return NOMINAL_STEP_PS * np.arange(CODES)


# HARNESS

def build_harness(log):
    make("calibration-tb", log)


def harness_arguments(divided_ps, phase_ps, jitter_ps, seed):
    arguments = [f"+{state}_fs={round(divided_ps[state] * 1000)}" for state in STATES]
    arguments += [f"+phase_fs={round(phase_ps * 1000)}", f"+jitter_fs={round(jitter_ps * 1000)}", f"+seed={int(seed)}"]
    return arguments


def parse_harness(text):
    """Figures of the harness, each printed once as `name = integer`."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name.startswith("-") or " " in name:
            continue
        if name in values:
            raise MeasurementError(f"harness prints {name} twice")
        try:
            values[name] = int(value)
        except ValueError as error:
            raise MeasurementError(f"harness line '{line.strip()}' is unreadable") from error
    missing = [name for name in HARNESS_FIGURES if name not in values]
    if missing:
        raise MeasurementError(f"harness output has no {', '.join(missing)}")
    return values


def check_calibration(values):
    """The four bit delays and the reference count, from a calibration that ended with done and cal low."""
    if values["error"] != 0 or values["done"] != 1:
        raise MeasurementError(f"calibration ended with done {values['done']} and error {values['error']}")
    if values["cal"] != 0:
        raise MeasurementError("cal is still high after done")
    if values["reference_count"] <= 0:
        raise MeasurementError(f"reference count of {values['reference_count']}")
    return [values[f"rd_data_{k}"] for k in range(4)], values["reference_count"]


def read_out(counts, reference_count):
    """Bit delays in ps by the read-out formula, raw and corrected, and the reference period in ps."""
    raw = np.asarray(counts, dtype=float) * COUNT_PS
    if raw.shape != (4,):
        raise MeasurementError(f"{raw.size} bit counts, 4 expected")
    reference_period = reference_count * REFERENCE_COUNT_PS
    corrections = np.array([correction_ps(k, reference_period) for k in range(4)])
    return raw, raw - corrections, reference_period


def run_harness(divided_ps, phase_ps, jitter_ps, seed, log=None):
    command = [str(HARNESS)] + harness_arguments(divided_ps, phase_ps, jitter_ps, seed)
    result = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise MeasurementError(f"harness exited with {result.returncode}: {output[-1000:]}")
    return check_calibration(parse_harness(result.stdout))


# COMPARATOR NOISE

NOISE_DECK = """Borlag comparator noise at its balance point

.include {header}
.include {netlist}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {{vdd}}
Vaux vaux 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en 1k
Rin_sel in_sel 0 1k
Rout_sel out_sel 0 1k
Vcal cal_s 0 {{vdd}}
Rcal cal_s cal 1k

* SENSE
* The 50 ohm source stands for the line's far end. It is set after a first
* operating point so that the sense node rests at the sense mean.
Vsense source 0 dc {sense_mean} ac 1
Rsource source line_out 50
Xout out_c line_out out_b sense_a sense_b out_sel cal vaux 0 spdt
Rout_b out_b 0 50
Cw_sense_a sense_a 0 15f
Cw_sense_b sense_b 0 15f

* DRIVE
Xin in_c line_in in_b drive_a drive_b in_sel cal vaux 0 spdt
Rline_in line_in 0 50
Rin_b in_b 0 50
Cw_drive_a drive_a 0 15f
Cw_drive_b drive_b 0 15f

* COMPARATOR
X1 sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd 0 comparator
Cw_clk clk_out 0 10f

.control
{osdi}
set num_threads=1
* KLU gives wrong .noise results, so this run uses Sparse. The comparator at its balance point,
* with the duty feedback closed, does not converge by Newton from zero at any seed, and ngspice
* falls back to gmin stepping. In some samples that first Newton pass met a singular pivot at
* an internal node of a duty-feedback rppd before the fall-back (tt seed 11), so noopiter starts
* each operating point with gmin stepping, which reaches the same point.
option sparse noopiter
op
let source_v = {sense_mean} * v(source) / v(sense_a)
alter vsense dc = $&source_v
op
print v(sense_a) v(source)
ac dec 20 {start:g} {stop:g}
let sense = v(sense_a)
let chain = v(x1.o4a) - v(x1.o4b)
wrdata noise_ac.dat sense chain
noise v(x1.o4a, x1.o4b) Vsense dec 20 {start:g} {stop:g}
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc

.end
"""


def noise_deck(header, netlist, sense_mean):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    osdi = "\n".join(f"pre_osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in PDK_OSDI)
    return NOISE_DECK.format(header=header, netlist=netlist, sense_mean=sense_mean, osdi=osdi,
                             start=NOISE_START_HZ, stop=NOISE_STOP_HZ)


def midband_gain(frequency, sense_gain, chain_gain):
    """Gain from the sense node to the end of the linear chain at MIDBAND_HZ."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or not frequency[0] <= MIDBAND_HZ <= frequency[-1]:
        raise MeasurementError("the AC run does not span the mid band in rising frequencies")
    chain = np.interp(MIDBAND_HZ, frequency, np.abs(chain_gain))
    gain = chain / np.interp(MIDBAND_HZ, frequency, np.abs(sense_gain))
    if not np.isfinite(gain) or gain < 1:
        raise MeasurementError(f"comparator gain of {gain:.3g} from the sense node")
    return float(gain)


def integrated_noise(frequency, density):
    """RMS of a noise density in V/sqrt(Hz) over its frequencies, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise run has too few or unordered frequencies")
    return float(np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def run_noise(folder, header, netlist, sense_mean):
    folder = Path(folder)
    for name in ("noise_ac.dat", "noise_spectrum.dat"):
        (folder / name).unlink(missing_ok=True)
    model.ngspice(folder, "noise", noise_deck(header, netlist, sense_mean))
    frequency, (sense, chain) = read_vectors(folder / "noise_ac.dat", 2, complex_values=True)
    noise_frequency, (output_noise,) = read_vectors(folder / "noise_spectrum.dat", 1)
    gain = midband_gain(frequency, sense, chain)
    return integrated_noise(noise_frequency, output_noise) / gain, gain


def decision_jitter(noise_v, slope_v_per_ps):
    """Timing noise of one decision and of one divided cycle in ps, decisions taken as independent."""
    if not slope_v_per_ps > 0:
        raise MeasurementError(f"sense slope of {slope_v_per_ps} V/ps")
    single = noise_v / slope_v_per_ps
    return single, single * np.sqrt(DECISIONS)


# BENCH

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SEED", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["SIGNOFF_VDD"] = float(settings["SIGNOFF_VDD"])
        settings["SIGNOFF_SEED"] = int(settings["SIGNOFF_SEED"])
    except ValueError as error:
        raise MeasurementError(f"unreadable supply or seed ({error})") from error
    return settings


def prediction_figures(prediction):
    """Loop periods, 3 GHz state delays and group-delay bits of the model, checked for shape."""
    try:
        periods = {state: float(prediction["period_ps"][state]) for state in STATES}
        delays = np.array([float(value) for value in prediction["delay_3ghz_ps"]])
        group_bits = np.array([float(value) for value in prediction["group_bit_ps"]])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"model prediction lacks a figure ({error!r})") from error
    if delays.shape != (CODES,) or group_bits.shape != (4,):
        raise MeasurementError(f"model gives {delays.size} state delays and {group_bits.size} group-delay bits")
    values = list(periods.values()) + list(delays) + list(group_bits)
    if not all(np.isfinite(values)) or min(periods.values()) <= 0:
        raise MeasurementError("model prediction has periods or delays that are not finite and positive")
    return periods, delays, group_bits


def sense_figures(parameters, periods):
    """Sense mean in V and slope at the crossing in V/ps, for the state whose crossing is slowest.

    The sense is taken as a sine of its swing at the loop frequency, the slowest edge the loop
    can have, so the jitter estimate errs high.
    """
    slowest = None
    for state in STATES:
        try:
            swing = float(parameters[f"sense_swing_{state}_mv"]) * 1e-3
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"model parameters lack the sense swing of {state} ({error!r})") from error
        if not swing > 0:
            raise MeasurementError(f"sense swing of {swing} V in state {state}")
        slope = np.pi * swing / periods[state]
        if slowest is None or slope < slowest[1]:
            slowest = (swing / 2, slope)
    return slowest


def measure(settings, prediction):
    folder = Path(settings["SIGNOFF_DIR"])
    periods, model_delays, group_bits = prediction_figures(prediction)
    sense_mean, slope = sense_figures(prediction.get("parameters", {}), periods)

    # JITTER ESTIMATE
    # The jitter is an estimate. The noise is taken at the comparator's
    # small-signal balance point, and the decisions of a divided cycle are taken
    # as independent.
    noise_v, gain = run_noise(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], sense_mean)
    single_ps, divided_jitter_ps = decision_jitter(noise_v, slope)

    # DRAWS
    corner_key = zlib.crc32(settings["SIGNOFF_CORNER"].encode())
    generator = np.random.default_rng([settings["SIGNOFF_SEED"], corner_key])
    phase_ps = float(generator.uniform(0, CLOCK_PERIOD_PS))
    harness_seed = int(generator.integers(1, 2**31 - 1))

    # SEQUENCER
    build_harness(folder / "harness_build.log")
    divided_ps = {state: DIVISION * periods[state] for state in STATES}
    counts, reference_count = run_harness(divided_ps, phase_ps, divided_jitter_ps, harness_seed,
                                          folder / "harness.log")
    raw, bits, reference_period = read_out(counts, reference_count)

    # COMPARISON
    calibrated = state_delays(bits)
    values = {"rms_error_ps": rms_error(calibrated, model_delays),
              "rms_error_raw_ps": rms_error(state_delays(raw), model_delays),
              "rms_error_uncal_ps": rms_error(nominal_delays(), model_delays)}
    for k, name in enumerate(BITS):
        values[f"bit_{name}_counts"] = counts[k]
        values[f"bit_{name}_raw_ps"] = raw[k]
        values[f"bit_{name}_correction_ps"] = raw[k] - bits[k]
        values[f"bit_{name}_cal_ps"] = bits[k]
        values[f"bit_{name}_gd_ps"] = group_bits[k]
        values[f"bit_{name}_3ghz_ps"] = model_delays[1 << k]
    values["max_state_error_ps"] = float(np.max(np.abs(calibrated - model_delays)))
    values["max_state_error_raw_ps"] = float(np.max(np.abs(state_delays(raw) - model_delays)))
    values["reference_count"] = reference_count
    values["reference_period_ps"] = reference_period
    for state in STATES:
        values[f"model_period_{state}_ps"] = periods[state]
    values["sense_noise_uv"] = noise_v * 1e6
    values["sense_slope_mv_per_ps"] = slope * 1e3
    values["comparator_gain"] = gain
    values["decision_jitter_ps"] = single_ps
    values["divided_jitter_ps"] = divided_jitter_ps
    values["clock_phase_ps"] = phase_ps
    return values


def main():
    try:
        settings = environment()
        prediction = model.predict(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"],
                                   settings["SIGNOFF_NETLIST"], settings["SIGNOFF_VDD"])
        values = measure(settings, prediction)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("note: the jitter figures are an estimate from a .noise run at the comparator's balance point",
          file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
