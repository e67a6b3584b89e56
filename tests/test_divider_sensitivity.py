import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from printed import printed

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "divider_sensitivity.sp"
STANDIN = ROOT / "tests" / "cases" / "divider_sensitivity" / "standin.spice"
BAND = {"10p5ghz": 10.5e9, "12ghz": 12e9, "13p5ghz": 13.5e9}
FREQUENCIES = {"8ghz": 8e9, "9ghz": 9e9, "10ghz": 10e9, "10p5ghz": 10.5e9, "11ghz": 11e9, "12ghz": 12e9,
               "13ghz": 13e9, "13p5ghz": 13.5e9, "14ghz": 14e9, "15ghz": 15e9, "16ghz": 16e9}
# seven halvings of 10 to 500 mV
RESOLUTION_MV = 490 / 2 ** 7
CEILING_MV = 500

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench_with(tmp_path, kind, outputs="out1p out1n", **params):
    # the bench's own drive and search, with the stand-in in place of the first two stages
    kept = []
    for line in BENCH.read_text().splitlines():
        if line.startswith((".include", "xsecond", "cthird", ".ic")):
            continue
        if line.startswith("xfirst"):
            line = f"xfirst inp inn {outputs} vddd_first 0 standin_{kind}"
        kept.append(line)
    if kept[-1] != ".end":
        raise AssertionError(f"{BENCH} does not end in .end")

    # the last definition of a parameter wins, so the given ones go after the bench's own, as signoff's --at
    given = [f".param {name}={value}" for name, value in params.items()]
    deck = tmp_path / "sensitivity.sp"
    deck.write_text("\n".join(kept[:1] + [".param vddd=1.2", f".include {STANDIN}"] + kept[1:-1] + given + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def figures(log):
    return {name: float(value) for name, value in printed(log).items() if name.startswith("sens_")}


def every_figure(log, frequencies=FREQUENCIES):
    values = figures(log)
    assert set(values) == {f"sens_{tag}_mv" for tag in frequencies} | {"sens_band_mv"}, log[-2000:]
    return values


def band_figures(log):
    return every_figure(log, BAND)


def within_search(value, threshold_mv):
    # the least passing drive, read back at the pin, lies at most one step above the threshold
    return threshold_mv * 0.99 <= value <= threshold_mv + RESOLUTION_MV + 0.5


def test_plain_toggle_reads_its_threshold(tmp_path):
    values = every_figure(bench_with(tmp_path, "plain", threshold=0.1, sensitivity_curve=1))
    for name, value in values.items():
        assert within_search(value, 100), (name, value)


def test_threshold_rising_with_frequency_takes_the_top_of_the_band(tmp_path):
    values = band_figures(bench_with(tmp_path, "lowpass", threshold=0.06, corner="12g"))
    for tag, frequency in BAND.items():
        assert within_search(values[f"sens_{tag}_mv"], 60 * math.hypot(1, frequency / 12e9)), tag
    assert values["sens_band_mv"] == values["sens_13p5ghz_mv"]
    assert values["sens_band_mv"] > values["sens_12ghz_mv"] > values["sens_10p5ghz_mv"]


def test_threshold_falling_with_frequency_takes_the_bottom_of_the_band(tmp_path):
    values = band_figures(bench_with(tmp_path, "highpass", threshold=0.06, corner="12g"))
    for tag, frequency in BAND.items():
        assert within_search(values[f"sens_{tag}_mv"], 60 * math.hypot(1, 12e9 / frequency)), tag
    assert values["sens_band_mv"] == values["sens_10p5ghz_mv"]
    assert values["sens_band_mv"] > values["sens_12ghz_mv"] > values["sens_13p5ghz_mv"]


def test_curve_adds_the_frequencies_outside_the_band(tmp_path):
    # the same search at every frequency: the band's figures and the row's worst equal those of the band alone
    band = band_figures(bench_with(tmp_path, "lowpass", threshold=0.06, corner="12g"))
    curve = every_figure(bench_with(tmp_path, "lowpass", threshold=0.06, corner="12g", sensitivity_curve=1))
    for tag, frequency in FREQUENCIES.items():
        assert within_search(curve[f"sens_{tag}_mv"], 60 * math.hypot(1, frequency / 12e9)), tag
    assert {name: curve[name] for name in band} == band
    assert curve["sens_16ghz_mv"] > curve["sens_band_mv"] > curve["sens_8ghz_mv"]


def test_stage_that_never_divides_reads_the_ceiling(tmp_path):
    # above the search's 500 mV, and 0.1 V of output swing against the 0.2 V floor, each read as the ceiling
    for params in ({"threshold": 0.6}, {"threshold": 0.1, "swing": 0.05}):
        values = band_figures(bench_with(tmp_path, "plain", **params))
        assert set(values.values()) == {CEILING_MV}, params


def test_missing_stage_output_is_an_ngspice_error(tmp_path):
    # signoff voids a run whose log holds an ngspice error
    log = bench_with(tmp_path, "plain", outputs="elsewhere_p elsewhere_n", threshold=0.1)
    assert re.search(r"^Error: .*out1p", log, re.I | re.M), log[-2000:]
