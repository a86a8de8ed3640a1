import fcntl
import os
import subprocess
from pathlib import Path

from borlag.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def make(target, log):
    """Bring a make target up to date, one bench at a time, and keep make's output in log."""
    # A bench started under make would hand its job server to this make, so the parent's
    # flags are dropped.
    inherited = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    settings = {name: value for name, value in os.environ.items() if name not in inherited}
    lock_path = ROOT / "build" / f"{target}.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, env=settings,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"make {target} failed, see {log}:\n{output.strip()[-2000:]}")
