import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "spice_netlist.tcl"
CASES = Path(__file__).resolve().parent / "cases" / "ctrl_netlist"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def convert(case, tmp_path, kit=KIT):
    target = tmp_path / "out.spice"
    source = case if isinstance(case, Path) else CASES / case
    result = subprocess.run(["tclsh", str(SCRIPT), str(source), str(kit), str(target)],
                            capture_output=True, text=True)
    return result, target


def garbled(tmp_path, old, new):
    # gates.v with one slip in it
    text = (CASES / "gates.v").read_text()
    assert old in text
    path = tmp_path / "garbled.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_pins_in_the_kit_order_with_supplies(tmp_path):
    result, target = convert("gates.v", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert f".include {KIT}" in lines
    body = lines[lines.index(".subckt small CLOCK CODE0 CODE1 OUT VDDD VSS") + 1:]
    assert body == [
        "x_2_ _0_ CODE0 CODE1 VDDD VSS sg13g2_nand2_1",
        "x_3_ state_1 open_3_Q_N CLOCK _0_ _1_ VDDD VSS sg13g2_dfrbp_1",
        "x_4_ OUT state_1 VDDD VSS sg13g2_inv_1",
        "x_5_ _1_ VDDD VSS sg13g2_tiehi",
        ".ends small",
    ]


def test_open_pin_has_a_net_of_its_own(tmp_path):
    result, target = convert("gates.v", tmp_path)
    assert result.returncode == 0, result.stderr
    assert target.read_text().count("open_3_Q_N") == 1


@pytest.mark.parametrize("old, new, reason", [
    (".Q_N()", ".QN()", "connects QN, which is no signal pin of sg13g2_dfrbp_1"),
    ("sg13g2_inv_1 _4_", "sg13g2_inv_3 _4_", "sg13g2_inv_3, which the kit's netlist does not hold"),
    (".RESET_B(_1_)", ".RESET_B(1'h1)", "ties RESET_B to '1'h1'"),
    ("endmodule", "  assign out = clock;\nendmodule", "joins nets by assign"),
])
def test_refused_netlists(tmp_path, old, new, reason):
    result, target = convert(garbled(tmp_path, old, new), tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()


def test_netlist_cut_inside_an_instance_is_refused(tmp_path):
    text = (CASES / "gates.v").read_text()
    source = tmp_path / "cut.v"
    source.write_text(text[:text.index("  );\n  sg13g2_tiehi")])
    result, target = convert(source, tmp_path)
    assert result.returncode != 0
    assert "holds no whole module" in result.stderr
    assert not target.exists()


def test_absent_netlist_is_refused(tmp_path):
    result, target = convert("absent.v", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not target.exists()


def test_kit_without_cells_is_refused(tmp_path):
    kit = tmp_path / "nokit.spice"
    kit.write_text("* no cells\n")
    result, target = convert("gates.v", tmp_path, kit)
    assert result.returncode != 0
    assert "holds no .subckt" in result.stderr
    assert not target.exists()
