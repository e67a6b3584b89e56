import math
from pathlib import Path

import numpy as np
import pytest

from model import curves, describing, fixtures, netlist, oscillator, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"


def lossless_tank(inductance):
    return tank.Tank(ldiff=inductance, coupling=0.3, q=1e9, q_frequency=12e9, line=0.0, line_coupling=0.0,
                     feed=0.0, line_capacitance=0.0)


def block(capacitance, conductance_at_zero, slope, amplitudes=(0.2, 0.4, 0.6, 0.8, 1.0), frequencies=(12e9,)):
    """A block whose capacitance is fixed and whose conductance rises linearly with amplitude."""
    values = [[conductance_at_zero + slope * amplitude + 2j * math.pi * frequency * capacitance
               for frequency in frequencies] for amplitude in amplitudes]
    return oscillator.Table(amplitudes, frequencies, values)


def test_lc_answer():
    inductance, capacitance = 300e-12, 600e-15
    core = block(capacitance, -1e-3, 2e-3)
    solution = oscillator.solve(lossless_tank(inductance), [core], 0.0)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert solution.frequency == pytest.approx(expected, rel=1e-6)
    assert solution.carrier == pytest.approx(2 * expected, rel=1e-6)
    assert solution.amplitude == pytest.approx(0.5, rel=1e-4)


def test_fixed_capacitance_adds_to_the_blocks():
    inductance = 300e-12
    solution = oscillator.solve(lossless_tank(inductance), [block(300e-15, -1e-3, 2e-3)], 300e-15)
    assert solution.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 600e-15)), rel=1e-6)


def test_negative_capacitance_has_no_answer():
    # a swapped sign in the susceptance leaves no zero in the band
    with pytest.raises(oscillator.SolveError):
        oscillator.solve(lossless_tank(300e-12), [block(-600e-15, -1e-3, 2e-3)], 0.0)


def test_no_amplitude_where_the_core_is_too_weak():
    with pytest.raises(oscillator.SolveError):
        oscillator.solve(lossless_tank(300e-12), [block(600e-15, 1e-3, 2e-3)], 0.0)


def test_tank_admittance_is_the_inductor_alone():
    inductance, frequency = 284e-12, 12e9
    admittance = lossless_tank(inductance).admittance(frequency)
    assert admittance.imag == pytest.approx(-1 / (2 * math.pi * frequency * inductance), rel=1e-6)
    assert abs(admittance.real) < 1e-9


def test_tank_of_the_project():
    reading = tank.read((ROOT / "spice" / "inductors.spice").read_text(), (ROOT / "spice" / "stork.spice").read_text())
    assert reading.ldiff == pytest.approx(224e-12)
    # 224 pH, twice the 14 pH feed, and twice the 22 pH line less its mutual part
    assert reading.total_inductance == pytest.approx(224e-12 + 28e-12 + 44e-12 * 0.73)
    loss = reading.admittance(12.06e9).real
    assert 1.5e-3 < loss < 4e-3


def test_worst_error_in_both_orders():
    pairs = [("wide_0p20", 101.0, 100.0), ("wide_1p00", 97.0, 100.0)]
    assert oscillator.worst_error(pairs) == (pytest.approx(3.0), "wide_1p00")
    assert oscillator.worst_error(pairs[::-1]) == (pytest.approx(3.0), "wide_1p00")


def test_worst_error_needs_points():
    with pytest.raises(oscillator.SolveError):
        oscillator.worst_error([])


def test_direct_capacitance():
    caps = [fixtures.Capacitor("TN", "TP", 10e-15), fixtures.Capacitor("TP", "VSS", 8e-15),
            fixtures.Capacitor("TN", "VSS", 8e-15)]
    assert fixtures.direct_capacitance(caps) == pytest.approx(14e-15)


def test_admittance_of_a_known_capacitor():
    frequency, capacitance, amplitude = 12e9, 500e-15, 0.8
    time = np.arange(0, 4e-9, 1e-12)
    vdiff = amplitude * np.sin(2 * math.pi * frequency * time)
    current = capacitance * amplitude * 2 * math.pi * frequency * np.cos(2 * math.pi * frequency * time)
    value = describing.admittance(time, vdiff, current / 2, -current / 2, frequency, 3e-9)
    assert describing.capacitance(value, frequency) == pytest.approx(capacitance, rel=1e-3)
    assert abs(value.real) < 1e-3 * abs(value.imag)


def test_values_with_suffixes():
    assert netlist.value("15f") == pytest.approx(15e-15)
    assert netlist.value("12.06g") == pytest.approx(12.06e9)
    assert netlist.value("1meg") == pytest.approx(1e6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("1x5")


def test_missing_quality_factor_fails():
    with pytest.raises(netlist.NetlistError):
        tank.read((CASES / "inductors_no_q.spice").read_text(), (ROOT / "spice" / "stork.spice").read_text())


def test_missing_feed_fails():
    with pytest.raises(netlist.NetlistError):
        tank.read((ROOT / "spice" / "inductors.spice").read_text(), (CASES / "stork_no_feed.spice").read_text())


def test_cut_row_fails():
    with pytest.raises(describing.MeasureError):
        describing.read_waves(str(CASES / "drive_short_row.txt"), min_rows=1)


def test_missing_file_fails():
    with pytest.raises(describing.MeasureError):
        describing.read_waves(str(CASES / "no_such_drive.txt"), min_rows=1)


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt((ROOT / "spice" / "stork.spice").read_text(), "stork_core_extracted")


def test_gain_of_a_straight_curve():
    points = [(0.2, 23.0), (0.3, 23.25), (0.4, 23.5)]
    assert curves.gains(points) == [pytest.approx(2500.0)] * 3


def test_gain_keeps_its_sign():
    points = [(0.2, 24.0), (0.3, 23.9), (0.4, 23.7)]
    assert curves.gains(points) == [pytest.approx(-1000.0), pytest.approx(-1500.0), pytest.approx(-2000.0)]


def test_garbled_curve_fails():
    with pytest.raises(curves.CurveError):
        curves.read_curve(CASES / "curve_garbled.csv")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.collect(tmp_path, corners=("tt",))
