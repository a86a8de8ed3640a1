import os
import subprocess
import sys
from pathlib import Path

from tests.test_sparams import ladder, write_state

ROOT = Path(__file__).resolve().parents[1]


def post(bench, folder=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        environment["SIGNOFF_VDD"] = "1.2"
    return subprocess.run([sys.executable, "-m", "borlag.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_sparams_figures_are_printed(tmp_path):
    for code, state in enumerate(ladder()):
        write_state(tmp_path, code, state)
    result = post("sparams", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["max_delay_ps"]) == 187.5
    assert figures["nonmonotonic_steps"] == "0"


def test_an_empty_folder_fails(tmp_path):
    for bench in ("sparams", "p1db", "loop"):
        result = post(bench, tmp_path)
        assert result.returncode != 0
        assert result.stdout == ""


def test_no_run_folder_fails():
    assert post("sparams").returncode != 0


def test_an_unknown_bench_fails(tmp_path):
    assert post("nobench", tmp_path).returncode != 0
