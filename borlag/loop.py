from pathlib import Path

import numpy as np

from borlag.correction import correction_ps
from borlag.data import MeasurementError, read_vectors
from borlag.model import delays, edge_time, mean_over, read_waveforms, swing, window
from borlag.sparams import delay_at

STATES = ("ref", "b0", "b1", "b2", "b3")
CODES = {"ref": 0, "b0": 1, "b1": 2, "b2": 4, "b3": 8}
DIVISION = 8
SETTLED = 0.02  # a period within 2% of the final one counts as settled
LEAST_DIVIDED = 4  # divided periods needed to call the ratio exact


def rising_edges(time, value, vdd):
    """Times where the signal crosses vdd/2 upward after a full swing (below 20% of vdd, then above 80%)."""
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    edges, armed = [], False
    for index in range(1, len(value)):
        if value[index] < low:
            armed = True
        elif armed and value[index] > high:
            armed = False
            crossing = index
            while crossing > 0 and value[crossing - 1] > middle:
                crossing -= 1
            if crossing == 0:
                continue
            t0, t1, v0, v1 = time[crossing - 1], time[crossing], value[crossing - 1], value[crossing]
            edges.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def settled_period(edges):
    """Mean period over the second half of the edges, and the first edge from which every period is settled."""
    if len(edges) < 8:
        raise MeasurementError(f"only {len(edges)} full-swing edges")
    half = len(edges) // 2
    period = (edges[-1] - edges[half]) / (len(edges) - 1 - half)
    periods = np.diff(edges)
    unsettled = np.nonzero(np.abs(periods / period - 1) > SETTLED)[0]
    first = 0 if len(unsettled) == 0 else unsettled[-1] + 1
    if first >= half:
        raise MeasurementError("the oscillation does not settle within the first half of the run")
    return period, edges[first]


def divides_exactly(clock_edges, divided_edges, after):
    """Whether every divided period after `after` spans exactly DIVISION clock periods.

    Each divided period is compared with the mean clock period inside it, since a divider whose
    delay is close to one clock period puts its edges next to clock edges and would make a count
    of clock edges ambiguous.
    """
    divided = divided_edges[divided_edges > after]
    if len(divided) < LEAST_DIVIDED + 1:
        return False
    for start, stop in zip(divided[:-1], divided[1:]):
        inside = clock_edges[(clock_edges > start) & (clock_edges <= stop)]
        if len(inside) < 2:
            return False
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        if abs((stop - start) / period - DIVISION) > 0.25:
            return False
    return True


def clock_after_cal(path, time, clock, cal, vdd):
    """The single rising edge of cal, and the full-swing clock edges after it."""
    starts = rising_edges(time, cal, vdd)
    if len(starts) != 1:
        raise MeasurementError(f"{path}: cal must rise once, it rises {len(starts)} times")
    edges = rising_edges(time, clock, vdd)
    return starts[0], edges[edges > starts[0]]


def read_loop(path, vdd):
    time, (clock, divided, cal) = read_vectors(path, 3)
    start, clock_edges = clock_after_cal(path, time, clock, cal, vdd)
    period, settled_at = settled_period(clock_edges)
    half = len(clock_edges) // 2
    return {"period": period, "startup": settled_at - start, "window": (clock_edges[half], clock_edges[-1]),
            "divides": divides_exactly(clock_edges, rising_edges(time, divided, vdd), settled_at)}


def active_ends(state):
    """Sensed and driven arms of a state: out_sel = not b3 picks the sense, in_sel = not b0 the drive."""
    code = CODES[state]
    return ("a" if code & 8 else "b"), ("a" if code & 1 else "b")


def read_ends(path, state, window_times):
    """Comparator delay in the loop, from the sense crossing its mean to the drive crossing its middle, and the sense edge.

    The window spans whole loop periods, so the sense mean over it is the threshold that the
    coupled comparator settles to.
    """
    time, (sense_a, sense_b, drive_a, drive_b) = read_waveforms(path, 4)
    sensed, driven = active_ends(state)
    sense = sense_a if sensed == "a" else sense_b
    drive = drive_a if driven == "a" else drive_b
    start, stop = window_times
    mean = mean_over(time, sense, start, stop)
    _, near = window(time, drive, start, stop)
    return {"comparator": delays(time, sense, drive, start, stop, mean), "swing": swing(time, sense, start, stop),
            "rise": edge_time(time, sense, start, stop, (True,)), "fall": edge_time(time, sense, start, stop, (False,)),
            "near_peak": float(np.max(near))}


def read_delay_response(path):
    frequency, (s21,) = read_vectors(path, 1, complex_values=True)
    return frequency, s21


def bit_errors(loops, responses):
    """Bit delay from the periods against the group-delay difference at the bit state's own loop frequency, in seconds."""
    errors = {}
    for state in STATES[1:]:
        from_periods = (loops[state]["period"] - loops["ref"]["period"]) / 2
        frequency = 1 / loops[state]["period"]
        from_group_delay = delay_at(*responses[state], frequency) - delay_at(*responses["ref"], frequency)
        errors[state] = (from_periods, from_group_delay)
    return errors


def measure(folder, vdd):
    folder = Path(folder)
    loops, values, notes = {}, {}, []
    for state in STATES:
        try:
            loops[state] = read_loop(folder / f"loop_{state}.dat", vdd)
        except MeasurementError as error:
            notes.append(f"{state}: no steady loop ({error})")
    responses = {state: read_delay_response(folder / f"gd_{state}.dat") for state in STATES}

    values["states_oscillating"] = sum(loop["divides"] for loop in loops.values())
    ends = {}
    for state, loop in loops.items():
        values[f"period_{state}_ps"] = loop["period"] * 1e12
        values[f"frequency_{state}_ghz"] = 1e-9 / loop["period"]
        ends[state] = read_ends(folder / f"ends_{state}.dat", state, loop["window"])
        values[f"comparator_{state}_ps"] = ends[state]["comparator"] * 1e12
        values[f"sense_swing_{state}_mv"] = ends[state]["swing"] * 1e3
        values[f"sense_rise_{state}_ps"] = ends[state]["rise"] * 1e12
        values[f"sense_fall_{state}_ps"] = ends[state]["fall"] * 1e12
        values[f"near_end_peak_{state}_mv"] = ends[state]["near_peak"] * 1e3
    if len(loops) == len(STATES):
        values["startup_ns"] = max(loop["startup"] for loop in loops.values()) * 1e9
        errors = bit_errors(loops, responses)
        raw_gaps, gaps = [], []
        for k, (state, (from_periods, from_group_delay)) in enumerate(errors.items()):
            values[f"bit_{state}_loop_ps"] = from_periods * 1e12
            values[f"bit_{state}_gd_ps"] = from_group_delay * 1e12
            comparator_part = ends[state]["comparator"] - ends["ref"]["comparator"]
            values[f"bit_{state}_comparator_ps"] = comparator_part * 1e12
            values[f"bit_{state}_line_ps"] = (from_periods - from_group_delay - comparator_part) * 1e12

            # READ-OUT CORRECTION
            raw_gap = (from_periods - from_group_delay) * 1e12
            applied = correction_ps(k, values["period_ref_ps"])
            values[f"bit_{state}_raw_gap_ps"] = raw_gap
            values[f"bit_{state}_correction_ps"] = applied
            values[f"bit_{state}_gap_ps"] = raw_gap - applied
            raw_gaps.append(raw_gap)
            gaps.append(raw_gap - applied)
        values["raw_bit_error_ps"] = max(abs(gap) for gap in raw_gaps)
        values["bit_error_ps"] = max(abs(gap) for gap in gaps)
        values["comparator_share_ps"] = max(abs(values[f"bit_{state}_comparator_ps"]) for state in STATES[1:])
    else:
        notes.append("startup_ns and bit_error_ps are not given, since a state has no steady loop")
    return values, notes


LEAST_EDGES = 8  # full-swing edges that make a started loop
HELD = 20e-9  # a loop runs at the end of a phase when its edges over this span are steady
STEADY = 0.05  # periods within 5% of their mean over that span


def falling_edges(time, value, vdd):
    return rising_edges(time, vdd - value, vdd)


def running_until(edges, end):
    """Mean period of a loop that keeps a steady full swing over the HELD span before `end`, or None."""
    held = edges[(edges > end - HELD) & (edges <= end)]
    if len(held) < LEAST_EDGES // 2:
        return None
    periods = np.diff(held)
    period = float(np.mean(periods))
    if np.any(np.abs(periods / period - 1) > STEADY) or end - held[-1] > 2 * period:
        return None
    return period


def read_startup(path, vdd):
    """First edge after cal in the reference state, and the period that each state holds at its end.

    The run enables the loop in the reference state and steps to bit 3 at the falling edge of
    out_sel. A state that does not hold a steady loop at its end has no period.
    """
    time, (clock, cal, out_sel) = read_vectors(path, 3)
    start, edges = clock_after_cal(path, time, clock, cal, vdd)
    steps = falling_edges(time, out_sel, vdd)
    if len(steps) != 1 or steps[0] <= start:
        raise MeasurementError(f"{path}: out_sel must fall once after cal, it falls {len(steps)} times"
                               + (" and first before cal" if len(steps) and steps[0] <= start else ""))
    step = steps[0]
    reference = edges[edges < step]
    first = reference[0] - start if len(reference) >= LEAST_EDGES else None
    return {"first": first, "ref": running_until(reference, step) if first is not None else None,
            "b3": running_until(edges[edges > step], time[-1])}


def read_offset(path, vdd):
    """Comparator offset as the mean gate differential at the last down trip and the up trip after it, or None.

    On a symmetric triangle the comparator's delay moves the two trip levels by equal and
    opposite amounts, so their mean is the offset. Only the last such pair is read, because
    the output's first edge after cal answers the enable, and at the slow corners it comes
    after the triangle's first peak.
    """
    time, (output, gate_a, gate_b, cal) = read_vectors(path, 4)
    start, _ = clock_after_cal(path, time, output, cal, vdd)
    ups = rising_edges(time, output, vdd)
    downs = falling_edges(time, output, vdd)
    ups, downs = ups[ups > start], downs[downs > start]
    paired = [down for down in downs if np.any(ups > down)]
    if not paired:
        return None
    down = paired[-1]
    up = ups[ups > down][0]
    difference = gate_a - gate_b
    return float(np.interp(up, time, difference) + np.interp(down, time, difference)) / 2


def measure_startup(folder, vdd):
    folder = Path(folder)
    run = read_startup(folder / "start.dat", vdd)
    values, notes = {"startup_states": 0}, []
    if run["first"] is None:
        notes.append("ref: the loop does not reach full swing")
    else:
        values["first_edge_ref_ns"] = run["first"] * 1e9
    for state in ("ref", "b3"):
        if run[state] is None:
            notes.append(f"{state}: the loop does not hold a steady full swing at the end of the state")
            continue
        values["startup_states"] += 1
        values[f"period_{state}_ps"] = run[state] * 1e12
    offset = read_offset(folder / "offset.dat", vdd)
    if offset is None:
        notes.append("offset: the comparator does not trip both ways on the triangle")
    else:
        values["offset_mv"] = offset * 1e3
    return values, notes


def measure_tone(folder, vdd):
    """Bit-3 loop period without and with a tone at rf_in, and the bit-delay shift that the tone causes."""
    folder = Path(folder)
    quiet = read_loop(folder / "tone_off.dat", vdd)
    tone = read_loop(folder / "tone_on.dat", vdd)
    values = {"period_quiet_ps": quiet["period"] * 1e12, "period_tone_ps": tone["period"] * 1e12,
              "bit3_shift_ps": (tone["period"] - quiet["period"]) / 2 * 1e12}
    return values, []
