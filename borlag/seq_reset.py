import os
import re
import subprocess
import sys
from pathlib import Path

from borlag.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tests/seq/tb_seq_reset.sv", "rtl/borlag_seq.sv")

COUNT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_result(text):
    """Unknown output bits and the number of checks, each printed exactly once, and the lines
    that name the unknown outputs, which must be there exactly when the count is not zero."""
    values = {}
    unknown = []
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            unknown.append(line)
            continue
        match = COUNT.match(line)
        if not match or match.group(1) not in ("unknown_outputs", "checks"):
            continue
        name, value = match.groups()
        if name in values:
            raise MeasurementError(f"more than one {name} line")
        if not value.isdigit():
            raise MeasurementError(f"{name} = {value} is not a count")
        values[name] = int(value)
    for name in ("checks", "unknown_outputs"):
        if name not in values:
            raise MeasurementError(f"the test printed no {name} line")
    if values["checks"] == 0:
        raise MeasurementError("the test made no checks")
    if (values["unknown_outputs"] == 0) != (not unknown):
        raise MeasurementError(f"unknown_outputs = {values['unknown_outputs']} against {len(unknown)} lines naming them")
    return values["unknown_outputs"], values["checks"], unknown


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_seq_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / source) for source in SOURCES)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "vvp.log").write_text(text)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited with {result.returncode}:\n{text[-2000:]}")
    return read_result(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq" / "reset"))
    try:
        unknown_outputs, checks, unknown = run(folder)
    except (MeasurementError, OSError) as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    for line in unknown:
        print(line)
    print(f"reset_checks = {checks}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
