import os
import sys

from borlag import loop, p1db, sparams
from borlag.data import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(text)


def measure(bench, folder=None):
    """The bench's figures and notes from the files that its deck wrote in folder ($SIGNOFF_DIR by default)."""
    folder = folder or run_folder()
    if bench == "sparams":
        return sparams.measure(folder), []
    if bench == "p1db":
        return p1db.measure(folder)
    if bench == "loop":
        return loop.measure(folder, supply())
    if bench == "loop_tone":
        return loop.measure_tone(folder, supply())
    if bench == "startup":
        return loop.measure_startup(folder, supply())
    raise MeasurementError(f"no measurement for bench '{bench}'")


def report(values, notes):
    """Print notes to stderr and figures as signoff reads them."""
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m borlag.post BENCH", file=sys.stderr)
        return 2
    if arguments[0] == "whole":
        from borlag import whole
        return whole.main()
    try:
        values, notes = measure(arguments[0])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
