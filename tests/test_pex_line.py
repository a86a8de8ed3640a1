import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from borlag import sparams
from borlag.data import read_vectors

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("spdt", "dpdt")
SCHEMATICS = ("inductor", "rail_thru", "rail_12p5", "rail_25", "rail_50", "rail_100")
CODES = (0, 15)
CORNER_LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                    ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
LOSS_TOLERANCE_DB = 0.02
DELAY_TOLERANCE_PS = 0.1


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in OSDI:
        assert (folder / "osdi" / name).is_file(), f"no {name} under {folder}"
    return folder


def netlists(form):
    folder = ROOT / "build" / "pex" / ("magic" if form == "magic" else "")
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    for path in paths:
        assert path.is_file(), f"{path} is missing (make pex)"
    return paths


def deck(form):
    """The sparams bench's circuit with the given cell netlists, at tt for codes 0 and 15."""
    ngspice = kit()
    options = tomllib.loads((ROOT / "signoff" / "borlag.toml").read_text())["spice"]["options"]
    bench = (ROOT / "benches" / "sparams.sp").read_text()
    title, circuit = bench.split("\n.control")[0].replace("$ROOT", str(ROOT)).split("\n", 1)

    lines = [title, ".control", *(f"pre_osdi {ngspice / 'osdi' / name}" for name in OSDI), ".endc"]
    lines += [f".lib {ngspice / 'models' / library} {section}" for library, section in CORNER_LIBRARIES]
    lines += [f".option {options}", ".temp 27", ".param vdd=1.2"]
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in SCHEMATICS]
    lines += [f".include {path}" for path in netlists(form)]
    lines.append(circuit)

    lines += [".control", "set num_threads=1", "save out1"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "ac lin 221 0.5e9 6e9",
                  "let s21 = 2 * v(out1)", f"wrdata s21_{code:02d}.dat s21"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, form):
    folder.mkdir()
    (folder / "line.sp").write_text(deck(form))
    run = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "line.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice failed, see {folder / 'line.log'}"
    return {code: read_vectors(folder / f"s21_{code:02d}.dat", 1, complex_values=True) for code in CODES}


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pex_line")
    return {form: simulate(folder / form, form) for form in ("merged", "magic")}


@pytest.mark.parametrize("code", CODES)
def test_merged_cells_give_magic_s21(responses, code):
    frequency, (merged,) = responses["merged"][code]
    other, (magic,) = responses["magic"][code]
    assert np.allclose(frequency, other, rtol=1e-9, atol=0)

    loss = np.abs(sparams.loss_db(merged) - sparams.loss_db(magic))
    assert np.max(loss) <= LOSS_TOLERANCE_DB

    delay = np.abs(sparams.group_delay(frequency, merged) - sparams.group_delay(frequency, magic)) * 1e12
    assert np.max(delay) <= DELAY_TOLERANCE_PS
