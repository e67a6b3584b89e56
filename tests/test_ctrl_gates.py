import os
import shutil
import subprocess
from pathlib import Path

import pytest

from printed import printed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ctrl_gates.sp"
CASES = Path(__file__).resolve().parent / "cases" / "ctrl_gates"
LOGIC = ".include build/ctrl/stork_ctrl.spice"
PINS = ".include build/netlist/digital_input.spice"
DRIVER = ".include build/netlist/divout_driver.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT = PDK / "libs.tech" / "ngspice"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def run_deck(case, tmp_path):
    lines = DECK.read_text().splitlines()
    assert LOGIC in lines and PINS in lines and DRIVER in lines
    stand_ins = {LOGIC: CASES / case, PINS: CASES / "pin.spice", DRIVER: CASES / "driver.spice"}
    body = [f".include {stand_ins[line]}" if line in stand_ins else line for line in lines[1:]]
    # the clock driver, the load gate and the decoupling are the kit's
    header = [lines[0], f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
              f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ", f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
              f".include {CELLS}", ".param vdd=1.2", ".param vddd=1.2"]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(header + body) + "\n")
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "PDK": "ihp-sg13g2"})
    figures = {name: float(value.split()[0]) for name, value in printed(result.stdout).items()}
    return figures, result.stdout


def test_known_ratios_duty_edges_and_current(tmp_path):
    figures, output = run_deck("known.spice", tmp_path)
    assert "ratio_16" in figures, output
    for ratio in (2, 4, 8, 16):
        assert figures[f"ratio_{ratio}"] == pytest.approx(ratio, abs=0.01)
        assert figures[f"duty_{ratio}_pct"] == pytest.approx(40, abs=0.3)
        # 1.2 V across 1.2 kohm, and the pins' 1 megohm
        assert figures[f"current_{ratio}_ma"] == pytest.approx(1.0, rel=0.02, abs=0)
    # 10 to 90 % of a 100 ps rising and a 60 ps falling ramp
    assert figures["divout_rise_ps"] == pytest.approx(80, abs=3)
    assert figures["divout_fall_ps"] == pytest.approx(48, abs=3)
    assert figures["div32_mhz"] == pytest.approx(830, rel=1e-3, abs=0)
    assert figures["reset_divout_v"] == pytest.approx(0, abs=0.01)
    assert figures["open_input_v"] == pytest.approx(0, abs=0.01)


def test_output_that_never_switches_prints_no_figure(tmp_path):
    figures, output = run_deck("stuck.spice", tmp_path)
    assert not figures, output
    assert "a crossing of DIV32 or DIVOUT was not found" in output
