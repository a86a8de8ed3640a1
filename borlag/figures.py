import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from borlag import calibration, loop, sparams
from borlag.data import MeasurementError, read_vectors
from borlag.touchstone import run_conditions

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CALIBRATION_SAMPLE = 1
BITS = calibration.BITS
SIZE = (8.0, 5.0)
DPI = 100
WINDOW = 12e-9  # loop waveform span at the end of the run
COLOURS = dict(zip(CORNERS, ("black", "tab:red", "tab:blue", "tab:green", "tab:orange")))


# INPUTS

def read_run(folder):
    """The 16 states of one sparams run, all on one frequency grid."""
    states = [sparams.read_state(folder, code) for code in range(sparams.STATES)]
    frequency = states[0][0]
    for code, (other, _) in enumerate(states):
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise MeasurementError(f"{folder}: state {code} has another frequency grid")
    return frequency, [parameters for _, parameters in states]


def read_bits(path):
    """The stored bit delays in ps that a calibration bench run printed, bit 0 first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(bit_b[0-3]_cal_ps)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name = match.group(1)
        if name in values:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            values[name] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'") from error
    names = [f"bit_{bit}_cal_ps" for bit in BITS]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    bits = np.array([values[name] for name in names])
    if not np.all(np.isfinite(bits)) or np.any(bits <= 0):
        raise MeasurementError(f"{path}: bit delays that are not finite and positive")
    return bits


# DELAY ERRORS

def relative_delays(frequency, states):
    """Group delay of every state less that of state 0, in ps, states by frequencies."""
    delays = np.array([sparams.group_delay(frequency, parameters["s21"]) for parameters in states])
    return (delays - delays[0]) * 1e12


def uncalibrated_rms(relative):
    """RMS over the states of the relative delay against the nominal 12.5 ps steps, in ps at each frequency."""
    nominal = calibration.nominal_delays()
    return np.array([calibration.rms_error(nominal, column) for column in relative.T])


def calibrated_rms(relative, bits):
    """RMS over the states of the sum of their set bits' stored delays against the relative delay, in ps at each frequency."""
    calibrated = calibration.state_delays(bits)
    return np.array([calibration.rms_error(calibrated, column) for column in relative.T])


def worst_return_loss(states, name):
    """Least return loss in dB over the states at each frequency."""
    return np.min([sparams.loss_db(parameters[name]) for parameters in states], axis=0)


# PLOTS

def save(figure, target):
    # A 256-colour palette keeps each committed plot near a third of its RGBA size.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    image.save(target, optimize=True)


def plot_relative_delay(frequency, states, target):
    relative = relative_delays(frequency, states)
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.92, len(states)))
    for code, row in enumerate(relative):
        axis.plot(frequency / 1e9, row, color=colours[code], linewidth=1.0, label=f"{code}")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("delay relative to code 0 (ps)")
    axis.set_title("Relative group delay of codes 0 to 15, tt, extracted DPDT and SPDT")
    axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axis.grid(True, linewidth=0.3)
    axis.legend(title="code", ncol=2, fontsize=7, title_fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    save(figure, target)


def plot_loss(frequency, states, target):
    figure, (loss_axis, match_axis) = plt.subplots(1, 2, figsize=SIZE)
    gigahertz = frequency / 1e9
    colours = plt.cm.viridis(np.linspace(0, 0.92, len(states)))
    for code, parameters in enumerate(states):
        loss_axis.plot(gigahertz, sparams.loss_db(parameters["s21"]), color=colours[code], linewidth=0.8)
    loss_axis.axhline(6.5, color="black", linestyle="--", linewidth=0.8)
    loss_axis.set_ylabel("insertion loss (dB)")
    loss_axis.set_title("Insertion loss, code 0 (top) to 15, limit on code 0", fontsize=10)
    loss_axis.invert_yaxis()

    match_axis.plot(gigahertz, worst_return_loss(states, "s11"), label="input (S11)")
    match_axis.plot(gigahertz, worst_return_loss(states, "s22"), label="output (S22)")
    match_axis.axhline(10, color="black", linestyle="--", linewidth=0.8)
    match_axis.set_ylabel("return loss, worst code (dB)")
    match_axis.set_title("Return loss, worst over codes", fontsize=10)
    match_axis.invert_yaxis()
    match_axis.legend(fontsize=8)

    for axis in (loss_axis, match_axis):
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(gigahertz[0], gigahertz[-1])
        axis.grid(True, linewidth=0.3)
    figure.suptitle("tt, extracted DPDT and SPDT, dashed lines at the limits")
    figure.tight_layout()
    save(figure, target)


def plot_delay_error(errors, target):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequency, before, after) in errors.items():
        axis.plot(frequency / 1e9, before, color=COLOURS[corner], linewidth=1.0, label=f"{corner} uncalibrated")
        axis.plot(frequency / 1e9, after, color=COLOURS[corner], linewidth=1.0, linestyle="--",
                  label=f"{corner} calibrated")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("RMS state-delay error over 16 codes (ps)")
    axis.set_title("Solid: group delay of the transistor line (extracted switches) against 12.5 ps steps\n"
                   f"Dashed: sums of stored bits (sequencer on the model's periods, sample {CALIBRATION_SAMPLE}) "
                   "against the same group delay", fontsize=9)
    axis.set_xlim(0.5, 6)
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.3)
    axis.legend(ncol=2, fontsize=7)
    figure.tight_layout()
    save(figure, target)


def loop_window(path):
    time, (clock, divided, _) = read_vectors(path, 3)
    if time[-1] - time[0] < WINDOW:
        raise MeasurementError(f"{path}: the run is shorter than the plotted window")
    inside = time >= time[-1] - WINDOW
    return (time[inside] - time[-1] + WINDOW) * 1e9, clock[inside], divided[inside]


def loop_rows(values):
    rows = []
    for bit in BITS:
        from_period = values[f"bit_{bit}_loop_ps"]
        from_group_delay = values[f"bit_{bit}_gd_ps"]
        rows.append([bit, f"{values[f'frequency_{bit}_ghz']:.3f}", f"{from_period:.2f}",
                     f"{from_group_delay:.2f}", f"{from_period - from_group_delay:+.2f}",
                     f"{values[f'bit_{bit}_gap_ps']:+.2f}"])
    return rows


def read_loop(folder):
    """Figures of the transistor loop run and the reference and bit-3 waveforms."""
    vdd = run_conditions(folder)["vdd"]
    values, notes = loop.measure(folder, vdd)
    if notes:
        raise MeasurementError(f"{folder}: " + "; ".join(notes))
    waves = {state: loop_window(Path(folder) / f"loop_{state}.dat") for state in ("ref", "b3")}
    return values, waves


def plot_loop(values, waves, target):
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, width_ratios=(1.5, 1.0))
    for row, (state, (time, clock, divided)) in enumerate(waves.items()):
        axis = figure.add_subplot(grid[row, 0])
        axis.plot(time, clock, linewidth=0.8, label="loop_clk")
        axis.plot(time, divided, linewidth=0.8, label="div_clk")
        period = values[f"period_{state}_ps"]
        axis.set_title(f"{'reference' if state == 'ref' else 'bit 3'}, period {period:.1f} ps", fontsize=9)
        axis.set_ylabel("V")
        axis.set_xlim(0, WINDOW * 1e9)
        axis.grid(True, linewidth=0.3)
        if row == 0:
            axis.legend(fontsize=7, loc="lower left", bbox_to_anchor=(0.0, 1.08), ncol=2, frameon=False)
        else:
            axis.set_xlabel(f"time in the last {WINDOW * 1e9:g} ns of the run (ns)")

    table_axis = figure.add_subplot(grid[:, 1])
    table_axis.axis("off")
    table = table_axis.table(cellText=loop_rows(values),
                             colLabels=["bit", "GHz", "period", "group", "gap", "corrected"],
                             loc="center", cellLoc="center")
    table.auto_set_font_size(False)
    table.set_fontsize(8)
    table.scale(1.0, 1.6)
    table_axis.set_title("Bit delay in ps from half the period change\n(period) against group delay at the\n"
                         "bit state's loop frequency (group), and the\ngap after the read-out correction", fontsize=9)
    figure.suptitle("Transistor loop at tt, extracted DPDT and SPDT", fontsize=10)
    figure.tight_layout()
    save(figure, target)


# MAIN

def plot_run(run, target):
    spec = Path(run) / "spec"
    runs = {corner: read_run(spec / "sparams" / corner) for corner in CORNERS}
    bits = {corner: read_bits(spec / "calibration" / f"{corner}_sample_{CALIBRATION_SAMPLE}" / "command.log")
            for corner in CORNERS}
    values, waves = read_loop(spec / "loop" / "tt")

    errors = {}
    for corner, (frequency, states) in runs.items():
        relative = relative_delays(frequency, states)
        errors[corner] = (frequency, uncalibrated_rms(relative), calibrated_rms(relative, bits[corner]))

    target = Path(target)
    frequency, states = runs["tt"]
    written = [target / name for name in ("relative_delay_tt.png", "loss_tt.png", "delay_error.png", "loop_tt.png")]
    plot_relative_delay(frequency, states, written[0])
    plot_loss(frequency, states, written[1])
    plot_delay_error(errors, written[2])
    plot_loop(values, waves, written[3])
    return written


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m borlag.figures SIGNOFF_RUN TARGET_FOLDER", file=sys.stderr)
        return 2
    try:
        written = plot_run(*arguments)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
