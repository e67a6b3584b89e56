import numpy as np
import pytest

from test_measure import measure, run, sine, write_waves

CARRIER = 24.0e9
ROWS = 8200
# five periods of the carrier over 64
DIVOUT_ROWS = 14000
SUPPLY = 1.2


def square(frequency, duty, high=SUPPLY, edge=20e-12, delay=0.13e-9):
    # trapezoid with edges of the given time, high for duty of each period
    def wave(time):
        phase = ((time - delay) * frequency) % 1.0
        period = 1 / frequency
        rise = np.clip(phase * period / edge, 0, 1)
        fall = np.clip((duty * period - phase * period) / edge + 1, 0, 1)
        return high * np.minimum(rise, fall)
    return wave


def edges(frequency, duty, rises, falls, high=SUPPLY, delay=0.2e-9):
    # trapezoid whose rise and fall times are taken in turn from the lists, one pair a period
    def wave(time):
        period = 1 / frequency
        index = np.floor((time - delay) / period).astype(int)
        rise = np.asarray(rises)[index % len(rises)]
        fall = np.asarray(falls)[index % len(falls)]
        offset = (time - delay) - index * period
        up = np.clip(offset / rise, 0, 1)
        down = np.clip((duty * period - offset) / fall + 1, 0, 1)
        return high * np.minimum(up, down)
    return wave


def divout_waves(division=64, duty=0.5, rises=(40e-12,), falls=(20e-12,)):
    return {
        "vout": sine(0.1, CARRIER, 0.3),
        "divout": edges(CARRIER / division, duty, rises, falls),
    }


def divider_waves(division=32, duty=0.48, spur_dbc=-35.0, cm_product_db=-60.0, tank_product_db=-58.0):
    divided = CARRIER / division
    spur = 10 ** (spur_dbc / 20)
    return {
        "vout": lambda time: sine(0.1, CARRIER, 0.3)(time) + sine(0.1 * spur, CARRIER + CARRIER / 32, 1.1)(time),
        "div32": square(divided, duty),
        "vdiff": lambda time: sine(0.7, CARRIER / 2, 0.4)(time)
        + sine(0.7 * 10 ** (tank_product_db / 20), CARRIER / 2 - CARRIER / 16, 0.2)(time),
        "vcm": lambda time: sine(0.01, CARRIER, -1.0, 1.2)(time)
        + sine(0.01 * 10 ** (cm_product_db / 20), CARRIER + CARRIER / 32, 0.5)(time),
    }


def write_ranges(directory, wide, fine, divout=None, divout_rows=DIVOUT_ROWS):
    write_waves(directory / "wave_wide.txt", wide, rows=ROWS, start=5e-9)
    write_waves(directory / "wave_fine.txt", fine, rows=ROWS, start=20e-9)
    write_waves(directory / "wave_divout.txt", divout or divout_waves(), rows=divout_rows, start=4e-9)


def divider(directory, capsys, supply=SUPPLY):
    arguments = ["divider", "--dir", str(directory)] + ([] if supply is None else ["--supply", str(supply)])
    code = measure.main(arguments)
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


# known answers

def test_ratio_duty_and_products(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(), divider_waves(duty=0.53))
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_ratio"] == pytest.approx(32.0, rel=1e-4, abs=0)
    assert figures["fine_ratio"] == pytest.approx(32.0, rel=1e-4, abs=0)
    assert figures["wide_div32_ghz"] == pytest.approx(0.75, rel=1e-4, abs=0)
    assert figures["wide_duty_pct"] == pytest.approx(48.0, abs=0.2)
    assert figures["fine_duty_pct"] == pytest.approx(53.0, abs=0.2)
    assert figures["wide_spur_dbc"] == pytest.approx(-35.0, abs=0.3)
    assert figures["wide_spur_offset_mhz"] == pytest.approx(750.0, rel=1e-3, abs=0)
    assert figures["wide_tank_cm_product_db"] == pytest.approx(-60.0, abs=0.3)
    assert figures["wide_tank_product_db"] == pytest.approx(-58.0, abs=0.3)


def test_divide_by_sixteen_reads_sixteen(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(division=16), divider_waves())
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_ratio"] == pytest.approx(16.0, rel=1e-4, abs=0)
    assert figures["fine_ratio"] == pytest.approx(32.0, rel=1e-4, abs=0)


def test_spur_below_the_carrier_is_found(tmp_path, capsys):
    waves = divider_waves(spur_dbc=-80.0)
    waves["vout"] = lambda time: sine(0.1, CARRIER, 0.3)(time) + sine(0.1 * 10 ** (-33 / 20), CARRIER - CARRIER / 16, 0.7)(time)
    write_ranges(tmp_path, waves, divider_waves(spur_dbc=-80.0))
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["wide_spur_dbc"] == pytest.approx(-33.0, abs=0.3)
    assert figures["wide_spur_offset_mhz"] == pytest.approx(-1500.0, rel=1e-3, abs=0)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_ranges(tmp_path, capsys, swap):
    louder = divider_waves(spur_dbc=-31.0, duty=0.44, cm_product_db=-40.0, tank_product_db=-45.0)
    quieter = divider_waves(spur_dbc=-45.0, duty=0.51, cm_product_db=-70.0, tank_product_db=-65.0)
    write_ranges(tmp_path, *((quieter, louder) if swap else (louder, quieter)))
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["spur_dbc"] == pytest.approx(-31.0, abs=0.3)
    assert figures["tank_cm_product_db"] == pytest.approx(-40.0, abs=0.3)
    assert figures["tank_product_db"] == pytest.approx(-45.0, abs=0.3)
    assert figures["duty_low_pct"] == pytest.approx(44.0, abs=0.2)
    assert figures["duty_high_pct"] == pytest.approx(51.0, abs=0.2)


def test_divout_ratio_duty_and_edges(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(), divider_waves(), divout_waves(duty=0.46))
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["divout_ratio"] == pytest.approx(64.0, rel=1e-4, abs=0)
    assert figures["divout_ghz"] == pytest.approx(0.375, rel=1e-4, abs=0)
    assert figures["divout_periods"] >= 4
    # the fall reaches mid-rail 10 ps after the duty point, the rise 20 ps after its start
    assert figures["divout_duty_pct"] == pytest.approx(46.0 - 100 * 10e-12 * CARRIER / 64, abs=0.2)
    # 10 to 90 % of a linear edge is 0.8 of it
    assert figures["divout_rise_ps"] == pytest.approx(32.0, abs=0.5)
    assert figures["divout_fall_ps"] == pytest.approx(16.0, abs=0.5)


def test_divout_over_128_reads_128(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(), divider_waves(), divout_waves(division=128), divout_rows=27000)
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["divout_ratio"] == pytest.approx(128.0, rel=1e-4, abs=0)
    assert figures["wide_ratio"] == pytest.approx(32.0, rel=1e-4, abs=0)


@pytest.mark.parametrize("slow_first", [False, True])
def test_slowest_divout_edges_are_read(tmp_path, capsys, slow_first):
    rises = (90e-12, 30e-12, 30e-12) if slow_first else (30e-12, 30e-12, 90e-12)
    falls = (15e-12, 15e-12, 60e-12) if slow_first else (60e-12, 15e-12, 15e-12)
    write_ranges(tmp_path, divider_waves(), divider_waves(), divout_waves(rises=rises, falls=falls))
    code, figures, err = divider(tmp_path, capsys)
    assert code == 0, err
    assert figures["divout_rise_ps"] == pytest.approx(72.0, abs=0.5)
    assert figures["divout_fall_ps"] == pytest.approx(48.0, abs=0.5)


# inputs that must fail

def test_missing_divout_file_fails(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(), divider_waves())
    (tmp_path / "wave_divout.txt").unlink()
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "wave_divout.txt: no such file" in err


def test_missing_divout_column_fails(tmp_path, capsys):
    waves = divout_waves()
    del waves["divout"]
    write_ranges(tmp_path, divider_waves(), divider_waves(), waves)
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "no column 'divout'" in err


def test_too_few_divout_periods_fail(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(), divider_waves(), divout_waves(division=128))
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "whole periods in the window" in err


def test_divout_that_never_falls_to_its_low_level_fails(tmp_path, capsys):
    waves = divout_waves()
    waves["divout"] = lambda time: 0.2 * SUPPLY + 0.8 * edges(CARRIER / 64, 0.5, (40e-12,), (20e-12,))(time)
    write_ranges(tmp_path, divider_waves(), divider_waves(), waves)
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "falling edges cross" in err



def test_missing_divided_column_fails(tmp_path, capsys):
    waves = divider_waves()
    del waves["div32"]
    write_ranges(tmp_path, waves, divider_waves())
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "no column 'div32'" in err


def test_too_few_divided_periods_fail(tmp_path, capsys):
    write_ranges(tmp_path, divider_waves(division=64), divider_waves())
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "whole periods in the window" in err


def test_divided_output_short_of_the_rails_fails(tmp_path, capsys):
    waves = divider_waves()
    waves["div32"] = lambda time: 0.3 + 0.5 * square(CARRIER / 32, 0.5)(time)
    write_ranges(tmp_path, waves, divider_waves())
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "not rail to rail" in err


def test_missing_range_file_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", divider_waves(), rows=ROWS, start=5e-9)
    code, _, err = divider(tmp_path, capsys)
    assert code == 2 and "wave_fine.txt: no such file" in err


def test_supply_must_be_given(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    write_ranges(tmp_path, divider_waves(), divider_waves())
    code, _, err = divider(tmp_path, capsys, supply=None)
    assert code == 2 and "supply" in err
