from pathlib import Path

import numpy as np
import pytest

from test_measure import garble, run, sine, write_waves

LOW, HIGH = 1.14, 1.26
# carriers at the low and the high supply: -3000 and -1600 MHz/V over 0.12 V
WIDE = (24.000, 23.640)
FINE = (24.150, 23.958)
FREQUENCIES = 10.0 ** np.arange(7)


def write_supply(directory, tag, carriers, supplies=(LOW, HIGH)):
    for level, carrier, supply in zip(("low", "high"), carriers, supplies):
        write_waves(directory / f"wave_{tag}_{level}.txt", {"vdiff": sine(0.6, carrier * 0.5e9, 0.3), "supply": supply})


def write_transfer(path, wide, fine, rows=FREQUENCIES):
    # each pair as (DC transfer, transfer at 1 MHz), laid out as the deck's wrdata of an ac run
    columns = {"frequency": rows}
    for pair, (dc, offset) in (("wide", wide), ("fine", fine)):
        values = np.where(rows < 1e6, dc, offset).astype(complex)
        columns[f"{pair}_re"] = values.real
        columns[f"{pair}_im"] = values.imag
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    for index in range(len(rows)):
        lines.append(" " + "".join(f"{columns[name][index]: .10e} " for name in columns))
    Path(path).write_text("\n".join(lines) + "\n")


# the range's own pair sees the supply 1.2 times as much at 1 MHz (wide) or 0.75 times (fine);
# the other pair's ratio must not count
WIDE_STATE = {"wide": (1.0, 1.2 * np.exp(-0.4j)), "fine": (1.0, 0.5)}
FINE_STATE = {"wide": (0.4, 0.8), "fine": (0.8, -0.6j)}


def write_bench(directory, wide=WIDE, fine=FINE, wide_state=WIDE_STATE, fine_state=FINE_STATE):
    write_supply(directory, "wide", wide)
    write_supply(directory, "fine", fine)
    write_transfer(directory / "transfer_wide.txt", wide_state["wide"], wide_state["fine"])
    write_transfer(directory / "transfer_fine.txt", fine_state["wide"], fine_state["fine"])


# known answers

def test_pushing_known_answer(tmp_path, capsys):
    write_bench(tmp_path)
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 0, error
    assert figures["wide_pushing_mhz_per_v"] == pytest.approx(-3000.0, rel=1e-3)
    assert figures["fine_pushing_mhz_per_v"] == pytest.approx(-1600.0, rel=1e-3)
    assert figures["wide_low_supply_ghz"] == pytest.approx(24.000, rel=1e-5)
    assert figures["wide_high_supply_ghz"] == pytest.approx(23.640, rel=1e-5)
    assert figures["fine_low_supply_ghz"] == pytest.approx(24.150, rel=1e-5)
    assert figures["fine_high_supply_ghz"] == pytest.approx(23.958, rel=1e-5)

    assert figures["transfer_wide_wide_dc"] == pytest.approx(1.0, abs=1e-9)
    assert figures["transfer_wide_wide_1mhz"] == pytest.approx(1.2, abs=1e-9)
    assert figures["transfer_wide_fine_1mhz"] == pytest.approx(0.5, abs=1e-9)
    assert figures["transfer_fine_wide_dc"] == pytest.approx(0.4, abs=1e-9)
    assert figures["transfer_fine_wide_1mhz"] == pytest.approx(0.8, abs=1e-9)
    assert figures["transfer_fine_fine_dc"] == pytest.approx(0.8, abs=1e-9)
    assert figures["transfer_fine_fine_1mhz"] == pytest.approx(0.6, abs=1e-9)

    # 3600 MHz/V gives 108 Hz/rtHz of deviation from 30 nV/rtHz, 7.637e-5 of the carrier at 1 MHz
    assert figures["wide_pushing_1mhz_mhz_per_v"] == pytest.approx(-3600.0, rel=1e-3)
    assert figures["wide_supply_pn_dbc"] == pytest.approx(-82.34, abs=0.01)
    assert figures["fine_pushing_1mhz_mhz_per_v"] == pytest.approx(-1200.0, rel=1e-3)
    assert figures["fine_supply_pn_dbc"] == pytest.approx(-91.88, abs=0.01)


@pytest.mark.parametrize("pushing, noise", [(-1000.0, -93.47), (1000.0, -93.47), (-2000.0, -87.45)])
def test_supply_noise_known_answer(tmp_path, capsys, pushing, noise):
    # 1 GHz/V and 30 nV/rtHz: 30 Hz/rtHz of deviation, 2.121e-5 of the carrier at 1 MHz
    flat = {"wide": (1.0, 1.0), "fine": (1.0, 1.0)}
    carriers = (24.0, 24.0 + 0.12 * pushing / 1e3)
    write_bench(tmp_path, wide=carriers, fine=carriers, wide_state=flat, fine_state=flat)
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 0, error
    for tag in ("wide", "fine"):
        assert figures[f"{tag}_pushing_1mhz_mhz_per_v"] == pytest.approx(pushing, rel=1e-3)
        assert figures[f"{tag}_supply_pn_dbc"] == pytest.approx(noise, abs=0.01)


def test_faster_at_high_supply_is_positive(tmp_path, capsys):
    write_bench(tmp_path, wide=WIDE[::-1], fine=FINE[::-1])
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 0, error
    assert figures["wide_pushing_mhz_per_v"] == pytest.approx(3000.0, rel=1e-3)
    assert figures["fine_pushing_mhz_per_v"] == pytest.approx(1600.0, rel=1e-3)
    assert figures["wide_pushing_1mhz_mhz_per_v"] == pytest.approx(3600.0, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_each_range_reads_its_own_files(tmp_path, capsys, swap):
    wide, fine = (FINE, WIDE) if swap else (WIDE, FINE)
    wide_state, fine_state = (FINE_STATE, WIDE_STATE) if swap else (WIDE_STATE, FINE_STATE)
    write_bench(tmp_path, wide, fine, wide_state, fine_state)
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 0, error
    static = {"wide": -3000.0, "fine": -1600.0}
    if swap:
        static = {"wide": -1600.0, "fine": -3000.0}
    # wide range: the wide pair's ratio, fine range: the fine pair's
    ratios = {"wide": 0.8 / 0.4 if swap else 1.2, "fine": 0.5 if swap else 0.75}
    for tag in ("wide", "fine"):
        assert figures[f"{tag}_pushing_mhz_per_v"] == pytest.approx(static[tag], rel=1e-3)
        assert figures[f"{tag}_pushing_1mhz_mhz_per_v"] == pytest.approx(static[tag] * ratios[tag], rel=1e-3)


def test_negative_dc_transfer_keeps_the_sign_of_the_pushing(tmp_path, capsys):
    fine_state = {"wide": (0.4, 0.8), "fine": (-0.8, 0.6)}
    write_bench(tmp_path, fine_state=fine_state)
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 0, error
    assert figures["transfer_fine_fine_dc"] == pytest.approx(-0.8, abs=1e-9)
    assert figures["fine_pushing_1mhz_mhz_per_v"] == pytest.approx(-1200.0, rel=1e-3)


# inputs that must fail

@pytest.mark.parametrize("name", ["wave_wide_low.txt", "wave_wide_high.txt", "wave_fine_low.txt",
                                  "wave_fine_high.txt", "transfer_wide.txt", "transfer_fine.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert f"{name}: no such file" in error


def test_supplies_in_the_wrong_files_fail(tmp_path, capsys):
    write_bench(tmp_path)
    write_supply(tmp_path, "fine", FINE, supplies=(HIGH, LOW))
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "wave_fine_high.txt has a supply of 1.14 V, not above the 1.26 V of wave_fine_low.txt" in error


def test_wave_without_supply_fails(tmp_path, capsys):
    write_bench(tmp_path)
    write_waves(tmp_path / "wave_wide_high.txt", {"vdiff": sine(0.6, WIDE[1] * 0.5e9, 0.3)})
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "wave_wide_high.txt: no column 'supply'" in error


def test_garbled_transfer_fails(tmp_path, capsys):
    write_bench(tmp_path)
    garble(tmp_path / "transfer_fine.txt", 7, "e-01", "e-O1")
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "transfer_fine.txt:8: not a number" in error


def test_transfer_without_the_offset_fails(tmp_path, capsys):
    write_bench(tmp_path)
    write_transfer(tmp_path / "transfer_wide.txt", WIDE_STATE["wide"], WIDE_STATE["fine"], rows=FREQUENCIES[:-1])
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "transfer_wide.txt: 0 points at 1e+06 Hz, one needed" in error


def test_transfer_without_a_column_fails(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "transfer_wide.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-1]) for fields in lines) + "\n")
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "transfer_wide.txt: no column 'fine_im'" in error


def test_pair_that_misses_the_supply_fails(tmp_path, capsys):
    write_bench(tmp_path, wide_state={"wide": (1e-4, 1.0), "fine": (1.0, 1.0)})
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "the wide pair's DC transfer is 0.0001" in error


def test_dead_oscillator_fails(tmp_path, capsys):
    write_bench(tmp_path)
    write_waves(tmp_path / "wave_fine_low.txt", {"vdiff": sine(1e-5, 47e9, 0.0, 0.013), "supply": LOW})
    code, figures, error = run("pushing", tmp_path, capsys)
    assert code == 2 and not figures
    assert "no oscillation" in error
