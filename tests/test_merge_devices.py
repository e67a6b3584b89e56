import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_devices.tcl"
CASES = Path(__file__).resolve().parent / "cases" / "merge"
SCALE = {"p": 1e-12, "u": 1e-6}


def merge(case, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / case), str(target)],
                            capture_output=True, text=True)
    return result, target


def merged_devices(target):
    devices = {}
    for line in target.read_text().splitlines():
        if not line.startswith("Xmerged"):
            continue
        fields = line.split()
        parameters = dict(item.split("=", 1) for item in fields[6:])
        devices[tuple(fields[1:5])] = parameters
    return devices


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([pu]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def test_shared_area_spread_over_fingers(tmp_path):
    result, target = merge("three_fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    device = merged_devices(target)[("D", "G", "S", "VSS")]
    assert device["m"] == "3"
    assert value(device["as"]) == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert value(device["ad"]) == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert value(device["ps"]) == pytest.approx(1.6e-6, rel=1e-6, abs=0)
    assert value(device["pd"]) == pytest.approx(1.6e-6, rel=1e-6, abs=0)
    assert (device["w"], device["l"]) == ("1u", "0.13u")
    assert "X4 D VSS cap_cmim l=5u w=5u" in target.read_text()


def test_turned_fingers_and_tied_varactor(tmp_path):
    result, target = merge("turned_and_tied.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    devices = merged_devices(target)
    assert len(devices) == 2
    turned = devices[("A", "G", "B", "VSS")]
    assert turned["m"] == "2"
    assert value(turned["ad"]) == pytest.approx(0.2e-12, rel=1e-6, abs=0)
    assert value(turned["as"]) == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert value(turned["pd"]) == pytest.approx(1.0e-6, rel=1e-6, abs=0)
    assert value(turned["ps"]) == pytest.approx(2.5e-6, rel=1e-6, abs=0)
    tied = devices[("C", "G", "C", "VSS")]
    assert tied["m"] == "2"
    for key, expected in (("as", 0.425e-12), ("ad", 0.425e-12), ("ps", 2.125e-6), ("pd", 2.125e-6)):
        assert value(tied[key]) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, reason", [
    ("two_subcircuits.spice", "second subcircuit"),
    ("given_m.spice", "already has an m parameter"),
    ("continuation.spice", "continuation line"),
    ("unequal_fingers.spice", "finger count would change"),
    ("lost_finger.spice", "hold 1 fingers, but the input has 2 MOS lines"),
    ("no_drain_area.spice", "no extracted ad"),
])
def test_refused_netlists(tmp_path, case, reason):
    result, target = merge(case, tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()
