import os
import shutil
import subprocess
from pathlib import Path

import pytest

from printed import printed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cml_to_cmos.sp"
CASES = Path(__file__).resolve().parent / "cases" / "cml_to_cmos"
NETLIST = ".include build/netlist/cml_to_cmos.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# an ideal comparator that switches 50 mV off the crossing of a 0.5 V, 100 ps differential edge
# moves each edge of DIV32 by 10 ps, so each high phase loses or gains 20 ps
SHIFT = 20e-12


def run_deck(case, tmp_path):
    lines = DECK.read_text().splitlines()
    assert NETLIST in lines
    # the bench's own includes are relative to the project's root
    body = [f".include {CASES / case}" if line == NETLIST
            else line.replace(".include benches/", f".include {ROOT / 'benches'}/")
            .replace(".include spice/", f".include {ROOT / 'spice'}/") for line in lines[1:]]
    # the clock load of DIV32 is the kit's MOS, so its typical models come first
    header = [lines[0], f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt", ".param vdd=1.2", ".param vddd=1.2"]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(header + body) + "\n")
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "PDK": "ihp-sg13g2"})
    figures = {name: float(value.split()[0]) for name, value in printed(result.stdout).items()}
    return figures, result.stdout


def expected_duty(rate, sign):
    return 100 * (0.5 / rate + sign * SHIFT) * rate


@pytest.mark.parametrize("case, sign", [("offset_high.spice", -1), ("offset_low.spice", 1)])
def test_duty_of_a_known_offset_in_both_orders(case, sign, tmp_path):
    printed, output = run_deck(case, tmp_path)
    assert printed, output
    assert printed["duty_350mhz_pct"] == pytest.approx(expected_duty(0.35e9, sign), abs=0.15)
    assert printed["duty_810mhz_pct"] == pytest.approx(expected_duty(0.81e9, sign), abs=0.15)
    assert printed["duty_pct"] == pytest.approx(100 * SHIFT * 0.81e9, abs=0.15)
    # 10 ohm into 5 pF: 10 to 90 % in 2.2 tau, and half the supply ln 2 tau after each switching
    tau = 10 * 5.03e-12
    assert printed["rise_ps"] == pytest.approx(2.197e12 * tau, rel=0.05, abs=0)
    assert printed["fall_ps"] == pytest.approx(2.197e12 * tau, rel=0.05, abs=0)
    assert printed["div32_high_v"] == pytest.approx(1.2, abs=0.01)
    assert printed["div32_low_v"] == pytest.approx(0.0, abs=0.01)
    # each edge also moves 10 ps against the input's zero crossing, later for the high offset
    assert printed["delay_ps"] == pytest.approx(0.693e12 * tau - sign * 10, abs=2)
    assert printed["delay_fall_ps"] == pytest.approx(0.693e12 * tau + sign * 10, abs=2)


def test_output_that_never_switches_prints_no_figure(tmp_path):
    printed, output = run_deck("stuck.spice", tmp_path)
    assert "duty_pct" not in printed
    assert "a crossing of DIV32 or of the input was not found" in output
