from pathlib import Path

import pytest

from borlag import pex

CASE = Path(__file__).parent / "cases" / "pex_fingers.spice"


def instances(text):
    return [line for line in text.splitlines() if pex.MOS.match(line)]


def parameters(line):
    return {key: value for key, value in pex.PARAMETER.findall(line)}


def values(line):
    return {key: pex.number(value) for key, value in parameters(line).items()}


def test_fingers_merge_into_one_device():
    devices = instances(pex.merge(CASE.read_text()))
    assert len(devices) == 2
    assert devices[0].split()[1:5] == ["a", "g", "b", "vss"]
    switch = values(devices[0])
    assert switch["m"] == 3
    assert switch["w"] == pytest.approx(2.59e-6)
    assert "ng" not in switch


def test_every_parameter_magic_wrote_is_kept():
    for device in instances(pex.merge(CASE.read_text())):
        written = parameters(device)
        assert written["pre_layout"] == "0"
        assert written["l"] == "0.13u"


def test_flipped_fingers_swap_their_junctions():
    switch = values(instances(pex.merge(CASE.read_text()))[0])
    # X1 has its drain on b, so its drain area lands on the source side of the merged device.
    assert switch["m"] * switch["ad"] == pytest.approx((1.76 + 0.93 + 1.76) * 1e-12)
    assert switch["m"] * switch["as"] == pytest.approx((0.93 + 1.76 + 0.93) * 1e-12)
    assert switch["m"] * switch["pd"] == pytest.approx((6.54 + 3.31 + 6.54) * 1e-6)
    assert switch["m"] * switch["ps"] == pytest.approx((3.31 + 6.54 + 3.31) * 1e-6)


def test_a_lone_device_keeps_its_geometry():
    driver = values(instances(pex.merge(CASE.read_text()))[1])
    assert driver["m"] == 1
    assert driver["w"] == pytest.approx(1e-6)
    assert driver["as"] == pytest.approx(0.34e-12)
    assert driver["pd"] == pytest.approx(2.68e-6)


def test_fingers_of_other_widths_stay_apart():
    text = (".subckt c a g b vss\n"
            "X0 a g b vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=2.59u l=0.13u pre_layout=0\n"
            "X1 a g b vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=1.5u l=0.13u pre_layout=0\n"
            "X2 a g b vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=2.59u l=0.13u\n"
            ".ends c\n")
    assert len(instances(pex.merge(text))) == 3


def test_other_lines_pass_through():
    merged = pex.merge(CASE.read_text())
    assert "Cw0 a vss 4.1e-16" in merged
    assert ".ends cell" in merged


@pytest.mark.parametrize("device", [
    "X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.3p ad=0.3p ps=2u pd=2u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u",
    "X0 a g b vss sg13_lv_nmos w=2u l=0.13u as=0.3p ad=0.3p ps=1.9u pd=3u",
])
def test_devices_the_merge_cannot_sum_are_refused(device):
    with pytest.raises(SystemExit):
        pex.merge(f".subckt c a g b vss\n{device}\n.ends c\n")
