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
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / case), str(kit), str(target)],
                            capture_output=True, text=True)
    return result, target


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


@pytest.mark.parametrize("case, reason", [
    ("unknown_pin.v", "connects QN, which is no signal pin of sg13g2_dfrbp_1"),
    ("unknown_cell.v", "sg13g2_inv_3, which the kit's netlist does not hold"),
    ("truncated.v", "holds no whole module"),
    ("constant.v", "ties RESET_B to '1'h1'"),
    ("assign.v", "joins nets by assign"),
    ("absent.v", "cannot read"),
])
def test_refused_netlists(tmp_path, case, reason):
    result, target = convert(case, tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()


def test_kit_without_cells_is_refused(tmp_path):
    kit = tmp_path / "nokit.spice"
    kit.write_text("* no cells\n")
    result, target = convert("gates.v", tmp_path, kit)
    assert result.returncode != 0
    assert "holds no .subckt" in result.stderr
    assert not target.exists()
