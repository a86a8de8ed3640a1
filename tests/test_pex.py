from pathlib import Path

import pytest

from borlag import pex

CASE = Path(__file__).parent / "cases" / "pex_fingers.spice"


def instances(text):
    return [line for line in text.splitlines() if pex.MOS.match(line)]


def parameters(line):
    return {key: pex.number(value) for key, value in pex.PARAMETER.findall(line)}


def test_fingers_merge_into_one_device():
    merged = pex.merge(CASE.read_text())
    devices = instances(merged)
    assert len(devices) == 2
    switch = parameters(devices[0])
    assert devices[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert switch["ng"] == 3
    assert switch["w"] == pytest.approx(3 * 2.59e-6)


def test_flipped_fingers_swap_their_junctions():
    switch = parameters(instances(pex.merge(CASE.read_text()))[0])
    # X1 has its drain on b, so its drain area lands on the source side of the merged device.
    assert switch["ad"] == pytest.approx((0.49 + 0.30 + 0.49) * 1e-12)
    assert switch["as"] == pytest.approx((0.30 + 0.49 + 0.30) * 1e-12)
    assert switch["pd"] == pytest.approx((2.97 + 1.20 + 2.97) * 1e-6)


def test_other_lines_pass_through():
    merged = pex.merge(CASE.read_text())
    assert "Cw0 a vss 4.1e-16" in merged
    assert ".ends cell" in merged


def test_multiplied_devices_are_refused():
    with pytest.raises(SystemExit):
        pex.merge(".subckt c a g b vss\nX0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2\n.ends c\n")
