import math
import os
import re
import sys
from pathlib import Path

from borlag.build import make
from borlag.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DRC_REPORT = Path("reports") / "ihp-sg13g2" / "borlag_seq" / "base" / "5_route_drc.rpt"
LOGIC_ESTIMATE = ROOT / "build" / "logic" / "power.txt"
CORNERS = ("slow", "fast")

CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations", "cells", "cell_area_um2",
                  "die_width_um", "die_height_um")
LAYOUT_FIGURES = CORNER_FIGURES[2:]
COUNTS = ("route_violations", "antenna_violations", "cells")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations",
           *(f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")),
           *LAYOUT_FIGURES)

# A slack beyond this means that OpenSTA found no constrained path
LONGEST_SLACK_NS = 1e3

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


# REPORTS

def read_figures(path, names):
    """Each of names exactly once as `name = number`, finite, and no other line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        name, word = match.groups()
        if name not in names:
            raise MeasurementError(f"{path}: unexpected figure {name}")
        if name in values:
            raise MeasurementError(f"{path}: more than one {name} line")
        try:
            value = float(word)
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} is not a number: '{word}'") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is {word}")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise MeasurementError(f"{path}: {name} = {word} is not a count")
        if name.endswith("_slack_ns") and abs(value) > LONGEST_SLACK_NS:
            raise MeasurementError(f"{path}: {name} = {word}, so no path was timed")
        values[name] = int(value) if name in COUNTS else value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} line")
    return values


def count_route_violations(path):
    """Violations listed in the detailed router's DRC report. The router writes the report even
    when it is clean, so a missing file is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    return sum(1 for line in text.splitlines() if VIOLATION.match(line))


def worst(corners, name):
    """The least value of name over the corners' figures."""
    if not corners:
        raise MeasurementError(f"no corner to take the worst {name} from")
    return min(figures[name] for figures in corners.values())


def collect(folder):
    """figures.txt from the per-corner reports and the router's DRC report."""
    folder = Path(folder)
    corners = {corner: read_figures(folder / f"corner_{corner}.txt", CORNER_FIGURES) for corner in CORNERS}
    figures = {
        "setup_slack_ns": worst(corners, "setup_slack_ns"),
        "hold_slack_ns": worst(corners, "hold_slack_ns"),
        "route_violations": count_route_violations(folder / DRC_REPORT),
    }
    for corner, values in corners.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    for name in LAYOUT_FIGURES:
        if len({values[name] for values in corners.values()}) != 1:
            raise MeasurementError(f"{name} differs between corners: {[values[name] for values in corners.values()]}")
        figures[name] = corners[CORNERS[0]][name]
    lines = [f"{name} = {figures[name]:g}" if name in COUNTS else f"{name} = {figures[name]:.4f}" for name in FIGURES]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return figures


def read_logic_estimate(path):
    """Sequencer current in mA from the power report's `idd_logic_est_ma = VALUE` line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror} (made by `make logic-power`)") from error
    for line in lines:
        name, _, value = line.partition("=")
        if name.strip() == "idd_logic_est_ma":
            try:
                current = float(value)
            except ValueError as error:
                raise MeasurementError(f"{path}: unreadable estimate '{value.strip()}'") from error
            if not math.isfinite(current) or current <= 0:
                raise MeasurementError(f"{path}: estimate {current} mA is not a positive current")
            return current
    raise MeasurementError(f"{path}: no idd_logic_est_ma line")


def read_routed_logic(path):
    """Sequencer current in mA from the routed power report's `idd_logic_routed_ma = VALUE` line."""
    value = read_figures(path, ("idd_logic_routed_ma",))["idd_logic_routed_ma"]
    if value <= 0:
        raise MeasurementError(f"{path}: idd_logic_routed_ma = {value} is not a current")
    return value


def read_results(folder):
    figures = read_figures(Path(folder) / "figures.txt", FIGURES)
    for kind in ("setup", "hold"):
        corner_values = [figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS]
        if not math.isclose(figures[f"{kind}_slack_ns"], min(corner_values), abs_tol=1e-4):
            raise MeasurementError(f"{kind}_slack_ns = {figures[f'{kind}_slack_ns']} is not the worst of {corner_values}")
    return figures, read_routed_logic(Path(folder) / "power.txt")


# BENCH

def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    make("flow", folder / "flow_make.log")
    make("logic-power", folder / "logic_power_make.log")
    figures, routed = read_results(WORK)
    return figures, routed, read_logic_estimate(LOGIC_ESTIMATE)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["collect"] and len(arguments) == 2:
        try:
            figures = collect(arguments[1])
        except (MeasurementError, OSError) as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        for name in FIGURES:
            print(f"{name} = {figures[name]}")
        return 0
    if arguments:
        print("usage: python3 -m borlag.flow [collect FOLDER]", file=sys.stderr)
        return 2

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("flow: needs SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures, routed, estimate = run(folder)
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if name in COUNTS else f"{name} = {value:.4f}")
    print(f"idd_logic_routed_ma = {routed:.4f}")
    print(f"idd_logic_est_ma = {estimate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
