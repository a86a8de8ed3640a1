import os
import sys
from pathlib import Path

import numpy as np

from borlag.build import make
from borlag.data import MeasurementError, read_vectors
from borlag.flow import read_logic_estimate, read_routed_logic
from borlag.loop import rising_edges
from borlag.post import report

STATES = ("ref", "b0", "b1", "b2", "b3")
GATE_CYCLES = 8  # gate_short
CLOCK_PERIOD = 5e-9
COUNT_TOLERANCE = 1
LEAST_PERIODS = 3
ROOT = Path(__file__).resolve().parent.parent
LOGIC_ESTIMATE = ROOT / "build" / "logic" / "power.txt"
LOGIC_ROUTED = ROOT / "build" / "flow" / "power.txt"


def falling_edge(time, value, vdd, after):
    """First crossing of vdd/2 downward after `after`, or None."""
    index = np.nonzero((time > after) & (value < vdd / 2))[0]
    if len(index) == 0:
        return None
    index = index[0]
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)


def stored_counts(time, strobe, state, count, vdd):
    """Time, state and count of every strobe, read half a bench-clock period after its rising edge."""
    stores = []
    for edge in rising_edges(time, strobe, vdd):
        at = edge + CLOCK_PERIOD / 2
        if at > time[-1]:
            raise MeasurementError(f"the run ends inside the strobe at {edge * 1e9:.2f} ns")
        index = float(np.interp(at, time, state))
        value = float(np.interp(at, time, count))
        if abs(index - round(index)) > 1e-6 or abs(value - round(value)) > 1e-6:
            raise MeasurementError(f"state {index:g} and count {value:g} at {at * 1e9:.2f} ns are not whole numbers")
        if not 0 <= round(index) < len(STATES) or value < 0:
            raise MeasurementError(f"state {index:g} or count {value:g} at {at * 1e9:.2f} ns is out of range")
        stores.append((edge, int(round(index)), int(round(value))))
    return stores


def divided_period(edges, start, stop):
    """Mean period of the divided-clock edges in the later half of (start, stop), after the state has settled."""
    inside = edges[(edges > start) & (edges < stop)]
    later = inside[len(inside) // 2:]
    if len(later) < LEAST_PERIODS + 1:
        raise MeasurementError(f"{len(inside)} divided-clock edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (later[-1] - later[0]) / (len(later) - 1)


def mean_over(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


def measure(folder, vdd, logic_file=None, routed_file=None):
    folder = Path(folder)
    time, (divided, cal, strobe, state, count, idd) = read_vectors(folder / "whole.dat", 6)
    estimate = read_logic_estimate(logic_file or LOGIC_ESTIMATE)
    logic = read_routed_logic(routed_file or LOGIC_ROUTED)
    values, notes = {}, []

    # CALIBRATION INTERVAL
    starts = rising_edges(time, cal, vdd)
    if len(starts) != 1:
        raise MeasurementError(f"cal must rise once, it rises {len(starts)} times")
    start = starts[0]
    stop = falling_edge(time, cal, vdd, start)
    if stop is None:
        stop = time[-1]
        notes.append("cal is still high at the end of the run")

    # COUNTS
    divided_edges = rising_edges(time, divided, vdd)
    passed = 0
    completed = 0
    previous = start
    for order, (edge, index, counted) in enumerate(stored_counts(time, strobe, state, count, vdd)):
        name = STATES[index]
        if index != order:
            notes.append(f"count {order} belongs to state {name}, so it is not taken")
            previous = edge
            continue
        completed += 1
        expected = GATE_CYCLES * divided_period(divided_edges, previous, edge) / CLOCK_PERIOD
        values[f"count_{name}"] = counted
        values[f"count_{name}_expected"] = expected
        if abs(counted - expected) <= COUNT_TOLERANCE:
            passed += 1
        else:
            notes.append(f"state {name} counts {counted}, its divided clock gives {expected:.2f}")
        previous = edge
    values["cal_states"] = passed

    # SUPPLY CURRENT
    # A stopped loop draws far less than a running one, so the calibration
    # current is given only when every state has stored its count.
    analog = mean_over(time, idd, start, stop) * 1e3
    if completed == len(STATES):
        values["idd_cal_ma"] = analog + logic
    else:
        notes.append(f"idd_cal_ma is not given, because only {completed} of the {len(STATES)} "
                     "calibration states stored a count and the loop did not run throughout")
    values["idd_analog_ma"] = analog
    values["idd_logic_routed_ma"] = logic
    values["idd_logic_est_ma"] = estimate
    values["cal_ns"] = (stop - start) * 1e9
    return values, notes


def bring_up_to_date(folder):
    """The routed sequencer and the unrouted estimate, built once for every bench that reads them."""
    make("flow", Path(folder) / "flow_make.log")
    make("logic-power", Path(folder) / "logic_power_make.log")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder or not supply:
            raise MeasurementError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        try:
            vdd = float(supply)
        except ValueError as error:
            raise MeasurementError(f"SIGNOFF_VDD '{supply}' is not a number") from error
        bring_up_to_date(folder)
        values, notes = measure(folder, vdd)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
