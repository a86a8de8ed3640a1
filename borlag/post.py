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


def measure(bench):
    if bench == "sparams":
        return sparams.measure(run_folder()), []
    if bench == "p1db":
        return p1db.measure(run_folder())
    if bench == "loop":
        return loop.measure(run_folder(), supply())
    if bench == "loop_tone":
        return loop.measure_tone(run_folder(), supply())
    if bench == "startup":
        return loop.measure_startup(run_folder(), supply())
    raise MeasurementError(f"no measurement for bench '{bench}'")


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
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
