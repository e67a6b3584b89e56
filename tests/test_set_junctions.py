import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "set_junctions.tcl"
CASES = Path(__file__).resolve().parent / "cases" / "set_junctions"


def set_junctions(netlist, figures, tmp_path):
    target = tmp_path / "junctions.spice"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / netlist), str(CASES / figures), str(target)],
                            capture_output=True, text=True)
    return result, target


def parameters(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def test_each_varactor_gets_its_own_half(tmp_path):
    # every half has its own area and perimeter, so a swapped side or a lost factor of two shows
    result, target = set_junctions("core.spice", "figures.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in target.read_text().splitlines() if line.startswith("X")}
    expected = {"Xmerged1": (93.0, 630.0, 186), "Xmerged2": (74.4, 558.0, 186),
                "Xmerged3": (50.4, 288.0, 72), "Xmerged4": (43.2, 302.4, 72)}
    for name, (area, perimeter, fingers) in expected.items():
        given = parameters(lines[name])
        for key in ("as", "ad"):
            assert float(given[key].removesuffix("p")) == pytest.approx(area / (2 * fingers), rel=1e-5, abs=0)
        for key in ("ps", "pd"):
            assert float(given[key].removesuffix("u")) == pytest.approx(perimeter / (2 * fingers), rel=1e-5, abs=0)
        assert given["m"] == str(fingers) and given["w"] in ("1u", "0.5u")


def test_other_lines_unchanged(tmp_path):
    result, target = set_junctions("core.spice", "figures.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    source = (CASES / "core.spice").read_text().splitlines()
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* stork_core") and "junction" in lines[0]
    assert lines[1:] != source
    for line in source:
        if not line.startswith("Xmerged") or line.startswith("Xmerged5"):
            assert line in lines


@pytest.mark.parametrize("netlist, figures, reason", [
    ("core.spice", "no_fine_n.txt", "holds no fine_n_junction_um2"),
    ("core.spice", "garbled.txt", "cannot read a figure"),
    ("core.spice", "absent.txt", "cannot open the figures"),
    ("no_wide_n.spice", "figures.txt", "0 varactors on xwide_ctrl xwide_gn xwide_ctrl VSS"),
])
def test_refused_inputs(tmp_path, netlist, figures, reason):
    result, target = set_junctions(netlist, figures, tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()
