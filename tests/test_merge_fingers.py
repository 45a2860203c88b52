import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if "sg13_lv" in line}


def test_parallel_fingers_become_one_device_in_either_orientation():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X2"}
    words = merged["X0"]
    assert words[1:5] == ["a", "g", "s", "vss"]
    parameters = dict(word.split("=") for word in words[6:])
    assert parameters["ng"] == "2"
    assert float(parameters["w"]) == pytest.approx(20e-6)
    # X1 is X0 turned round, so its source area counts as drain
    assert float(parameters["ad"]) == pytest.approx(2e-12)
    assert float(parameters["as"]) == pytest.approx(5e-12)
    assert float(parameters["pd"]) == pytest.approx(8e-6)
    assert float(parameters["ps"]) == pytest.approx(14e-6)


def test_other_lines_pass_unchanged_and_dummies_go():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert "Cw0 a b 1.5e-15" in lines
    assert "X4 a b cap_cmim l=8u w=8u" in lines
    assert not any(line.startswith("X3 ") for line in lines)
    assert lines[-1] == ".ends pair"


def test_garbled_size_fails():
    lines = CASE.read_text().replace("ad=3p", "ad=3q").splitlines()
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(lines)


def test_missing_area_fails():
    lines = CASE.read_text().replace(" as=2p", "", 1).splitlines()
    with pytest.raises(merge_fingers.NetlistError, match="no as"):
        merge_fingers.merge(lines)
