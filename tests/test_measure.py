import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402

F0 = 12.06e9
STEP = 1e-12


def sine(amplitude, frequency, phase=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_waves(path, columns, rows=1001, start=1e-9, step=STEP):
    time = start + step * np.arange(rows)
    values = {"time": time}
    for name, wave in columns.items():
        values[name] = wave(time) if callable(wave) else np.full(rows, float(wave))

    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<16}" for name in values)]
    for index in range(rows):
        lines.append("".join(f"{values[name][index]: .8e} " for name in values))
    Path(path).write_text("\n".join(lines) + "\n")


def garble(path, index, old="e", new="x"):
    # one number of one line made unreadable
    lines = Path(path).read_text().splitlines()
    lines[index] = lines[index].replace(old, new, 1)
    Path(path).write_text("\n".join(lines) + "\n")


def run(bench, directory, capsys):
    supply = ["--supply", "1.14"] if bench == "startup" else []
    code = measure.main([bench, "--dir", str(directory), *supply])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def core_waves(frequency=F0, carrier_volts=0.1, fundamental_volts=0.01):
    return {
        "vdiff": sine(0.7, frequency, 0.4),
        "vout": lambda time: sine(carrier_volts, 2 * frequency, 1.3)(time) + sine(fundamental_volts, frequency, -0.2)(time),
        "vcn": lambda time: sine(0.03, 2 * frequency, 0.9, 0.85)(time) + sine(0.002, frequency, 2.0)(time),
        "vcm": sine(0.005, 2 * frequency, -1.0, 0.9),
    }


# known answers

def test_power_and_ratio_formulas():
    assert measure.dbm_50ohm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert measure.dbm_50ohm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbc(0.01, 0.1) == pytest.approx(-20.0, abs=1e-9)
    assert measure.dbc(0.1, 0.01) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [11.37e9, 12.06e9, 12.5e9, 13.13e9])
@pytest.mark.parametrize("harmonic", [1, 2])
def test_harmonic_amplitude_off_grid(frequency, harmonic):
    time = 1e-9 + STEP * np.arange(1001)
    wave = 0.8 + 0.05 * np.sin(2 * np.pi * harmonic * frequency * time + 0.7) \
        + 0.02 * np.sin(2 * np.pi * (3 - harmonic) * frequency * time)
    vdiff = 0.7 * np.sin(2 * np.pi * frequency * time - 0.5)
    f0, start = measure.core_frequency(time, vdiff)
    assert f0 == pytest.approx(frequency, rel=1e-4)
    assert measure.harmonic_amplitude(time, wave, f0, start, harmonic) == pytest.approx(0.05, rel=0.01)


def test_crossings_are_rising_edges():
    time = 1e-9 + STEP * np.arange(1001)
    first = 1.0137e-9
    vdiff = 0.02 + 0.7 * np.sin(2 * np.pi * F0 * (time - first))
    crossings = measure.rising_crossings(time, vdiff)
    periods = np.round((crossings - first) * F0)
    assert periods[0] == 0
    # a falling edge would sit half a period, 41 ps, away
    assert np.allclose(crossings - first, periods / F0, rtol=0, atol=0.1e-12)
    f0, start = measure.core_frequency(time, vdiff)
    assert start == crossings[0]


def test_vco_known_sinusoids(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", core_waves())
    code, figures, _ = run("vco", tmp_path, capsys)
    assert code == 0
    assert figures["core_ghz"] == pytest.approx(12.06, rel=1e-4)
    assert figures["carrier_ghz"] == pytest.approx(24.12, rel=1e-4)
    assert figures["carrier_dbm"] == pytest.approx(10 * math.log10(0.1**2 / 100 / 1e-3), abs=0.1)
    assert figures["fund_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert figures["cn_carrier_mv"] == pytest.approx(30.0, rel=0.01)
    assert figures["cn_fund_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["cn_fund_dbc"] == pytest.approx(20 * math.log10(2.0 / 30.0), abs=0.1)
    assert figures["cm_carrier_mv"] == pytest.approx(5.0, rel=0.01)
    assert figures["swing_v"] == pytest.approx(0.35, rel=0.01)


def test_vco_window_at_three_picoseconds(tmp_path, capsys):
    # the bench's 1 ns window at 3 ps holds 334 rows
    write_waves(tmp_path / "wave_wide.txt", core_waves(), rows=334, start=2e-9, step=3e-12)
    code, figures, error = run("vco", tmp_path, capsys)
    assert code == 0, error
    assert figures["carrier_ghz"] == pytest.approx(24.12, rel=1e-4)
    assert figures["carrier_dbm"] == pytest.approx(10 * math.log10(0.1**2 / 100 / 1e-3), abs=0.1)
    assert figures["fund_dbc"] == pytest.approx(-20.0, abs=0.1)


def test_vco_fundamental_above_carrier_is_positive(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", core_waves(carrier_volts=0.01, fundamental_volts=0.1))
    code, figures, _ = run("vco", tmp_path, capsys)
    assert code == 0
    assert figures["fund_dbc"] == pytest.approx(20.0, abs=0.1)
    assert figures["carrier_dbm"] == pytest.approx(-30.0, abs=0.1)


def test_vco_inverted_core_keeps_frequency(tmp_path, capsys):
    waves = core_waves(frequency=11.71e9)
    waves["vdiff"] = sine(-0.7, 11.71e9, 0.4, 0.02)
    write_waves(tmp_path / "wave_wide.txt", waves)
    code, figures, _ = run("vco", tmp_path, capsys)
    assert code == 0
    assert figures["core_ghz"] == pytest.approx(11.71, rel=1e-4)
    assert figures["swing_v"] == pytest.approx(0.35, rel=0.01)


# worst of unequal values

def output_waves(vce_peaks, core_vce_low, core_vbc_high, oxide=(0.9, 1.1), buffer_ma=12.0, buffer_vce_low=0.45,
                 second_volts=0.01):
    waves = core_waves()
    carrier_and_fundamental = waves["vout"]
    waves["vout"] = lambda time: carrier_and_fundamental(time) + sine(second_volts, 4 * F0, 2.2)(time)
    waves["vbufc"] = sine(0.4, 2 * F0, 0.2, 0.8)
    waves["ibuf"] = sine(0.004, 2 * F0, 0.3, 1e-3 * buffer_ma)
    for name, peak in vce_peaks.items():
        waves[name] = sine(0.1, F0, 0.1, peak - 0.1)
    waves["vce_q3"] = sine(0.2, 2 * F0, 0.5, buffer_vce_low + 0.2)
    waves["vce_q1"] = sine(0.3, F0, 0.0, core_vce_low + 0.3)
    waves["vbc_q1"] = sine(0.2, F0, 0.0, core_vbc_high - 0.2)
    waves["vbc_q2"] = sine(0.2, F0, np.pi, -0.3)
    # gate to channel swings about zero, gate to bulk sits near the supply
    channel, bulk = oxide
    waves["gc_wide_p"] = sine(channel, F0, 0.7)
    waves["gc_fine_p"] = sine(0.5 * channel, F0, 0.7)
    waves["gb_wide_p"] = sine(0.2, F0, 0.1, bulk - 0.2)
    waves["gb_fine_p"] = sine(0.1, F0, 0.1, bulk - 0.5)
    return waves


@pytest.mark.parametrize("swap", [False, True])
def test_output_worst_across_files(tmp_path, capsys, swap):
    wide = output_waves({"vce_q2": 1.10, "vce_qbias": 0.70}, 0.52, 0.31, (0.95, 1.30), 9.0, 0.41, 0.01)
    fine = output_waves({"vce_q2": 1.05, "vce_qbias": 1.47}, 0.61, 0.18, (1.12, 1.21), 14.0, 0.36, 0.0316)
    first, second = (fine, wide) if swap else (wide, fine)
    write_waves(tmp_path / "wave_wide.txt", first)
    write_waves(tmp_path / "wave_fine.txt", second)
    code, figures, _ = run("output", tmp_path, capsys)
    assert code == 0
    assert figures["vce_peak_v"] == pytest.approx(1.47, abs=1e-4)
    assert figures["core_vce_min_v"] == pytest.approx(0.52, abs=1e-4)
    assert figures["core_vbc_max_v"] == pytest.approx(0.31, abs=1e-4)
    assert figures["buffer_vce_min_v"] == pytest.approx(0.36, abs=1e-4)
    assert figures["oxide_channel_peak_v"] == pytest.approx(1.12, abs=1e-3)
    assert figures["oxide_bulk_peak_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["oxide_peak_v"] == pytest.approx(1.30, abs=1e-3)
    # the larger of 9 and 14 mA over two cells of 40 contacts
    assert figures["buffer_contact_ma"] == pytest.approx(14.0 / 80, rel=1e-3)
    assert figures["h2_dbc"] == pytest.approx(-10.0, abs=0.05)
    currents = {"wide": 14.0 if swap else 9.0, "fine": 9.0 if swap else 14.0}
    seconds = {"wide": -10.0 if swap else -20.0, "fine": -20.0 if swap else -10.0}
    for tag in ("wide", "fine"):
        assert figures[f"{tag}_dbm"] == pytest.approx(-10.0, abs=0.1)
        assert figures[f"{tag}_fund_dbc"] == pytest.approx(-20.0, abs=0.1)
        assert figures[f"{tag}_bufc_swing_v"] == pytest.approx(0.4, rel=0.01)
        assert figures[f"{tag}_swing_v"] == pytest.approx(0.35, rel=0.01)
        assert figures[f"{tag}_cn_carrier_mv"] == pytest.approx(30.0, rel=0.01)
        assert figures[f"{tag}_ghz"] == pytest.approx(24.12, rel=1e-4)
        # 0.4 V at the collector over 30 mV at cn
        assert figures[f"{tag}_buffer_gain"] == pytest.approx(13.33, rel=0.01)
        assert figures[f"{tag}_buffer_ma"] == pytest.approx(currents[tag], rel=1e-3)
        assert figures[f"{tag}_h2_dbc"] == pytest.approx(seconds[tag], abs=0.05)



@pytest.mark.parametrize("row, counted", [(0, False), (1, True), (-3, True), (-2, False), (-1, False)])
def test_output_peak_leaves_out_extrapolated_rows(tmp_path, capsys, row, counted):
    # a 1.6 V spike on one row of the fine file, over a 1.2 V peak elsewhere
    wide = output_waves({"vce_q2": 1.2}, 0.5, 0.3)
    fine = output_waves({"vce_q2": 1.1}, 0.5, 0.3)
    write_waves(tmp_path / "wave_wide.txt", wide)
    write_waves(tmp_path / "wave_fine.txt", fine)
    path = tmp_path / "wave_fine.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    fields = lines[row].split() if row < 0 else lines[row + 1].split()
    fields[names.index("vce_q2")] = f"{1.6: .8e}"
    lines[row if row < 0 else row + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run("output", tmp_path, capsys)
    assert code == 0, error
    assert figures["vce_peak_v"] == pytest.approx(1.6 if counted else 1.2, abs=1e-3)


@pytest.mark.parametrize("row, counted", [(0, False), (2, True), (-2, False)])
def test_load_peak_leaves_out_extrapolated_rows(tmp_path, capsys, row, counted):
    write_loads(tmp_path, LOADS)
    path = tmp_path / "load_phase_90.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    index = row if row < 0 else row + 1
    fields = lines[index].split()
    fields[names.index("vce_q3")] = f"{1.7: .8e}"
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run("output_load", tmp_path, capsys)
    assert code == 0, error
    assert figures["vswr_vce_peak_v"] == pytest.approx(1.7 if counted else LOADS["phase_0"][1], abs=1e-3)

def test_output_negative_gate_swing_counts(tmp_path, capsys):
    wide = output_waves({"vce_q2": 1.2}, 0.5, 0.3, (0.8, 1.0))
    wide["gb_wide_n"] = sine(0.1, F0, 0.0, -1.45)
    write_waves(tmp_path / "wave_wide.txt", wide)
    fine = output_waves({"vce_q2": 1.2}, 0.5, 0.3, (0.8, 1.0))
    fine["gb_wide_n"] = sine(0.1, F0, 0.0, 0.2)
    write_waves(tmp_path / "wave_fine.txt", fine)
    code, figures, _ = run("output", tmp_path, capsys)
    assert code == 0
    assert figures["oxide_bulk_peak_v"] == pytest.approx(1.55, abs=1e-3)


def test_output_vce_columns_must_match(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", output_waves({"vce_q2": 1.1, "vce_qbias": 1.4}, 0.5, 0.3))
    write_waves(tmp_path / "wave_fine.txt", output_waves({"vce_q2": 1.1}, 0.5, 0.3))
    code, figures, error = run("output", tmp_path, capsys)
    assert code != 0 and not figures
    assert "vce_qbias" in error and "differ" in error


def test_output_oxide_columns_must_match(tmp_path, capsys):
    fine = output_waves({"vce_q2": 1.2}, 0.5, 0.3)
    del fine["gc_fine_p"]
    write_waves(tmp_path / "wave_wide.txt", output_waves({"vce_q2": 1.2}, 0.5, 0.3))
    write_waves(tmp_path / "wave_fine.txt", fine)
    code, figures, error = run("output", tmp_path, capsys)
    assert code != 0 and not figures
    assert "gc_" in error and "differ" in error


def test_output_reversed_buffer_current_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", output_waves({"vce_q2": 1.2}, 0.5, 0.3, buffer_ma=-12.0))
    write_waves(tmp_path / "wave_fine.txt", output_waves({"vce_q2": 1.2}, 0.5, 0.3))
    code, figures, error = run("output", tmp_path, capsys)
    assert code != 0 and not figures
    assert "buffer current" in error


WIDE_RISING = [23.50, 23.70, 23.85, 23.97, 24.07, 24.15, 24.22, 24.28, 24.33]
FINE_RISING = [24.05, 24.07, 24.09, 24.11, 24.13, 24.15, 24.17, 24.19, 24.24]


def write_tuning(directory, wide, fine, step=STEP):
    for tag, carriers in (("wide", wide), ("fine", fine)):
        for vtune, carrier in zip(measure.VTUNE_POINTS, carriers):
            write_waves(directory / f"wave_{tag}_{measure.point_label(vtune)}.txt",
                        {"vdiff": sine(0.6, carrier * 0.5e9, vtune)}, rows=int(round(1e-9 / step)) + 1, step=step)


def trapezoidal(frequency, step):
    # the frequency at which the trapezoidal rule at this step runs a tank of this frequency
    return math.atan(math.pi * frequency * step) / (math.pi * step)


@pytest.mark.parametrize("falling", [False, True])
def test_tuning_low_high_and_gain(tmp_path, capsys, falling):
    wide = WIDE_RISING[::-1] if falling else WIDE_RISING
    fine = FINE_RISING[::-1] if falling else FINE_RISING
    write_tuning(tmp_path, wide, fine)
    code, figures, _ = run("tuning", tmp_path, capsys)
    assert code == 0
    assert figures["wide_low_ghz"] == pytest.approx(23.50, rel=1e-4)
    assert figures["wide_high_ghz"] == pytest.approx(24.33, rel=1e-4)
    assert figures["wide_range_pct"] == pytest.approx(100 * 0.83 / 23.915, rel=0.01)
    assert figures["fine_low_ghz"] == pytest.approx(24.05, rel=1e-4)
    assert figures["fine_high_ghz"] == pytest.approx(24.24, rel=1e-4)
    assert figures["fine_range_mhz"] == pytest.approx(190.0, rel=0.02)
    assert figures["wide_gain_mhz_per_v"] == pytest.approx(2000.0, rel=0.02)
    assert figures["fine_gain_mhz_per_v"] == pytest.approx(500.0, rel=0.02)
    assert figures["gain_ratio"] == pytest.approx(0.25, rel=0.03)
    assert figures["wide_ghz_0p20"] == pytest.approx(wide[0], rel=1e-4)
    assert figures["fine_ghz_1p00"] == pytest.approx(fine[-1], rel=1e-4)
    assert len([name for name in figures if "_ghz_" in name]) == 18


def test_tuning_gain_ratio_peak_at_other_end(tmp_path, capsys):
    fine = [24.00, 24.09, 24.11, 24.13, 24.15, 24.17, 24.19, 24.21, 24.23]
    write_tuning(tmp_path, WIDE_RISING[::-1], fine)
    code, figures, _ = run("tuning", tmp_path, capsys)
    assert code == 0
    assert figures["fine_gain_mhz_per_v"] == pytest.approx(900.0, rel=0.02)
    assert figures["gain_ratio"] == pytest.approx(0.45, rel=0.03)


@pytest.mark.parametrize("step", [1e-12, 2e-12, 1.5e-12, 2.5e-12])
def test_tuning_reads_carriers_as_at_one_picosecond(tmp_path, capsys, step):
    # cores at the frequencies that a tank of half the carrier gives at the step, read back as at 1 ps
    def at_step(carriers, step):
        return [2 * trapezoidal(0.5e9 * carrier, step) / 1e9 for carrier in carriers]

    write_tuning(tmp_path, at_step(WIDE_RISING, step), at_step(FINE_RISING, step), step)
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code == 0, error
    expected = at_step(FINE_RISING, 1e-12)
    for vtune, carrier in zip(measure.VTUNE_POINTS, expected):
        assert figures[f"fine_ghz_{measure.point_label(vtune)}"] == pytest.approx(carrier, abs=100e-6)
    assert figures["wide_low_ghz"] == pytest.approx(at_step(WIDE_RISING, 1e-12)[0], abs=100e-6)


@pytest.mark.parametrize(("step", "shift_mhz"), [(2e-12, 34.6), (2.5e-12, 60.8)])
def test_tuning_correction_at_the_bench_steps(tmp_path, capsys, step, shift_mhz):
    # a 24.12 GHz carrier sampled at h reads higher as at 1 ps by the trapezoidal rule's
    # (2 pi f h)^2 / 12 at the core for h less that for 1 ps; a 1 ns window at 2.5 ps holds 401 rows
    carriers = [24.12] * 9
    write_tuning(tmp_path, carriers, carriers, step)
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code == 0, error
    assert 1e3 * (figures["wide_ghz_0p20"] - 24.12) == pytest.approx(shift_mhz, abs=0.5)
    assert 1e3 * (figures["wide_ghz_1p00"] - 24.12) == pytest.approx(shift_mhz, abs=0.5)
    assert 1e3 * (figures["fine_low_ghz"] - 24.12) == pytest.approx(shift_mhz, abs=0.5)
    assert 1e3 * (figures["fine_high_ghz"] - 24.12) == pytest.approx(shift_mhz, abs=0.5)


def test_frequency_at_step_of_the_core():
    assert measure.frequency_at_step(12.06e9, 1e-12) == pytest.approx(12.06e9, rel=1e-12)
    assert measure.frequency_at_step(12.06e9, 2e-12) - 12.06e9 == pytest.approx(17.3e6, abs=0.3e6)


def test_tuning_short_file_fails(tmp_path, capsys):
    write_tuning(tmp_path, WIDE_RISING, FINE_RISING, 2.5e-12)
    path = tmp_path / "wave_fine_0p90.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:measure.MIN_ROWS]) + "\n")
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code != 0 and not figures
    assert f"wave_fine_0p90.txt: {measure.MIN_ROWS - 1} rows, at least {measure.MIN_ROWS} needed" in error


@pytest.mark.parametrize("stretch", [1.003, 0.997])
def test_tuning_uneven_step_fails(tmp_path, capsys, stretch):
    # one point 0.3 % of a step off, inside what read_waves lets through
    write_tuning(tmp_path, WIDE_RISING, FINE_RISING, 2e-12)
    path = tmp_path / "wave_wide_0p60.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[0] = f"{float(fields[0]) + (stretch - 1) * 2e-12: .8e}"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code != 0 and not figures
    assert "wave_wide_0p60.txt: time step is not uniform" in error


def test_tuning_without_time_column_fails(tmp_path, capsys):
    write_tuning(tmp_path, WIDE_RISING, FINE_RISING, 2e-12)
    path = tmp_path / "wave_fine_0p20.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[1:]) for line in lines) + "\n")
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code != 0 and not figures
    assert "wave_fine_0p20.txt: first column is 'vdiff', expected 'time'" in error


def test_tuning_step_too_coarse_fails():
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.frequency_at_step(12.06e9, 25e-12)


def test_tuning_needs_every_point(tmp_path, capsys):
    write_tuning(tmp_path, WIDE_RISING, FINE_RISING)
    os.remove(tmp_path / "wave_fine_0p70.txt")
    code, figures, error = run("tuning", tmp_path, capsys)
    assert code != 0 and not figures
    assert "wave_fine_0p70.txt: no such file" in error


# inputs that must fail

def test_clean_case_passes(capsys):
    code, figures, _ = run("vco", CASES / "clean", capsys)
    assert code == 0
    assert figures["carrier_dbm"] == pytest.approx(-10.0, abs=0.1)


@pytest.mark.parametrize("case, reason", [
    ("garbled_number", "not a number"),
    ("nan_value", "not finite"),
    ("missing_column", "no column 'vcn'"),
    ("too_few_rows", "40 rows"),
    ("truncated_row", "3 values for 5 columns"),
    ("no_header", "first column"),
])
def test_bad_case_fails(capsys, case, reason):
    code, figures, error = run("vco", CASES / case, capsys)
    assert code != 0 and not figures
    assert reason in error


def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run("vco", tmp_path, capsys)
    assert code != 0 and not figures
    assert "no such file" in error


def test_too_few_periods_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", core_waves(frequency=3e9))
    code, figures, error = run("vco", tmp_path, capsys)
    assert code != 0 and not figures
    assert "whole periods" in error


def test_dead_oscillator_fails(tmp_path, capsys):
    waves = core_waves()
    waves["vdiff"] = sine(1e-5, 47e9, 0.0, 0.013)
    write_waves(tmp_path / "wave_wide.txt", waves)
    code, figures, error = run("vco", tmp_path, capsys)
    assert code != 0 and not figures
    assert "no oscillation" in error


def test_silent_output_fails(tmp_path, capsys):
    waves = core_waves()
    waves["vout"] = 0.0
    write_waves(tmp_path / "wave_wide.txt", waves)
    code, figures, error = run("vco", tmp_path, capsys)
    assert code != 0 and not figures
    assert "no signal for a power in dBm" in error


def test_command_line_reads_signoff_dir(tmp_path):
    write_waves(tmp_path / "wave_wide.txt", core_waves())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post/measure.py", "vco"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "carrier_dbm = -10" in result.stdout

    environment.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "benches/post/measure.py", "vco"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout
    assert "SIGNOFF_DIR" in result.stderr



# output into mismatched loads

LOADS = {
    "phase_0": (12.04e9, 1.31),
    "phase_90": (12.00e9, 1.12),
    "phase_180": (12.02e9, 1.15),
    "phase_270": (12.05e9, 1.27),
    "open": (12.09e9, 1.62),
}


def write_loads(directory, loads, others=("vce_q1", "vce_qbias")):
    for tag, (frequency, peak) in loads.items():
        waves = {"vdiff": sine(0.7, frequency, 0.4), "vout": sine(0.3, 2 * frequency, 1.0),
                 "vce_q3": sine(0.2, 2 * frequency, 0.3, peak - 0.2)}
        for name in others:
            waves[name] = sine(0.1, frequency, 0.0, 0.9)
        write_waves(directory / f"load_{tag}.txt", waves)


@pytest.mark.parametrize("swap", [False, True])
def test_load_worst_phase_open_and_pulling(tmp_path, capsys, swap):
    loads = dict(LOADS)
    if swap:
        loads["phase_0"], loads["phase_270"] = LOADS["phase_270"], LOADS["phase_0"]
    write_loads(tmp_path, loads)
    code, figures, _ = run("output_load", tmp_path, capsys)
    assert code == 0
    # the open load is higher, and is not one of the four phases
    assert figures["vswr_vce_peak_v"] == pytest.approx(1.31, abs=1e-3)
    assert figures["open_vce_peak_v"] == pytest.approx(1.62, abs=1e-3)
    assert figures["phase_90_vce_peak_v"] == pytest.approx(1.12, abs=1e-3)
    # carriers at twice the core: 24.00 to 24.10 GHz over the phases, the open's 24.18 GHz left out
    assert figures["pulling_mhz"] == pytest.approx(100.0, abs=0.5)
    assert figures["open_ghz"] == pytest.approx(24.18, rel=1e-4)


def test_load_needs_the_open_run(tmp_path, capsys):
    write_loads(tmp_path, {tag: value for tag, value in LOADS.items() if tag != "open"})
    code, figures, error = run("output_load", tmp_path, capsys)
    assert code != 0 and not figures
    assert "load_open.txt: no such file" in error


def test_load_vce_columns_must_match(tmp_path, capsys):
    write_loads(tmp_path, LOADS)
    write_loads(tmp_path, {"phase_180": LOADS["phase_180"]}, others=("vce_q1",))
    code, figures, error = run("output_load", tmp_path, capsys)
    assert code != 0 and not figures
    assert "vce_qbias" in error and "differ" in error


def test_load_garbled_file_fails(tmp_path, capsys):
    write_loads(tmp_path, LOADS)
    garble(tmp_path / "load_phase_90.txt", 300)
    code, figures, error = run("output_load", tmp_path, capsys)
    assert code != 0 and not figures
    assert "not a number" in error


# start-up: the run from power-on, the bias check and the divided ratio in its last windows

START_END = 12e-9
START_ROWS = int(round(START_END / STEP)) + 1
BIASES = {"b_tail": 0.412, "b_buffer": 0.835, "b_base": 1.05}


def core_phase(time, step_at=None, early_carrier_hz=0.0, chirp_hz_per_s=0.0):
    # core phase in cycles, with a rising core edge half a period before the end; before step_at the carrier
    # is early_carrier_hz off, and chirp_hz_per_s moves it until the end
    last = START_END - 0.5 / F0
    phase = F0 * (time - last) + 0.25 * chirp_hz_per_s * ((time - last) ** 2 - (START_END - last) ** 2)
    if step_at is not None:
        phase = np.where(time < step_at, F0 * (step_at - last) + (F0 + early_carrier_hz / 2) * (time - step_at), phase)
    return phase


def startup_waves(phase=core_phase, biases=BIASES):
    def cycles(time):
        return 2 * np.pi * phase(time)

    waves = {
        "vdiff": lambda time: 0.7 * np.sin(cycles(time)),
        "vout": lambda time: 0.1 * np.sin(2 * cycles(time) + 1.3) + 0.01 * np.sin(cycles(time) - 0.2),
    }
    waves.update(biases)
    return waves


def write_dc(path):
    dc = {name: [0.3, value] for name, value in BIASES.items()}
    lines = [" " + "".join(f"{name:<16}" for name in ["vdd", *dc])]
    for row in range(2):
        lines.append("".join(f"{value: .8e} " for value in [1.14] + [dc[name][row] for name in dc]))
    path.write_text("\n".join(lines) + "\n")


def divided_edges(counts=(), division=32, carrier=2 * F0, first=0.2e-9):
    # rising DIV32 edges: the first periods hold the given carrier periods, every later one division
    later = int(START_END * carrier / division) + 2
    return first + np.cumsum([0.0, *counts, *[division] * later]) / carrier


def write_divided(path, counts=(), division=32, carrier=2 * F0, supply=1.14):
    # a carrier and its divided output, rail to rail, with 20 ps edges
    edges = divided_edges(counts, division, carrier)
    edge = 20e-12

    def divided(time):
        index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
        since = time - edges[index]
        half = (edges[index + 1] - edges[index]) / 2
        level = np.clip(since / edge, 0, 1) - np.clip((since - half) / edge, 0, 1)
        return supply * np.where(time < edges[0], 0.0, level)

    write_waves(path, {"vout": sine(0.1, carrier, 1.3), "div32": divided}, rows=START_ROWS, start=0.0)


def write_startup(directory, offset=0.0, phases=None, counts=None):
    phases = phases or {}
    counts = counts or {}
    for tag in ("wide", "fine"):
        waves = startup_waves(phases.get(tag, core_phase))
        # a step late in the last nanosecond, so that the bias is read where its window opens
        waves["b_buffer"] = lambda time, level=BIASES["b_buffer"] + offset: level - 1e-6 * (time > 11.5e-9)
        write_waves(directory / f"wave_{tag}.txt", waves, rows=START_ROWS, start=0.0)
        write_dc(directory / f"dc_{tag}.txt")
        write_divided(directory / f"divided_{tag}.txt", counts.get(tag, ()))


# bias check

@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_startup_settled_bias_passes(tmp_path, capsys, offset):
    write_startup(tmp_path, offset)
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    for tag in ("wide", "fine"):
        assert figures[f"{tag}_bias_error_mv"] == pytest.approx(4.0, abs=1e-3)
        assert figures[f"{tag}_dbm"] == pytest.approx(-10.0, abs=0.1)
        assert figures[f"{tag}_ghz"] == pytest.approx(24.12, rel=1e-4)


@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_startup_unsettled_bias_fails(tmp_path, capsys, offset):
    write_startup(tmp_path, offset)
    code, figures, error = run("startup", tmp_path, capsys)
    assert code == 1
    assert figures["wide_bias_error_mv"] == pytest.approx(6.0, abs=1e-3)
    for tag in ("wide", "fine"):
        assert f"{tag} b_buffer is {offset * 1e3:+.2f} mV from its operating point" in error
    assert "(limit 5 mV)" in error


def test_startup_bias_columns_must_match(tmp_path, capsys):
    write_startup(tmp_path)
    dc = (tmp_path / "dc_fine.txt").read_text().splitlines()
    (tmp_path / "dc_fine.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in dc) + "\n")
    code, figures, error = run("startup", tmp_path, capsys)
    assert code != 0 and not figures
    assert "wave_fine.txt has biases b_base b_buffer b_tail" in error
    assert "dc_fine.txt has b_buffer b_tail" in error


@pytest.mark.parametrize("offset, code", [(4e-3, 0), (-4e-3, 0), (6e-3, 1), (-6e-3, 1)])
def test_startup_bias_with_core_swing_on_it(tmp_path, capsys, offset, code):
    # a varactor gate carries 0.3 V of the core swing around its bias; only the mean counts
    write_startup(tmp_path)
    for tag in ("wide", "fine"):
        waves = startup_waves(biases={"b_tail": 0.412, "b_base": 1.05})
        waves["b_buffer"] = lambda time: 0.835 + offset + 0.3 * np.sin(2 * np.pi * core_phase(time) + 0.7)
        write_waves(tmp_path / f"wave_{tag}.txt", waves, rows=START_ROWS, start=0.0)
    result, figures, error = run("startup", tmp_path, capsys)
    assert result == code
    assert figures["fine_bias_error_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.05)
    if code:
        assert "fine b_buffer is" in error and "from its operating point" in error
    else:
        assert error == ""


def test_startup_reads_the_last_nanosecond(tmp_path, capsys):
    # a carrier 6 dB lower before the last nanosecond must not count
    write_startup(tmp_path)
    for tag in ("wide", "fine"):
        waves = startup_waves()
        early = waves["vout"]
        waves["vout"] = lambda time, early=early: early(time) * np.where(time < START_END - 1e-9, 0.5, 1.0)
        write_waves(tmp_path / f"wave_{tag}.txt", waves, rows=START_ROWS, start=0.0)
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_dbm"] == pytest.approx(-10.0, abs=0.1)


# divided ratio over the last eight nanoseconds

@pytest.mark.parametrize("division, error", [(32, 0.0), (16, 50.0), (64, 100.0)])
def test_startup_divided_ratio_error(tmp_path, capsys, division, error):
    write_startup(tmp_path)
    write_divided(tmp_path / "divided_fine.txt", division=division, carrier=2 * F0 * (1 if division < 64 else 2))
    code, figures, err = run("startup", tmp_path, capsys)
    assert figures["wide_div32_error_pct"] == pytest.approx(0.0, abs=5e-3)
    assert figures["fine_div32_error_pct"] == pytest.approx(error, abs=5e-3)
    # a chain that divides by another ratio never settles to 32
    if division == 32:
        assert code == 0, err
    else:
        assert code == 1 and "fine DIV32 never settles" in err
        assert "fine_div32_settle_ns" not in figures and "div32_settle_ns" not in figures


def test_startup_ratio_reads_the_last_eight_nanoseconds(tmp_path, capsys):
    # wrong periods before 4 ns are left out of the ratio; one of 33 at 5 ns is in it
    write_startup(tmp_path, counts={"wide": (31, 33, 31), "fine": (32, 32, 32, 33)})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    edges = divided_edges((32, 32, 32, 33))
    periods = int(np.sum((edges > START_END - 8e-9) & (edges < START_END))) - 1
    assert figures["wide_div32_error_pct"] == pytest.approx(0.0, abs=5e-3)
    assert figures["fine_div32_error_pct"] == pytest.approx(100 / 32 / periods, rel=0.01)


def test_startup_without_divided_output_fails(tmp_path, capsys):
    write_startup(tmp_path)
    (tmp_path / "divided_wide.txt").unlink()
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 2 and not figures
    assert "divided_wide.txt: no such file" in err


# settling from power-on

def carrier_step(step_at, early_carrier_hz):
    return lambda time: core_phase(time, step_at, early_carrier_hz)


# groups of 12 core periods end at the last core edge, so that one starts at this step
CARRIER_STEP_S = START_END - 0.5 / F0 - 7 * 12 / F0


@pytest.mark.parametrize("early_hz", [3e6, -3e6, 40e6])
def test_carrier_settles_at_its_step(tmp_path, capsys, early_hz):
    write_startup(tmp_path, phases={"wide": carrier_step(CARRIER_STEP_S, early_hz)})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_carrier_settle_ns"] == pytest.approx(1e9 * CARRIER_STEP_S, abs=0.005)
    # the steady fine carrier has settled from its first whole group, within its first nanosecond
    assert figures["fine_carrier_settle_ns"] < 1.1
    assert figures["carrier_settle_ns"] == figures["wide_carrier_settle_ns"]


@pytest.mark.parametrize("early_hz", [1.5e6, -1.5e6])
def test_carrier_within_two_megahertz_has_settled(tmp_path, capsys, early_hz):
    # a 1.5 MHz step of the carrier is 0.75 MHz of the core, and neither leaves the 2 MHz band
    write_startup(tmp_path, phases={"fine": carrier_step(CARRIER_STEP_S, early_hz)})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures["fine_carrier_settle_ns"] < 1.1


@pytest.mark.parametrize("swap", [False, True])
def test_carrier_settle_takes_the_later_range(tmp_path, capsys, swap):
    early, late = CARRIER_STEP_S - 3 * 12 / F0, CARRIER_STEP_S
    steps = (late, early) if swap else (early, late)
    write_startup(tmp_path, phases={tag: carrier_step(step, 5e6) for tag, step in zip(("wide", "fine"), steps)})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_carrier_settle_ns"] == pytest.approx(1e9 * steps[0], abs=0.005)
    assert figures["fine_carrier_settle_ns"] == pytest.approx(1e9 * steps[1], abs=0.005)
    assert figures["carrier_settle_ns"] == pytest.approx(1e9 * late, abs=0.005)


def test_drifting_carrier_fails(tmp_path, capsys):
    # 5 MHz/ns of drift to the end leaves the last group but one 5 MHz from the last
    write_startup(tmp_path, phases={"fine": lambda time: core_phase(time, chirp_hz_per_s=5e15)})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 1
    assert "fine the carrier settles only in its last window" in err
    assert "fine_carrier_settle_ns" not in figures and "carrier_settle_ns" not in figures
    assert figures["wide_carrier_settle_ns"] < 1.1
    assert figures["fine_div32_error_pct"] == pytest.approx(0.0, abs=5e-3)


def expected_div32_settle(counts):
    # the DIV32 edge after the last wrong period, crossed halfway up its 20 ps rise
    return 1e9 * divided_edges(counts)[len(counts)] + 0.01


@pytest.mark.parametrize("counts", [(31, 33, 32.05), (33, 31, 31.95), (30, 32, 32.02, 32, 31.9)])
def test_div32_settles_after_its_last_wrong_period(tmp_path, capsys, counts):
    write_startup(tmp_path, counts={"fine": counts})
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    # 32.02 is within 0.1 % and leaves the fourth wrong period (31.9) the last one
    assert figures["fine_div32_settle_ns"] == pytest.approx(expected_div32_settle(counts), abs=0.01)
    assert figures["wide_div32_settle_ns"] == pytest.approx(expected_div32_settle(()), abs=0.01)
    assert figures["div32_settle_ns"] == figures["fine_div32_settle_ns"]


@pytest.mark.parametrize("swap", [False, True])
def test_div32_settle_takes_the_later_range(tmp_path, capsys, swap):
    short, long = (31, 33), (33, 32, 32, 32, 31)
    counts = {"wide": long, "fine": short} if swap else {"wide": short, "fine": long}
    write_startup(tmp_path, counts=counts)
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    for tag in ("wide", "fine"):
        assert figures[f"{tag}_div32_settle_ns"] == pytest.approx(expected_div32_settle(counts[tag]), abs=0.01)
    assert figures["div32_settle_ns"] == pytest.approx(expected_div32_settle(long), abs=0.01)


@pytest.mark.parametrize("after_last_ps", [3, 40])
def test_div32_edge_in_the_carriers_last_period_is_left_out(after_last_ps):
    # the last DIV32 edge a few picoseconds after the carrier's last rising edge, as a run can end
    carrier_hz, supply = 23.5e9, 1.14
    time = np.arange(0, 20e-9, 1e-12)
    carrier = 0.1 * np.sin(2 * np.pi * carrier_hz * time)
    last = measure.rising_crossings(time, carrier)[-1]
    edges = last + after_last_ps * 1e-12 - 32 / carrier_hz * np.arange(12)[::-1]
    level = np.zeros_like(time)
    for start in edges:
        level[(time >= start) & (time < start + 16 / carrier_hz)] = supply
    settled = measure.div32_settle(time, carrier, level, supply)
    assert settled == pytest.approx(edges[0], abs=2e-12)


@pytest.mark.parametrize("good, settled", [([False, True, True], 1), ([True, True, True], 0),
                                           ([False, True, False, True, True, True], 3)])
def test_settled_after_the_last_bad_window(good, settled):
    edges = np.arange(len(good) + 1) * 1e-9
    assert measure.settled_after(edges, np.array(good), "test") == edges[settled]


@pytest.mark.parametrize("good, reason", [([True, False, True], "settles only in its last window, from 2 ns"),
                                          ([True, True, False], "never settles"),
                                          ([False, False], "never settles")])
def test_unsettled_windows_fail(good, reason):
    with pytest.raises(measure.Unsettled, match=reason):
        measure.settled_after(np.arange(len(good) + 1) * 1e-9, np.array(good), "test")


def test_one_window_cannot_settle():
    with pytest.raises(measure.MeasureError, match="1 windows, at least 2"):
        measure.settled_after(np.array([0.0, 1e-9]), np.array([True]), "test")


@pytest.mark.parametrize("name", ["wave_wide.txt", "divided_fine.txt"])
def test_startup_run_from_later_than_power_on_fails(tmp_path, capsys, name):
    # the deck once saved from 28 ns, and a waveform without power-on has no settling time
    write_startup(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2001:]) + "\n")
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 2 and not figures
    assert f"{name}: starts at 2 ns, the settling figures need the run from power-on" in err


def test_startup_garbled_divided_output_fails(tmp_path, capsys):
    write_startup(tmp_path)
    garble(tmp_path / "divided_wide.txt", 3001)
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 2 and not figures
    assert "divided_wide.txt:3002: not a number" in err


def test_startup_without_core_swing_fails(tmp_path, capsys):
    write_startup(tmp_path)
    waves = startup_waves()
    waves["vdiff"] = sine(1e-5, 47e9, 0.0, 0.013)
    write_waves(tmp_path / "wave_fine.txt", waves, rows=START_ROWS, start=0.0)
    code, figures, err = run("startup", tmp_path, capsys)
    assert code == 2 and not figures
    assert "no oscillation" in err
