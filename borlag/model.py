import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from borlag.data import MeasurementError, read_columns, read_vectors
from borlag.sparams import delay_at

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "borlag_line.va"
LIBRARY = ROOT / "model" / "borlag_line.spice"
LINE = ROOT / "spice" / "ttd_line.spice"

CODES = 16
CALIBRATION = {"ref": 0, "b0": 1, "b1": 2, "b2": 4, "b3": 8}
RAILS = ("12p5", "25", "50", "100")
Z0_SQUARED_HALF = 1250  # Z0^2 / 2 in ohm^2, so L = 1250 (Ca + Cb)
PIN_DESIGN = 62.5e-15
DELAY_FREQUENCY = 3e9
AC_SWEEP = "ac lin 241 0.5e9 6.5e9"

# COMPARATOR STIMULUS
# Source half swings in the comparator testbench's amp_mv scale (2.4 mV per unit). Sense
# swings of about 36 and 96 mV bracket the loops of every corner.
AMPLITUDES = (18, 48)
# A loop's half period is the comparator's delay plus the line's edge delay, 90 to 210 ps in
# the calibration states, so a stimulus whose half period is shorter than the delay asks the
# comparator for what the loop never does. The table's periods therefore follow the delay
# that a probe at a long period gives at the same corner and sample.
PROBE_PERIOD = 1.3e-9
LINE_SHARE = (100e-12, 260e-12)
STIMULUS_EDGE = 50e-12
PERIODS_EACH = 2  # the last period of each step is measured, the first lets it settle
REST = 0.5e-9
TAIL = 0.6e-9  # the slowest corner's delay past the last input edge
# Two periods a step at a 2 ps limit gave every delay within 0.1 ps of three periods at
# 1 ps, in 10 s of CPU at tt against 27 s.
COMPARATOR_STEP = "tran 1p {stop} 0 2p"

# MODEL LOOP
LOOP_RELEASE = 1.5e-9
LOOP_PERIODS = 9
LOOP_MEASURED = 5  # periods at the end of the run
LOOP_PASSES = 4
LOOP_FIT = 0.1e-12  # comparator delay in the loop against its table value
LIMITER_VOLTS = 1e-3


# MEASUREMENT

def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError("a waveform needs two or more points and a time for each")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    later = times[times > start]
    if len(later) == 0:
        raise MeasurementError(f"no crossing after {start * 1e9:.3f} ns")
    return later[0]


def read_waveforms(path, count):
    """Time and `count` vectors of a transient's wrdata file.

    The transient cuts its step at breakpoints below what wrdata prints, so repeated times
    are dropped, keeping the first.
    """
    table = read_columns(path, 2 * count)
    time = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasurementError(f"{path}: vector {index} has another scale")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [table[keep, 2 * index + 1] for index in range(count)]


def window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than four points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return time[inside], value[inside]


def mean_over(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def edge_time(time, value, start, stop, directions=(True, False)):
    """Mean 20 to 80% time of the edges inside a window, rising, falling or both."""
    t, v = window(time, value, start, stop)
    low, high = v.min(), v.max()
    if high <= low:
        raise MeasurementError("no swing to time an edge on")
    level20, level80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    edges = []
    for rising in directions:
        first, second = (level20, level80) if rising else (level80, level20)
        for start_time in crossings(t, v, first, rising):
            later = crossings(t, v, second, rising)
            later = later[later > start_time]
            if len(later):
                edges.append(later[0] - start_time)
    if not edges:
        raise MeasurementError("no whole edge inside the window")
    return float(np.mean(edges))


def delays(time, sense, drive, start, stop, mean=None):
    """Mean delay from the sense crossing its mean to the drive crossing the middle of its swing.

    The loop inverts, so a rising sense is answered by a falling drive. Only sense crossings
    inside the window count, and each is paired with the next opposite drive crossing. A
    caller that timed the window on the sense passes the same mean, so that the window's own
    edges stay where they were found.
    """
    if mean is None:
        mean = mean_over(time, sense, start, stop)
    _, drive_window = window(time, drive, start, stop)
    middle = (drive_window.min() + drive_window.max()) / 2
    values = []
    for rising in (True, False):
        answers = crossings(time, drive, middle, not rising)
        for t_in in crossings(time, sense, mean, rising):
            if start <= t_in < stop:
                values.append(first_after(answers, t_in) - t_in)
    if not values:
        raise MeasurementError("no sense crossing inside the window")
    return float(np.mean(values))


def swing(time, value, start, stop):
    _, v = window(time, value, start, stop)
    return float(v.max() - v.min())


def interpolate_delay(table, amplitude, period):
    """Comparator delay at a sense swing and period, bilinear in log swing and period.

    table holds (sense swing, period, delay) for two swings at each of two periods. Outside
    the table the same planes extrapolate.
    """
    if len(table) != 4:
        raise MeasurementError(f"the delay table has {len(table)} entries, 4 expected")
    periods = sorted({entry[1] for entry in table})
    if len(periods) != 2:
        raise MeasurementError("the delay table needs exactly two periods")
    at_period = []
    for stimulus_period in periods:
        rows = sorted((entry[0], entry[2]) for entry in table if entry[1] == stimulus_period)
        if len(rows) != 2 or not 0 < rows[0][0] < rows[1][0]:
            raise MeasurementError("the delay table needs two distinct positive swings at each period")
        (a0, d0), (a1, d1) = rows
        fraction = np.log(amplitude / a0) / np.log(a1 / a0)
        at_period.append(d0 + fraction * (d1 - d0))
    fraction = (period - periods[0]) / (periods[1] - periods[0])
    return float(at_period[0] + fraction * (at_period[1] - at_period[0]))


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the output")
    return {name: figures[name] for name in names}


def design_capacitances(text):
    """The switch-node capacitances that the line's inductors are sized from."""
    values = {}
    for name in ("cspdt", "cdpdt"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)f\s*$", text, re.M)
        if not match:
            raise MeasurementError(f"no .param {name} in femtofarads in the line")
        values[name] = float(match.group(1)) * 1e-15
    return values


def decode(code):
    bits = [(code >> k) & 1 for k in range(4)]
    return {"in_sel": 1 - bits[0], "out_sel": 1 - bits[3],
            "x1": bits[0] ^ bits[1], "x2": bits[1] ^ bits[2], "x3": bits[2] ^ bits[3]}


# SIMULATION

def ngspice(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if run.returncode or re.search(r"^\s*Error|error:|singular|timestep too small", output, re.M | re.I):
        raise MeasurementError(f"ngspice failed on {name}.sp (see {name}.log)")
    return run.stdout


def compile_model(folder):
    target = Path(folder) / "borlag_line.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if run.returncode or not target.exists():
        raise MeasurementError(f"openvaf failed: {run.stdout}{run.stderr}")
    return target


BLOCK_DECK = """Borlag model block runs: switch cells and MIMs
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* SPDT SERIES RON, ARM A SELECTED
Xsr csr asr bsr tasr tbsr ssr ksr vdd 0 spdt
Rssr ssr 0 1k
Rksr ksr 0 1k
Vcsr csr 0 dc 0 ac 1
Vasr asr 0 dc 0

* SPDT NODE, FAR END OPEN AND IDLE ARM ON 50 OHM
Xsc csc asc bsc tasc tbsc ssc ksc vdd 0 spdt
Rssc ssc 0 1k
Rksc ksc 0 1k
Vcsc csc 0 dc 0 ac 1
Rbsc bsc 0 50

* SPDT CALIBRATION END, ARM A
Xst cst ast bst tast tbst sst kst vdd 0 spdt
Rsst sst 0 1k
Rkst kst high 1k
Vast ast 0 dc 0 ac 1
Rcst cst 0 50
Rbst bst 0 50

* DPDT THROUGH RON
Xdr adr bdr pdr qdr xdr vdd 0 dpdt
Rxdr xdr 0 1k
Vadr adr 0 dc 0 ac 1
Vpdr pdr 0 dc 0
Rbdr bdr 0 50
Rqdr qdr 0 50

* DPDT NODE, IDLE RAIL ON 50 OHM
Xdc adc bdc pdc qdc xdc vdd 0 dpdt
Rxdc xdc 0 1k
Vadc adc 0 dc 0 ac 1
Rbdc bdc 0 50
Rqdc qdc 0 50

* SECTION AND PIN MIM
Vsec sec 0 dc 0 ac 1
Xsec sec 0 cap_cmim w=9.076u l=9.076u
Vpin pin 0 dc 0 ac 1
Xpin pin 0 cap_cmim w=6.402u l=6.402u

.control
set num_threads=1
ac lin 3 1e7 3e9
let w = 2 * pi * frequency
let ron_spdt = 1 / real(i(Vasr))
let cnode_spdt = -imag(i(Vcsc)) / w * 1e15
let yend = -i(Vast)
let rterm_end = 1 / real(yend)
let cnode_end = imag(yend) / w * 1e15
let tap_end = real(v(tast))
let ron_dpdt = 1 / real(i(Vpdr))
let cnode_dpdt = -imag(i(Vadc)) / w * 1e15
let csec = -imag(i(Vsec)) / w * 1e15
let cpin = -imag(i(Vpin)) / w * 1e15
* Ron, the termination and its tap at 10 MHz, capacitances at 3 GHz
let ron_spdt_ohm = real(ron_spdt[0])
let ron_dpdt_ohm = real(ron_dpdt[0])
let rterm_end_ohm = real(rterm_end[0])
let tap_end_ratio = real(tap_end[0])
let cnode_spdt_ff = real(cnode_spdt[2])
let cnode_dpdt_ff = real(cnode_dpdt[2])
let cnode_end_ff = real(cnode_end[2])
let c_section_ff = real(csec[2])
let c_pin_ff = real(cpin[2])
print ron_spdt_ohm ron_dpdt_ohm rterm_end_ohm tap_end_ratio cnode_spdt_ff cnode_dpdt_ff cnode_end_ff c_section_ff c_pin_ff
.endc
.end
"""
BLOCK_FIGURES = ("ron_spdt_ohm", "ron_dpdt_ohm", "rterm_end_ohm", "tap_end_ratio", "cnode_spdt_ff",
                 "cnode_dpdt_ff", "cnode_end_ff", "c_section_ff", "c_pin_ff")


def block_run(folder, header, netlist, vdd):
    text = ngspice(folder, "blocks", BLOCK_DECK.format(header=header, netlist=netlist, vdd=vdd))
    figures = parse_figures(text, BLOCK_FIGURES)
    for name, value in figures.items():
        if not value > 0:
            raise MeasurementError(f"block run gave {name} = {value}")
    return figures


def table_periods(probe_delay):
    return tuple(2 * (probe_delay + share) for share in LINE_SHARE)


def stimulus_steps(periods):
    """The comparator stimulus as (start, period, amplitude) steps, amplitude and period changed one at a time."""
    order = [(periods[0], AMPLITUDES[0]), (periods[0], AMPLITUDES[1]),
             (periods[1], AMPLITUDES[1]), (periods[1], AMPLITUDES[0])]
    steps, start = [], REST
    for period, amplitude in order:
        steps.append((start, period, amplitude))
        start += PERIODS_EACH * period
    return steps, start + TAIL


def stimulus_points(steps):
    """PWL points of a square wave about zero in amp_mv units, resting at zero before the first edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for start, period, amplitude in steps:
        for k in range(PERIODS_EACH):
            t = start + k * period
            points += [(t, level), (t + STIMULUS_EDGE, amplitude),
                       (t + period / 2, amplitude), (t + period / 2 + STIMULUS_EDGE, -amplitude)]
            level = -amplitude
    return points


COMPARATOR_DECK = """Borlag model block run: comparator delay against sense swing and period
.include {header}
.include {netlist}

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* CONTROLS, ARM A SENSED AND DRIVEN
Ven en_s 0 {vdd}
Ren en_s en 1k
Rin_sel in_sel 0 1k
Rout_sel out_sel 0 1k
Vcal cal_s 0 {vdd}
Rcal cal_s cal 1k

* SENSE
* A 50 ohm source into the output SPDT's calibration termination. Its mean stays put
* while the swing and the period step, so the coupled threshold stays settled.
Vmean source step {mean}
Bstep step 0 v = 2.4e-3 * v(square)
Vsquare square 0 pwl(
{points})
Rsource source line_out 50
Xout out_c line_out out_b sense_a sense_b out_sel cal vaux 0 spdt
Rout_b out_b 0 50
Cw_sense_a sense_a 0 15f
Cw_sense_b sense_b 0 15f

* DRIVE
Vdrive drive_a drive_pin dc 0
Xin in_c line_in in_b drive_pin drive_b in_sel cal vaux 0 spdt
Rline_in line_in 0 50
Rin_b in_b 0 50
Cw_drive_a drive_pin 0 15f
Cw_drive_b drive_b 0 15f

* COMPARATOR AND DIVIDER
X1 sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd 0 comparator
Cw_clk clk_out 0 5f
Vdiv_en div_en_s 0 pwl(0 0 0.2n 0 0.25n {vdd})
Rdiv_en div_en_s div_en 1k
X2 clk_out div_en div_clk vaux 0 tspc_div8

.control
set num_threads=1
save sense_a i(Vdrive)
{step}
wrdata {data} v(sense_a) i(Vdrive)
.endc
.end
"""


def comparator_run(folder, header, netlist, vdd, name, steps, stop):
    points = "\n".join(f"+ {t:.6e} {value:g}" for t, value in stimulus_points(steps)) + ")"
    text = COMPARATOR_DECK.format(header=header, netlist=netlist, vdd=vdd, points=points, data=f"{name}.dat",
                                  mean=2.4e-3 * max(AMPLITUDES), step=COMPARATOR_STEP.format(stop=f"{stop:.6e}"))
    ngspice(folder, name, text)
    time, (sense, drive) = read_waveforms(Path(folder) / f"{name}.dat", 2)
    return comparator_figures(time, sense, drive, steps)


def comparator_table(folder, header, netlist, vdd):
    """The probe's delay at a long period, then the delay table at periods that follow it."""
    steps = [(REST, PROBE_PERIOD, AMPLITUDES[1])]
    probe = comparator_run(folder, header, netlist, vdd, "probe", steps, REST + PERIODS_EACH * PROBE_PERIOD + TAIL)
    probe_delay = probe["table"][0][2]
    steps, stop = stimulus_steps(table_periods(probe_delay))
    comparator = comparator_run(folder, header, netlist, vdd, "comparator", steps, stop)
    comparator["probe_delay"] = probe_delay
    return comparator


def comparator_figures(time, sense, drive, steps):
    """Delay table and drive figures from the last period of each stimulus step."""
    table, swings, edges = [], [], []
    for start, period, amplitude in steps:
        first = start + (PERIODS_EACH - 1) * period
        last = first + period
        sense_swing = swing(time, sense, first, last)
        delay = delays(time, sense, drive, first, last)
        if not delay < period / 2:
            raise MeasurementError(f"the comparator takes {delay * 1e12:.0f} ps at a {period * 1e12:.0f} ps "
                                   "period, so it does not answer every edge")
        table.append((sense_swing, period, delay))
        swings.append(swing(time, drive, first, last))
        edges.append(edge_time(time, drive, first, last))
    return {"table": table, "drive_swing": float(np.mean(swings)), "drive_edge": float(np.mean(edges))}


# MODEL LINE

def path(tag, code, parts, mode):
    """Netlist lines of the model's path in one state, from node in_TAG to node out_TAG.

    In mode "rf" the path runs between the pins, through the port inductors and both
    SPDTs. In mode "cal" both SPDTs are open and the path runs between their arm ends,
    each terminated as in calibration.
    """
    cspdt, cdpdt = parts["cspdt"], parts["cdpdt"]
    csec = parts["c_section_ff"] * 1e-15
    lines = []
    if mode == "rf":
        port = Z0_SQUARED_HALF * (PIN_DESIGN + cspdt)
        lines += [f"NCpin_{tag} in_{tag} 0 borlag_c c={parts['c_pin_ff'] * 1e-15:.6e}",
                  f"NLin_{tag} in_{tag} s0_{tag} borlag_l l={port:.6e}",
                  f"NSin_{tag} s0_{tag} a1_{tag} 0 borlag_sw ron={parts['ron_spdt_ohm']:.6g} "
                  f"cnode={parts['cnode_spdt_ff'] * 1e-15:.6e}"]
    elif mode == "cal":
        lines.append(f"Vin_{tag} in_{tag} a1_{tag} dc 0")
        lines.append(f"NEin_{tag} a1_{tag} 0 borlag_end rterm={parts['rterm_end_ohm']:.6g} "
                     f"cnode={parts['cnode_end_ff'] * 1e-15:.6e}")
    else:
        raise ValueError(f"no path mode {mode}")

    for stage in range(4):
        before = cspdt if stage == 0 else cdpdt
        after = cspdt if stage == 3 else cdpdt
        rail = RAILS[stage] if (code >> stage) & 1 else "thru"
        section = "" if rail == "thru" else f" csec={csec:.6e}"
        lines.append(f"Xr{stage + 1}_{tag} a{stage + 1}_{tag} e{stage + 1}_{tag} 0 model_rail_{rail} "
                     f"cp={before:.6e} cn={after:.6e}{section}")
        if stage < 3:
            lines.append(f"NSd{stage + 1}_{tag} e{stage + 1}_{tag} a{stage + 2}_{tag} 0 borlag_sw "
                         f"ron={parts['ron_dpdt_ohm']:.6g} cnode={parts['cnode_dpdt_ff'] * 1e-15:.6e}")

    if mode == "rf":
        port = Z0_SQUARED_HALF * (PIN_DESIGN + cspdt)
        lines += [f"NSout_{tag} e4_{tag} s5_{tag} 0 borlag_sw ron={parts['ron_spdt_ohm']:.6g} "
                  f"cnode={parts['cnode_spdt_ff'] * 1e-15:.6e}",
                  f"NLout_{tag} s5_{tag} out_{tag} borlag_l l={port:.6e}",
                  f"NCpout_{tag} out_{tag} 0 borlag_c c={parts['c_pin_ff'] * 1e-15:.6e}"]
    else:
        lines += [f"Vout_{tag} e4_{tag} out_{tag} dc 0",
                  f"NEout_{tag} out_{tag} 0 borlag_end rterm={parts['rterm_end_ohm']:.6g} "
                  f"cnode={parts['cnode_end_ff'] * 1e-15:.6e}"]
    return lines


def model_header(title, osdi):
    return [title, f".include {LIBRARY}", ".control", f"pre_osdi {osdi}", ".endc"]


def model_ac(folder, osdi, parts):
    """S21 of every code of the model line between 50 ohm ends."""
    lines = model_header("Borlag model line, S21 of every code", osdi)
    for code in range(CODES):
        lines += [f"* CODE {code}", f"V_{code} src_{code} 0 dc 0 ac 1", f"R_{code} src_{code} in_{code} 50",
                  *path(code, code, parts, "rf"), f"Rload_{code} out_{code} 0 50"]
    outputs = " ".join(f"2*v(out_{code})" for code in range(CODES))
    lines += [".control", "set num_threads=1", AC_SWEEP, f"wrdata model_ac.dat {outputs}", ".endc", ".end"]
    ngspice(folder, "model_ac", "\n".join(lines) + "\n")
    frequency, responses = read_vectors(Path(folder) / "model_ac.dat", CODES, complex_values=True)
    return frequency, responses


def model_loop(folder, osdi, parts, comparator, targets):
    """One transient of the five calibration loops, each closed by its own comparator delay.

    The comparator is a delay line into a limiter, an RC that gives the drive its edge, and a
    current source of the drive's swing, split by the termination's tap. A hold keeps every
    limiter high until the loops are released, so each loop starts on a settled line and
    runs at a 50% duty cycle from its first edge.
    """
    tau = comparator["drive_edge"] / np.log(4)
    current = parts["tap_end_ratio"] * comparator["drive_swing"] / 2
    stop = LOOP_RELEASE + LOOP_PERIODS * 2 * (max(targets.values()) + 400e-12)
    lines = model_header("Borlag model loop, calibration states", osdi)
    lines.append(f"Vhold hold 0 pwl(0 1 {LOOP_RELEASE:.4e} 1 {LOOP_RELEASE + 1e-12:.4e} 0)")
    for state, code in CALIBRATION.items():
        line_delay = targets[state] - tau * np.log(2)
        if not line_delay > 0:
            raise MeasurementError(f"comparator delay {targets[state] * 1e12:.1f} ps leaves no delay line")
        lines += [f"* STATE {state}", *path(state, code, parts, "cal"),
                  f"Esense_{state} sense_{state} 0 out_{state} 0 {parts['tap_end_ratio']:.6g}",
                  f"Tdelay_{state} sense_{state} 0 late_{state} 0 z0=50 td={line_delay:.6e} rel=10 abs=10",
                  f"Rlate_{state} late_{state} 0 50",
                  f"Blimit_{state} limit_{state} 0 v = tanh((v(late_{state}) + v(hold)) / {LIMITER_VOLTS:g})",
                  f"Rshape_{state} limit_{state} shape_{state} 1k",
                  f"Cshape_{state} shape_{state} 0 {tau / 1e3:.6e}",
                  f"Bdrive_{state} 0 in_{state} i = -{current:.6e} * v(shape_{state})"]
    outputs = " ".join(f"v(sense_{state}) v(shape_{state})" for state in CALIBRATION)
    # With the delay line's default breakpoint control, a few mismatch samples in twenty
    # stopped with a timestep too small, whatever the integration method and step. Fewer
    # breakpoints (rel and abs of 10) ran every one, and the 1 ps step still holds the edges.
    lines += [".option method=gear", ".control", "set num_threads=1", f"tran 1p {stop:.4e} 0 1p",
              f"wrdata model_loop.dat {outputs}", ".endc", ".end"]
    ngspice(folder, "model_loop", "\n".join(lines) + "\n")
    time, vectors = read_waveforms(Path(folder) / "model_loop.dat", 2 * len(CALIBRATION))
    results = {}
    for index, state in enumerate(CALIBRATION):
        sense, shape = vectors[2 * index], vectors[2 * index + 1]
        results[state] = loop_figures(time, sense, -shape, LOOP_RELEASE)
    return results


def loop_figures(time, sense, drive, release):
    """Period, sense swing and comparator delay over the last LOOP_MEASURED periods."""
    settled = release + (time[-1] - release) / 3
    mean = mean_over(time, sense, settled, time[-1])
    edges = crossings(time, sense, mean, True)
    edges = edges[edges > settled]
    if len(edges) < LOOP_MEASURED + 1:
        raise MeasurementError(f"the loop gives {len(edges)} settled periods, {LOOP_MEASURED + 1} edges needed")
    first, last = edges[-LOOP_MEASURED - 1], edges[-1]
    return {"period": (last - first) / LOOP_MEASURED, "swing": swing(time, sense, first, last),
            "delay": delays(time, sense, drive, first, last, mean)}


def predict(folder, header, netlist, vdd):
    folder = Path(folder)
    osdi = compile_model(folder)
    parts = block_run(folder, header, netlist, vdd)
    parts.update(design_capacitances(LINE.read_text()))
    comparator = comparator_table(folder, header, netlist, vdd)
    table = comparator["table"]

    # LOOP, EACH CALIBRATION STATE
    # The comparator's delay is taken at each loop's own swing and period, which the
    # previous pass gave, and the delay line is trimmed by what the model's own
    # limiter and edge add.
    guess_swing = float(np.sqrt(min(entry[0] for entry in table) * max(entry[0] for entry in table)))
    guess_period = float(np.mean([entry[1] for entry in table]))
    targets = {state: interpolate_delay(table, guess_swing, guess_period) for state in CALIBRATION}
    lines = dict(targets)
    for _ in range(LOOP_PASSES):
        loops = model_loop(folder, osdi, parts, comparator, lines)
        for state, loop in loops.items():
            targets[state] = interpolate_delay(table, loop["swing"], loop["period"])
        fit = max(abs(targets[state] - loop["delay"]) for state, loop in loops.items())
        if fit < LOOP_FIT:
            break
        for state, loop in loops.items():
            lines[state] += targets[state] - loop["delay"]
    else:
        raise MeasurementError(f"the model loop does not settle on the comparator's table: {fit * 1e12:.2f} ps "
                               f"apart after {LOOP_PASSES} passes")

    frequency, responses = model_ac(folder, osdi, parts)
    delays_3ghz = np.array([delay_at(frequency, response, DELAY_FREQUENCY) for response in responses])
    periods = {state: loop["period"] for state, loop in loops.items()}
    group_bits = []
    for state in list(CALIBRATION)[1:]:
        at = 1 / periods[state]
        group_bits.append(delay_at(frequency, responses[CALIBRATION[state]], at)
                          - delay_at(frequency, responses[0], at))

    parameters = dict(parts)
    parameters["cspdt_design_ff"] = parameters.pop("cspdt") * 1e15
    parameters["cdpdt_design_ff"] = parameters.pop("cdpdt") * 1e15
    parameters["probe_delay_ps"] = comparator["probe_delay"] * 1e12
    short_period = min(entry[1] for entry in table)
    low_swings = {period: min(entry[0] for entry in table if entry[1] == period) for _, period, _ in table}
    for swing_value, period, delay in table:
        name = ("low" if swing_value == low_swings[period] else "high") + ("_short" if period == short_period else "_long")
        parameters[f"table_swing_{name}_mv"] = swing_value * 1e3
        parameters[f"table_period_{name}_ps"] = period * 1e12
        parameters[f"comparator_delay_{name}_ps"] = delay * 1e12
    parameters["drive_swing_ma"] = comparator["drive_swing"] * 1e3
    parameters["drive_edge_ps"] = comparator["drive_edge"] * 1e12
    for state, loop in loops.items():
        parameters[f"comparator_delay_{state}_ps"] = targets[state] * 1e12
        parameters[f"sense_swing_{state}_mv"] = loop["swing"] * 1e3
    parameters["comparator_fit_ps"] = max(abs(targets[state] - loops[state]["delay"]) for state in loops) * 1e12
    return {
        "period_ps": {state: period * 1e12 for state, period in periods.items()},
        "bit_delay_ps": [(periods[state] - periods["ref"]) / 2 * 1e12 for state in list(CALIBRATION)[1:]],
        "delay_3ghz_ps": list((delays_3ghz - delays_3ghz[0]) * 1e12),
        "group_bit_ps": [value * 1e12 for value in group_bits],
        "parameters": parameters,
    }


# TRANSISTOR LINE

TRANSISTOR_DECK = """Borlag line S21 in codes 0 and 15, for the model's check
.include {header}
.include {netlist}
.include {line}
Vdd vdd 0 {vdd}
Rcal cal 0 1k
{instances}
.control
set num_threads=1
save {saved}
{sweep}
wrdata transistor_ac.dat {outputs}
.endc
.end
"""

TRANSISTOR_INSTANCE = """
* CODE {code}
Vin_sel_{code} in_sel_{code} 0 {in_sel}
Vout_sel_{code} out_sel_{code} 0 {out_sel}
Vx1_{code} x1_{code} 0 {x1}
Vx2_{code} x2_{code} 0 {x2}
Vx3_{code} x3_{code} 0 {x3}
Vp_{code} e_{code} 0 dc 0 ac 1
Rp_{code} e_{code} in_{code} 50
X{code} in_{code} out_{code} ta_in_{code} tb_in_{code} ta_out_{code} tb_out_{code} in_sel_{code} out_sel_{code} cal x1_{code} x2_{code} x3_{code} vdd 0 ttd_line
Rl_{code} out_{code} 0 50
Cta_in_{code} ta_in_{code} 0 20f
Ctb_in_{code} tb_in_{code} 0 20f
Cta_out_{code} ta_out_{code} 0 20f
Ctb_out_{code} tb_out_{code} 0 20f
"""


def transistor_delays(folder, header, netlist, vdd, codes=(0, CODES - 1)):
    """Group delay at 3 GHz of the transistor line in each code, with the drawn cells."""
    instances = []
    for code in codes:
        levels = {name: f"{float(vdd) * value:g}" for name, value in decode(code).items()}
        instances.append(TRANSISTOR_INSTANCE.format(code=code, **levels))
    text = TRANSISTOR_DECK.format(header=header, netlist=netlist, line=LINE, vdd=vdd, sweep=AC_SWEEP,
                                  instances="".join(instances),
                                  saved=" ".join(f"out_{code}" for code in codes),
                                  outputs=" ".join(f"2*v(out_{code})" for code in codes))
    ngspice(folder, "transistor_ac", text)
    frequency, responses = read_vectors(Path(folder) / "transistor_ac.dat", len(codes), complex_values=True)
    return {code: delay_at(frequency, response, DELAY_FREQUENCY) for code, response in zip(codes, responses)}


# COMMANDS

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench():
    folder, header, netlist, vdd = environment()
    result = predict(folder, header, netlist, vdd)
    predict_cpu = cpu_seconds()
    transistor = transistor_delays(folder, header, netlist, vdd)
    model_state = result["delay_3ghz_ps"][CODES - 1]
    transistor_state = (transistor[CODES - 1] - transistor[0]) * 1e12
    figures = {"max_state_error_ps": abs(model_state - transistor_state),
               "model_state15_ps": model_state, "transistor_state15_ps": transistor_state}
    for state, value in zip(list(CALIBRATION)[1:], result["bit_delay_ps"]):
        figures[f"model_bit_{state}_ps"] = value
    for state, value in zip(list(CALIBRATION)[1:], result["group_bit_ps"]):
        figures[f"model_group_{state}_ps"] = value
    for state, period in result["period_ps"].items():
        figures[f"model_frequency_{state}_ghz"] = 1e3 / period
    figures.update(result["parameters"])
    figures["predict_cpu_s"] = predict_cpu
    figures["bench_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    try:
        if arguments == ["bench"]:
            bench()
        elif len(arguments) == 2 and arguments[0] == "predict":
            result = predict(*environment())
            Path(arguments[1]).write_text(json.dumps(result, indent=2) + "\n")
        else:
            sys.exit("usage: python3 -m borlag.model bench | predict OUT.json")
    except MeasurementError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
