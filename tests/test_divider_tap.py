import subprocess

import pytest

from printed import printed

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider_tap.sp"
CASES = Path(__file__).resolve().parent / "cases" / "divider_tap"
NETLIST = ".include build/netlist/divider_tap.spice"
LOAD = ".include benches/divider_tap_load.spice"


def run_deck(case, tmp_path):
    lines = DECK.read_text().splitlines()
    assert NETLIST in lines and LOAD in lines
    # the stages need the kit, so a fixed load stands in for them beside the ideal tap
    cases = {NETLIST: f".include {CASES / case}", LOAD: f".include {CASES / 'fixed_load.spice'}"}
    body = [cases.get(line, line) for line in lines[1:]]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2", ".param vddd=1.2"] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return printed(result.stdout)


def number(printed, name):
    return float(printed[name])


@pytest.mark.parametrize("case, vbc", [("known.spice", 0.35), ("swapped.spice", 0.4)])
def test_known_tap_in_both_orders(case, vbc, tmp_path):
    printed = run_deck(case, tmp_path)
    assert number(printed, "tap_cap_ff") == pytest.approx(5.0, rel=1e-3, abs=0)
    assert number(printed, "tap_conductance_ms") == pytest.approx(0.1, rel=1e-3, abs=0)
    for name in ["clk_peak_mv", "clk_peak_105_mv", "clk_peak_135_mv", "clk_peak_500_mv"]:
        assert number(printed, name) == pytest.approx(150, rel=1e-3, abs=0)
    assert number(printed, "tap_ma") == pytest.approx(1.2 / 1200.1 * 1000, rel=1e-4, abs=0)
    assert number(printed, "tap_vce_max_v") == pytest.approx(0.9, rel=1e-3, abs=0)
    assert number(printed, "tap_vce_min_v") == pytest.approx(0.5, rel=1e-3, abs=0)
    assert number(printed, "tap_vbc_max_v") == pytest.approx(vbc, rel=1e-3, abs=0)
    assert number(printed, "tap_vbc_max_500_v") == pytest.approx(vbc, rel=1e-3, abs=0)


def test_missing_emitter_prints_no_number(tmp_path):
    printed = run_deck("no_emitter.spice", tmp_path)
    assert number(printed, "clk_peak_mv") == pytest.approx(150, rel=1e-3, abs=0)
    for name in ["tap_vce_max_v", "tap_vce_min_v", "tap_vce_max_500_v"]:
        with pytest.raises((KeyError, ValueError)):
            number(printed, name)
