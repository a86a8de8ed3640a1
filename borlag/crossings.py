import argparse
import re
import sys
import tomllib
from pathlib import Path

COMMAND = "make review-crossings"
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def read_config(path, seen=None):
    """Rows and corners of a configuration and of everything it includes."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path.resolve() in seen:
        return [], []
    seen.add(path.resolve())
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    rows, corners = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(name, seen)
        rows += more_rows
        corners += more_corners
    return rows + config.get("spec", []), corners + config.get("corner", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number_text(word):
    try:
        return f"{float(word):.4g}"
    except ValueError:
        return word


class Run:
    """One signoff sim run of a bench at a crossing, as its log and exit status left it."""

    def __init__(self, work, bench, corner):
        self.bench, self.corner = bench, corner
        log, status = Path(work) / f"{bench}.{corner}.log", Path(work) / f"{bench}.{corner}.exit"
        self.post = Path(work) / f"{bench}.{corner}" / "spec" / bench / corner / "post.log"
        self.text = log.read_text(errors="replace") if log.exists() else ""
        try:
            self.exit = int(status.read_text().strip())
        except (OSError, ValueError):
            self.exit = None
        self.rows, self.figures, self.faults = {}, {}, []
        for line in self.text.splitlines():
            if match := ROW_LINE.match(line):
                self.rows[match.group(1)] = (match.group(2), match.group(3))
            elif line.startswith(f"{bench} {corner}") and ": " in line:
                label, rest = line.split(": ", 1)
                pairs = [pair.partition("=") for pair in rest.split(", ")]
                if not all(re.fullmatch(r"\w+", name) and sign for name, sign, _ in pairs):
                    self.faults.append(line.strip())
                elif label == f"{bench} {corner}":
                    self.figures.update({name: value for name, _, value in pairs})
            elif line.startswith("SIGNOFF ERROR"):
                self.faults.append(line.strip())

    def fault(self):
        """Why the run gives no figures, or an empty string."""
        if self.exit is None:
            return "the run did not finish"
        if self.faults:
            return self.faults[0]
        if self.exit != 0 and not any(status.startswith("missed") for status, _ in self.rows.values()):
            return f"signoff sim exited with {self.exit} and no row missed"
        return ""

    def judge(self, row):
        """The cell of a row: its worst value and signoff's word for it."""
        if fault := self.fault():
            return "failed", fault
        if row["name"] not in self.rows:
            return "failed", f"no verdict on {row['name']}"
        status, result = self.rows[row["name"]]
        word = status.split()[0]
        if word not in ("met", "missed"):
            return "failed", result
        return f"{number_text(result.split()[0])} {word}", ""

    def measure(self, figure):
        if fault := self.fault():
            return "failed", fault
        value = self.figures.get(figure)
        if value is None and self.post.exists():
            # The log's summary line stops after a few figures, so the rest come from the post log.
            for line in self.post.read_text(errors="replace").splitlines():
                name, equals, rest = line.partition(" = ")
                if equals and name == figure:
                    value = rest.strip()
        if value in (None, "none"):
            return "failed", f"no {figure}"
        return number_text(value), ""


def row_cells(runs, read, label, failures):
    """One table cell per run, with each run's failure reason added to failures."""
    cells = []
    for run in runs:
        cell, reason = read(run)
        cells.append(cell)
        if reason:
            failures.append(f"{label} at {run.corner}: {reason}")
    return cells


def table(config, work, benches, corners, extra=()):
    rows, defined = read_config(config)
    known = {corner["name"]: corner for corner in defined}
    lines, failures, conditions = [], [], []

    # CROSSINGS
    lines += ["| Crossing | Process | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for name in corners:
        corner = known.get(name)
        if corner is None:
            raise SystemExit(f"error: {config} has no corner {name}")
        passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner) or "typical"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passives} |")

    # FIGURES
    lines += ["", "| Bench | Row | Limit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for bench in benches:
        runs = [Run(work, bench, corner) for corner in corners]
        judged = [row for row in rows if row.get("figure", "").split(".")[0] == bench]
        for row in judged:
            cells = row_cells(runs, lambda run: run.judge(row), f"{bench} {row['name']}", failures)
            name = row["name"] + " (stretch)" * bool(row.get("stretch"))
            lines.append(f"| {bench} | {name} | {limit_text(row)} | " + " | ".join(cells) + " |")
            if row.get("at"):
                settings = ", ".join(f"{key} = {value}" for key, value in row["at"].items())
                conditions.append(f"{row['name']} is run at {settings} at every crossing, as its row sets.")
        if judged:
            for figure in [name.split(".", 1)[1] for name in extra if name.split(".")[0] == bench]:
                cells = row_cells(runs, lambda run: run.measure(figure), f"{bench} {figure}", failures)
                lines.append(f"| {bench} | {figure} | no row | " + " | ".join(cells) + " |")
            continue
        figures = list(dict.fromkeys(name for run in runs for name in run.figures)) or ["any figure"]
        for figure in figures:
            cells = row_cells(runs, lambda run: run.measure(figure), f"{bench} {figure}", failures)
            lines.append(f"| {bench} | {figure} | no row | " + " | ".join(cells) + " |")
    return lines, conditions, failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m borlag.crossings")
    parser.add_argument("config")
    parser.add_argument("work")
    parser.add_argument("output")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--extra", nargs="*", default=[], metavar="BENCH.FIGURE",
                        help="figures printed beside a bench's rows")
    args = parser.parse_args(arguments)
    lines, conditions, failures = table(args.config, args.work, args.benches, args.corners, args.extra)

    text = [
        f"Generated by `{COMMAND}` (python3 -m borlag.crossings). Do not edit.",
        "",
        "# Corner crossings",
        "",
        "The sign-off corners pair the slow devices with the worst-case passives and the fast devices with the",
        "best-case ones, at the supply that suits each. The crossings below are the other combinations that",
        "the specification's ranges allow. Each block's shortest bench, and the calibration loop, was run once at",
        f"each of them with the drawn cells as sign-off has them (`signoff sim {args.config} BENCH --corner CROSSING`).",
        "",
        *lines,
        "",
        "A cell gives the worst value and whether the row met its limit there. A run that failed, or that",
        "left a row without a verdict, is marked failed. Benches with no row of their own give their figures",
        "without a verdict, and figures printed beside a row have none either. Rows with mismatch samples are",
        "judged on two draws.",
    ]
    if conditions:
        text += [""] + conditions
    if failures:
        text += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    Path(args.output).write_text("\n".join(text) + "\n")
    if failures:
        print(f"{len(failures)} figures failed to run; see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
