import math
import os
import re
import subprocess
import sys
from pathlib import Path

from borlag.build import make
from borlag.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "seq" / "obj" / "tb_borlag_seq"
STATES = ("ref", "b0", "b1", "b2", "b3")
SHORTEST_PS = 150.0
LONGEST_PS = 5000.0

# The slow case stretches the model's periods until the slowest state runs at
# 0.70 GHz, a little below the 0.71 GHz that the loop reaches at ss_hot.
SLOWEST_LOOP_GHZ = 0.70

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def loop_periods(prediction):
    """The five loop periods in ps, reference first, from a prediction's period_ps table."""
    try:
        table = prediction["period_ps"]
    except (KeyError, TypeError) as error:
        raise MeasurementError("the prediction has no period_ps table") from error
    periods = []
    for state in STATES:
        if state not in table:
            raise MeasurementError(f"the prediction has no period for state {state}")
        try:
            period = float(table[state])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"period of state {state} is not a number: {table[state]!r}") from error
        if not math.isfinite(period) or not SHORTEST_PS <= period <= LONGEST_PS:
            raise MeasurementError(f"period of state {state} is {period} ps, outside {SHORTEST_PS} to {LONGEST_PS} ps")
        periods.append(period)
    return tuple(periods)


def slow_periods(periods, slowest_ghz=SLOWEST_LOOP_GHZ):
    """The periods stretched so that the longest is that of slowest_ghz, never shortened."""
    scale = max(1.0, 1e3 / slowest_ghz / max(periods))
    return tuple(period * scale for period in periods)


def plusargs(periods, slow):
    words = [f"+{state}_ps={period:.3f}" for state, period in zip(STATES, periods)]
    words += [f"+slow_{state}_ps={period:.3f}" for state, period in zip(STATES, slow)]
    return words


def read_result(text):
    """Failures, figures and failure lines of a bench log. The failures line must be there exactly once
    and agree with the number of failure lines."""
    failures = None
    figures = {}
    failed = []
    for line in text.splitlines():
        if line.startswith("FAIL"):
            failed.append(line)
            continue
        if line.startswith("figure "):
            line = line[len("figure "):]
        elif not line.startswith("failures"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"unreadable line '{line}'")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name} is not a number: '{value}'") from error
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is {number}")
        if name == "failures":
            if failures is not None:
                raise MeasurementError("more than one failures line")
            if number < 0 or number != int(number):
                raise MeasurementError(f"failures = {value} is not a count")
            failures = int(number)
        else:
            figures[name] = number
    if failures is None:
        raise MeasurementError("the bench printed no failures line")
    if failures != len(failed):
        raise MeasurementError(f"failures = {failures} against {len(failed)} failure lines")
    return failures, figures, failed


def build(log):
    make("seq", log)
    if not BENCH.is_file():
        raise MeasurementError(f"make seq left no bench at {BENCH}")


def run(periods, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build(folder / "seq_build.log")
    slow = slow_periods(periods)
    result = subprocess.run([str(BENCH), *plusargs(periods, slow)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "seq_bench.log").write_text(text)
    failures, figures, failed = read_result(text)

    # A failing check ends the bench through $fatal, so a non-zero exit is a crash only when no check failed
    if result.returncode != 0 and failures == 0:
        raise MeasurementError(f"the bench exited with {result.returncode} after failures = 0")
    return slow, failures, figures, failed


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"seq_bench: needs SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})", file=sys.stderr)
        return 1

    from borlag.model import predict

    try:
        periods = loop_periods(predict(folder, header, netlist, vdd))
        slow, failures, figures, failed = run(periods, folder)
    except (MeasurementError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    for state, period in zip(STATES, periods):
        print(f"loop_{state}_ps = {period:.3f}")
    print(f"slow_longest_ps = {max(slow):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for line in failed:
        print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
