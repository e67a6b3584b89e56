import math
import sys
from pathlib import Path

import pytest

from model import bench, netlist, oscillator, tank

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from test_leeson import leeson, write_noise  # noqa: E402
from test_measure import F0, sine, write_waves  # noqa: E402
from test_model import block, lossless_tank  # noqa: E402

INDUCTORS = (ROOT / "spice" / "inductors.spice").read_text()
STORK = (ROOT / "spice" / "stork.spice").read_text()


def fixed(capacitance):
    # a block of fixed capacitance whose conductance crosses zero at 0.5 V
    return block(capacitance, -1e-3, 2e-3)


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


# known lc answers of each term

def test_feed_adds_twice_in_series():
    # one feed in each half: 200 pH + 2 x 20 pH against 500 fF
    solution = oscillator.solve(lossless_tank(200e-12, feed=20e-12), [fixed(500e-15)])
    assert solution.frequency == pytest.approx(resonance(240e-12, 500e-15), rel=1e-6, abs=0)


def test_line_counts_less_its_mutual_part():
    # two 30 pH lines coupled by 0.2 carry 2 x 30 x 0.8 pH in the differential mode
    solution = oscillator.solve(lossless_tank(200e-12, line=30e-12, line_coupling=0.2), [fixed(500e-15)])
    assert solution.frequency == pytest.approx(resonance(248e-12, 500e-15), rel=1e-6, abs=0)


def test_line_load_adds_half_of_itself():
    # a grounded cap on each side is half of it across TP and TN
    solution = oscillator.solve(lossless_tank(200e-12, line_capacitance=100e-15), [fixed(450e-15)])
    assert solution.frequency == pytest.approx(resonance(200e-12, 500e-15), rel=1e-6, abs=0)
    frequency = 12e9
    omega = 2 * math.pi * frequency
    susceptance = lossless_tank(200e-12, line_capacitance=100e-15).admittance(frequency).imag
    assert susceptance == pytest.approx(omega * 50e-15 - 1 / (omega * 200e-12), rel=1e-9, abs=0)


def test_line_load_sits_behind_the_line():
    # line L1 in front of a shunt C with the arm L2 behind it: Z = j w L1 + j w L2 / (1 - w^2 L2 C)
    frequency, line, arm, capacitance = 12e9, 20e-12, 100e-12, 30e-15
    omega = 2 * math.pi * frequency
    reading = lossless_tank(2 * arm, line=line, line_coupling=0.0, line_capacitance=capacitance)
    expected = omega * line + omega * arm / (1 - omega**2 * arm * capacitance)
    assert reading.half_impedance(frequency).imag == pytest.approx(expected, rel=1e-9, abs=0)
    assert reading.half_impedance(frequency).real == pytest.approx(0.0, abs=1e-12)


# the tank as read from the netlists

def test_tank_inductor_read_from_its_elements():
    reading = tank.read(INDUCTORS, STORK)
    # lhalf = 224 / 2.6 pH a half with k 0.3: the halves and their mutual part give 224 pH
    assert reading.ldiff == pytest.approx(224e-12, rel=1e-9, abs=0)
    assert reading.arm_resistance == pytest.approx(0.5657883, rel=1e-6, abs=0)
    assert (reading.q, reading.q_frequency) == (pytest.approx(15, rel=1e-9, abs=0), pytest.approx(12.06e9, rel=1e-9, abs=0))


def test_tank_coupling_keeps_the_differential_inductance():
    reading = tank.read(INDUCTORS, STORK, {"tank_k": "0.35"})
    assert reading.coupling == pytest.approx(0.35, rel=1e-9, abs=0)
    assert reading.ldiff == pytest.approx(224e-12, rel=1e-9, abs=0)


def test_tank_element_value_is_what_counts():
    # a half inductance typed on the element itself, not through lhalf
    changed = INDUCTORS.replace("lp TP np {lhalf}", "lp TP np 100p").replace("ln nn TN {lhalf}", "ln nn TN 100p")
    assert changed != INDUCTORS
    assert tank.read(changed, STORK).ldiff == pytest.approx(2 * 100e-12 * 1.45, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, reason", [
    ("rn CT nn {rhalf}", "rn CT nn {2*rhalf}", "not equal"),
    ("kpn lp ln {k}", "kpn lp rp {k}", "couples"),
    ("rp np CT {rhalf}", "rp np TN {rhalf}", "do not run"),
    ("kpn lp ln {k}", "", "kpn"),
])
def test_broken_tank_inductor_fails(old, new, reason):
    changed = INDUCTORS.replace(old, new)
    assert changed != INDUCTORS
    with pytest.raises(netlist.NetlistError, match=reason):
        tank.read(changed, STORK)


# the search window

def test_window_follows_the_capacitance():
    # 1.2 pF on 284 pH rings near 8.6 GHz, below any fixed window around 12 GHz
    solution = oscillator.solve(lossless_tank(284e-12), [fixed(1.2e-12)])
    assert solution.frequency == pytest.approx(resonance(284e-12, 1.2e-12), rel=1e-6, abs=0)
    low, high = oscillator.frequency_window(lossless_tank(284e-12), [fixed(1.2e-12)])
    assert low == pytest.approx(resonance(284e-12, 1.2e-12) / oscillator.WINDOW_MARGIN, rel=1e-9, abs=0)
    assert high == pytest.approx(resonance(284e-12, 1.2e-12) * oscillator.WINDOW_MARGIN, rel=1e-9, abs=0)


def test_window_spans_the_least_and_largest_capacitance():
    amplitudes = (0.2, 1.0)
    varying = oscillator.Table(amplitudes, (12e9,), [[2j * math.pi * 12e9 * 400e-15], [2j * math.pi * 12e9 * 600e-15]])
    low, high = oscillator.frequency_window(lossless_tank(300e-12), [varying, fixed(100e-15)])
    assert low == pytest.approx(resonance(300e-12, 700e-15) / oscillator.WINDOW_MARGIN, rel=1e-9, abs=0)
    assert high == pytest.approx(resonance(300e-12, 500e-15) * oscillator.WINDOW_MARGIN, rel=1e-9, abs=0)


def test_no_window_without_capacitance():
    with pytest.raises(oscillator.SolveError, match="no frequency window"):
        oscillator.frequency_window(lossless_tank(284e-12), [fixed(-600e-15)])


def test_root_outside_the_window_names_it():
    with pytest.raises(oscillator.SolveError, match="frequency window, 9 to 10 GHz"):
        oscillator.solve(lossless_tank(284e-12), [fixed(600e-15)], window=(9e9, 10e9))


# the tables' frequency against the solution's

def tables_at(frequency):
    return {"xpair": oscillator.Table((0.2, 1.0), (frequency,), [[1j], [1j]])}


def test_table_shift_is_a_share_of_the_tables_frequency():
    solution = oscillator.Solution(12.012e9, 0.5)
    assert bench.table_shift(solution, tables_at(12e9)) == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert bench.table_shift(oscillator.Solution(11.988e9, 0.5), tables_at(12e9)) == pytest.approx(1e-3, rel=1e-9, abs=0)


def test_tables_at_two_frequencies_fail():
    tables = {**tables_at(12e9), "xwide": tables_at(12.1e9)["xpair"]}
    with pytest.raises(oscillator.SolveError, match="one frequency"):
        bench.table_shift(oscillator.Solution(12e9, 0.5), tables)


class Retaking(bench.Model):
    # a model without decks: each pass lands its solution at the given shares from the tables' frequency
    def __init__(self, shares):
        self.tables, self.solutions, self.shifts = {}, {}, {}
        self.shares, self.asked = list(shares), []

    def _bracketed(self, name, grid):
        self.asked.append(name)
        return {point: tables_at(frequency) for point, (frequency, _) in grid.items()}

    def _solved(self, point, tables):
        frequency = float(next(iter(tables.values())).frequencies[0])
        return oscillator.Solution(frequency * (1 + self.shares.pop(0)), 0.5)


def test_solution_far_from_its_tables_takes_them_again():
    model = Retaking([3e-3, 2e-4])
    model._keep("second", {("wide", 0.6): tables_at(12e9)})
    assert model.asked == ["second_retake1"]
    assert model.shifts[("wide", 0.6)] == pytest.approx(2e-4, rel=1e-6, abs=0)
    assert model.solutions[("wide", 0.6)].frequency == pytest.approx(12e9 * 1.003 * 1.0002, rel=1e-9, abs=0)


def test_solution_that_keeps_moving_fails():
    model = Retaking([3e-3, -3e-3, 3e-3])
    with pytest.raises(oscillator.SolveError, match=r"wide range, VTUNE 0.6 V: .* after 2 retakes"):
        model._keep("second", {("wide", 0.6): tables_at(12e9)})


# the noise estimate reads the same tank

def test_noise_takes_the_tank_of_the_netlists(tmp_path, capsys):
    # 300 pH at Q 15 gives -108.91 dBc/Hz (see the Leeson tests); 287.25 pH is 0.189 dB quieter
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 3e-9, 1e-9)
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=1.2\n.param tank_k=0.35\n")
    code = measure.main(["noise", "--dir", str(tmp_path), "--tank", "--temp", "26.85"])
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in capsys.readouterr().out.splitlines()))
    assert code == 0
    assert figures["core_pn_1mhz_dbc"] == pytest.approx(-108.91 + 10 * math.log10(287.25 / 300), abs=0.05)
    assert measure.project_tank() == (pytest.approx(287.25e-12, rel=1e-9, abs=0),
                                                 pytest.approx(15, rel=1e-9, abs=0))


def test_noise_tank_from_two_sources_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 3e-9, 1e-9)
    assert measure.main(["noise", "--dir", str(tmp_path), "--tank", "--q", "15", "--temp", "27"]) == 2
    assert "either --tank or both" in capsys.readouterr().err
    code, figures, error = leeson(tmp_path, capsys, ldiff="300e-12", quality="15")
    assert code == 0


def test_noise_tank_that_cannot_be_read_fails(tmp_path, capsys):
    (tmp_path / "spice").mkdir()
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        measure.project_tank(root=str(tmp_path))
    # the run's deck is needed for the parameters that a row sets
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 3e-9, 1e-9)
    assert measure.main(["noise", "--dir", str(tmp_path), "--tank", "--temp", "27"]) == 2
    assert "run.sp" in capsys.readouterr().err


def test_noise_tank_follows_the_deck(tmp_path):
    # a tank_k set by a row keeps the differential inductance; a line_loss does not touch it either
    (tmp_path / "run.sp").write_text(".param tank_k=0.25 line_loss=2\n")
    assert measure.project_tank(deck=str(tmp_path / "run.sp"))[0] == pytest.approx(287.25e-12, rel=1e-9, abs=0)
    (tmp_path / "run.sp").write_text(".param tank_k={1/0}\n")
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        measure.project_tank(deck=str(tmp_path / "run.sp"))
