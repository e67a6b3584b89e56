import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, curves, describing, fixtures, netlist, oscillator, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"


def lossless_tank(inductance, **changes):
    values = dict(ldiff=inductance, coupling=0.3, arm_resistance=0.0, line=0.0, line_coupling=0.0,
                  line_resistance=0.0, feed=0.0, feed_resistance=0.0, line_capacitance=0.0)
    return tank.Tank(**{**values, **changes})


def project_tank(given=None, inductors=None, stork=None):
    return tank.read(inductors or (ROOT / "spice" / "inductors.spice").read_text(),
                     stork or (ROOT / "spice" / "stork.spice").read_text(), given)


def block(capacitance, conductance_at_zero, slope, amplitudes=(0.2, 0.4, 0.6, 0.8, 1.0), frequencies=(12e9,)):
    """A block whose capacitance is fixed and whose conductance rises linearly with amplitude."""
    values = [[conductance_at_zero + slope * amplitude + 2j * math.pi * frequency * capacitance
               for frequency in frequencies] for amplitude in amplitudes]
    return oscillator.Table(amplitudes, frequencies, values)


def test_lc_answer():
    inductance, capacitance = 300e-12, 600e-15
    core = block(capacitance, -1e-3, 2e-3)
    solution = oscillator.solve(lossless_tank(inductance), [core])
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert solution.frequency == pytest.approx(expected, rel=1e-6)
    assert solution.carrier == pytest.approx(2 * expected, rel=1e-6)
    assert solution.amplitude == pytest.approx(0.5, rel=1e-4)


def test_blocks_add():
    inductance = 300e-12
    solution = oscillator.solve(lossless_tank(inductance), [block(300e-15, -1e-3, 2e-3), block(300e-15, 0.0, 0.0)])
    assert solution.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 600e-15)), rel=1e-6)


def test_negative_capacitance_has_no_answer():
    # a swapped sign in the susceptance leaves no zero in the band
    with pytest.raises(oscillator.SolveError):
        oscillator.solve(lossless_tank(300e-12), [block(-600e-15, -1e-3, 2e-3)])


def test_no_amplitude_where_the_core_is_too_weak():
    with pytest.raises(oscillator.SolveError):
        oscillator.solve(lossless_tank(300e-12), [block(600e-15, 1e-3, 2e-3)])


def test_tank_admittance_is_the_inductor_alone():
    inductance, frequency = 284e-12, 12e9
    admittance = lossless_tank(inductance).admittance(frequency)
    assert admittance.imag == pytest.approx(-1 / (2 * math.pi * frequency * inductance), rel=1e-6)
    assert abs(admittance.real) < 1e-9


def test_series_resistance_in_the_arm():
    # 1/(j w L + 2 R): the real part is 2 R / ((w L)^2 + (2 R)^2), and Q is w L / (2 R)
    inductance, resistance, frequency = 284e-12, 0.5, 12e9
    reactance = 2 * math.pi * frequency * inductance
    for changes in ({"feed_resistance": resistance}, {"line_resistance": resistance}):
        admittance = lossless_tank(inductance, **changes).admittance(frequency)
        assert admittance.real == pytest.approx(2 * resistance / (reactance**2 + 4 * resistance**2), rel=1e-9, abs=0)
        assert -admittance.imag / admittance.real == pytest.approx(reactance / (2 * resistance), rel=1e-9, abs=0)


def test_line_resistance_sits_outside_the_line_load():
    inductance, capacitance, resistance, frequency = 224e-12, 15e-15, 0.2, 12e9
    omega = 2 * math.pi * frequency
    outside = lossless_tank(inductance, line_capacitance=capacitance, line_resistance=resistance)
    assert outside.half_impedance(frequency).real == pytest.approx(resistance, rel=1e-9, abs=0)
    # behind the load a series R reads R / ((1 - w^2 L C)^2 + (w R C)^2)
    inside = lossless_tank(inductance, line_capacitance=capacitance, feed_resistance=resistance)
    detuning = 1 - omega**2 * inductance / 2 * capacitance
    expected = resistance / (detuning**2 + (omega * resistance * capacitance)**2)
    assert inside.half_impedance(frequency).real == pytest.approx(expected, rel=1e-9, abs=0)


def test_tank_of_the_project():
    reading = project_tank()
    assert reading.ldiff == pytest.approx(224e-12, rel=1e-9, abs=0)
    assert reading.coupling == pytest.approx(0.45, rel=1e-9, abs=0)
    # 224 pH, twice the 14 pH feed, and twice the 23.5 pH line less its mutual part
    assert reading.total_inductance == pytest.approx(224e-12 + 28e-12 + 47e-12 * 0.75, rel=1e-9, abs=0)
    assert reading.line_resistance == pytest.approx(0.0892, rel=1e-9, abs=0)
    assert reading.feed_resistance == pytest.approx(0.0457, rel=1e-9, abs=0)
    assert reading.line_capacitance == pytest.approx(15e-15, rel=1e-9, abs=0)
    # about 0.566 + 0.135 ohm a half in 287 pH at 12.06 GHz: 2 R / (w L)^2 near 3.0 mS
    assert reading.admittance(12.06e9).real == pytest.approx(2.96e-3, rel=0.02, abs=0)


def test_line_loss_scales_the_line_and_feed():
    single, double, none = project_tank(), project_tank({"line_loss": "2"}), project_tank({"line_loss": "0"})
    assert double.line_resistance == pytest.approx(2 * single.line_resistance, rel=1e-9, abs=0)
    assert double.feed_resistance == pytest.approx(2 * single.feed_resistance, rel=1e-9, abs=0)
    assert none.line_resistance == 0 and none.feed_resistance == 0
    # the conductance is nearly linear in a small series R, so the term it adds doubles
    frequency = 12.06e9
    added = single.admittance(frequency).real - none.admittance(frequency).real
    assert double.admittance(frequency).real - none.admittance(frequency).real == pytest.approx(2 * added, rel=0.02, abs=0)


def test_tank_coupling_follows_its_global_parameter():
    assert project_tank({"tank_k": "0.25"}).coupling == pytest.approx(0.25, rel=1e-9, abs=0)


@pytest.mark.parametrize("case, part, name", [
    ("inductors_no_tank_k.spice", "inductors", "tank_k"),
    ("stork_no_line_loss.spice", "stork", "line_loss"),
    ("stork_no_line_resistor.spice", "stork", "rline_p"),
    ("stork_no_feed_resistor.spice", "stork", "rfeed_n"),
    ("stork_unequal_lines.spice", "stork", "rline_n"),
])
def test_broken_tank_netlist_fails(case, part, name):
    with pytest.raises(netlist.NetlistError, match=name):
        project_tank(**{part: (CASES / case).read_text()})


def test_expressions_of_parameters():
    scope = netlist.Scope({"line_loss": "2", "twice": "{2*line_loss}"})
    assert scope.evaluate("{0.0733*line_loss}") == pytest.approx(0.1466, rel=1e-12, abs=0)
    assert scope.evaluate("{6.283185307*12.06g*224p/15/2}") == pytest.approx(0.5657883, rel=1e-6, abs=0)
    assert scope.evaluate("-(1+twice)/5") == pytest.approx(-1.0, rel=1e-12, abs=0)
    with pytest.raises(netlist.NetlistError, match="lloop"):
        scope.evaluate("{lloop*2}")
    with pytest.raises(netlist.NetlistError, match="'\\*' has no place in an expression"):
        scope.evaluate("{2**line_loss}")


def test_amplitude_window_from_tail_and_tank():
    assert oscillator.amplitude_window(3e-3, 3e-3) == [pytest.approx(2 / math.pi, rel=1e-9, abs=0),
                                                       pytest.approx(1.0, rel=1e-9, abs=0)]
    assert oscillator.amplitude_window(3.5e-3, 2.94e-3)[1] == pytest.approx(1.19, rel=1e-3, abs=0)


def test_amplitude_window_needs_a_current_and_a_loss():
    with pytest.raises(oscillator.SolveError, match="tail current"):
        oscillator.amplitude_window(0.0, 3e-3)
    with pytest.raises(oscillator.SolveError, match="conductance"):
        oscillator.amplitude_window(3e-3, -1e-3)


def widened(crossing, conductance_at_zero=-1e-3):
    # a core whose net conductance crosses zero at the given amplitude, from the window of 3 mA in 3 mS
    asked = []
    slope = -conductance_at_zero / crossing

    def measure(tag, grid):
        asked.append([list(amplitudes) for _, amplitudes in grid.values()][0])
        return {point: {"xpair": block(600e-15, conductance_at_zero, slope, amplitudes, (frequency,))}
                for point, (frequency, amplitudes) in grid.items()}

    def solve(tables):
        return oscillator.solve(lossless_tank(300e-12), list(tables.values()))

    tables = bench.bracketed(measure, solve, {("wide", 0.6): (12e9, oscillator.amplitude_window(3e-3, 3e-3))})
    return tables[("wide", 0.6)], solve, asked


def test_window_widens_down_to_a_low_amplitude():
    tables, solve, asked = widened(0.3)
    assert solve(tables).amplitude == pytest.approx(0.3, rel=1e-6, abs=0)
    low = 2 / math.pi
    assert [amplitudes[0] for amplitudes in asked] == [pytest.approx(low / bench.WIDENING**count, rel=1e-9, abs=0)
                                                       for count in range(4)]


def test_window_widens_up_to_a_high_amplitude():
    tables, solve, asked = widened(1.5)
    assert solve(tables).amplitude == pytest.approx(1.5, rel=1e-6, abs=0)
    assert asked[1:] == [[pytest.approx(bench.WIDENING, rel=1e-9, abs=0)], [pytest.approx(bench.WIDENING**2, rel=1e-9, abs=0)]]


def test_window_left_without_a_zero_names_it():
    tables, solve, asked = widened(0.1)
    assert len(asked) == 1 + bench.WIDENINGS
    low = 2 / math.pi / bench.WIDENING**bench.WIDENINGS
    with pytest.raises(oscillator.SolveError, match=f"between {low:.3g} and 1 V"):
        solve(tables)


def test_conductance_falling_with_amplitude_fails():
    with pytest.raises(oscillator.SolveError, match="falls"):
        oscillator.solve(lossless_tank(300e-12), [block(600e-15, 1e-3, -2e-3)])


def test_worst_error_in_both_orders():
    pairs = [("wide_0p20", 101.0, 100.0), ("wide_1p00", 97.0, 100.0)]
    assert oscillator.worst_error(pairs) == (pytest.approx(3.0), "wide_1p00")
    assert oscillator.worst_error(pairs[::-1]) == (pytest.approx(3.0), "wide_1p00")


def test_worst_error_needs_points():
    with pytest.raises(oscillator.SolveError, match="no points to compare"):
        oscillator.worst_error([])


def test_differential_capacitance():
    caps = [fixtures.Capacitor("TN", "TP", 10e-15), fixtures.Capacitor("TP", "VSS", 8e-15),
            fixtures.Capacitor("TN", "VSS", 8e-15)]
    assert fixtures.differential_capacitance(caps) == pytest.approx(14e-15, rel=1e-9, abs=0)


def test_caps_to_ports_join_the_parasitic_probe():
    # every block has VSS as a pin, so a cap from TP to VSS must not join the first block's probe
    design = fixtures.Design("")
    caps = [fixtures.Capacitor("TP", "VSS", 20e-15), fixtures.Capacitor("TN", "TP", 10e-15),
            fixtures.Capacitor("TP", "B2", 3e-15), fixtures.Capacitor("TN", "xwide.gn", 2e-15)]
    subckt, probes = fixtures.fixture_subckt(design, caps)
    placed = [line.split()[1:3] for line in subckt.splitlines() if line.startswith("cextracted")]
    assert placed == [["TP_PARASITIC", "VSS"], ["TN_PARASITIC", "TP_PARASITIC"], ["TP_XPAIR", "B2"], ["TN_XWIDE", "xwide.gn"]]
    assert probes == ["xpair", "xwide", "xfine", "parasitic"]


@pytest.mark.parametrize("into_p, into_n, share", [(1.0, -1.0, 1.0), (0.5, 0.0, 0.25)])
def test_admittance_of_a_known_capacitor(into_p, into_n, share):
    # 500 fF across TP and TN takes its whole current in at TP and out at TN; from TP to a quiet node
    # it sees half of vdiff and counts a quarter, as in differential_capacitance
    frequency, capacitance, amplitude = 12e9, 500e-15, 0.8
    time = np.arange(0, 4e-9, 1e-12)
    vdiff = amplitude * np.sin(2 * math.pi * frequency * time)
    current = capacitance * amplitude * 2 * math.pi * frequency * np.cos(2 * math.pi * frequency * time)
    value = describing.admittance(time, vdiff, into_p * current, into_n * current, frequency, 3e-9)
    assert describing.capacitance(value, frequency) == pytest.approx(share * capacitance, rel=1e-3, abs=0)
    assert abs(value.real) < 1e-3 * abs(value.imag)


def trapezoidal_current(charge, step):
    # the capacitor current of the trapezoidal rule at a fixed step: (i[n] + i[n-1]) / 2 = (q[n] - q[n-1]) / h,
    # started from the exact current
    current = np.empty_like(charge)
    current[0] = 0.0
    for index in range(1, len(charge)):
        current[index] = 2 * (charge[index] - charge[index - 1]) / step - current[index - 1]
    return current


@pytest.mark.parametrize("step", [1e-12, 2e-12])
def test_trapezoidal_capacitor_reads_as_at_the_reference_step(step):
    # 500 fF driven at 12 GHz through the trapezoidal rule reads tan(pi f h)/(pi f h) high; read as at
    # 1 ps it gives the 1 ps figure, whichever step it ran at
    frequency, capacitance, amplitude = 12e9, 500e-15, 0.8
    time = np.arange(0, 4e-9 + step / 2, step)
    vdiff = amplitude * np.cos(2 * math.pi * frequency * time)
    current = trapezoidal_current(capacitance * vdiff, step)
    plain = describing.admittance(time, vdiff, current, -current, frequency, 3e-9)
    assert describing.capacitance(plain, frequency) == pytest.approx(
        capacitance * describing.step_factor(frequency, step), rel=2e-5, abs=0)
    read = describing.admittance(time, vdiff, current, -current, frequency, 3e-9, step, 1e-12)
    assert describing.capacitance(read, frequency) == pytest.approx(
        capacitance * describing.step_factor(frequency, 1e-12), rel=2e-5, abs=0)


def test_step_factor_grows_with_the_square_of_the_step():
    # (pi f h)^2 / 3 above one: 0.047 % at 1 ps and four times that at 2 ps, at 12 GHz
    assert describing.step_factor(12e9, 1e-12) - 1 == pytest.approx((math.pi * 12e9 * 1e-12) ** 2 / 3, rel=1e-3, abs=0)
    assert (describing.step_factor(12e9, 2e-12) - 1) / (describing.step_factor(12e9, 1e-12) - 1) == pytest.approx(
        4, rel=2e-3, abs=0)


def test_values_with_suffixes():
    assert netlist.value("15f") == pytest.approx(15e-15, rel=1e-12, abs=0)
    assert netlist.value("224p") == pytest.approx(224e-12, rel=1e-12, abs=0)
    assert netlist.value("12.06g") == pytest.approx(12.06e9, rel=1e-12, abs=0)
    assert netlist.value("1meg") == pytest.approx(1e6, rel=1e-12, abs=0)
    assert netlist.value("3m") == pytest.approx(3e-3, rel=1e-12, abs=0)
    with pytest.raises(netlist.NetlistError, match="'1x5' is not a number"):
        netlist.value("1x5")


def test_missing_quality_factor_fails():
    with pytest.raises(netlist.NetlistError, match=r"\bq\b"):
        project_tank(inductors=(CASES / "inductors_no_q.spice").read_text())


def test_missing_feed_fails():
    with pytest.raises(netlist.NetlistError, match="lfeed_p"):
        project_tank(stork=(CASES / "stork_no_feed.spice").read_text())


def test_cut_row_fails():
    with pytest.raises(describing.MeasureError, match="drive_short_row.txt:3: 3 values for 4 columns"):
        describing.read_waves(str(CASES / "drive_short_row.txt"), min_rows=1)


def test_missing_file_fails():
    with pytest.raises(describing.MeasureError, match="no_such_drive.txt: no such file"):
        describing.read_waves(str(CASES / "no_such_drive.txt"), min_rows=1)


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit stork_core_extracted"):
        netlist.subckt((ROOT / "spice" / "stork.spice").read_text(), "stork_core_extracted")


def test_gain_of_a_straight_curve():
    points = [(0.2, 23.0), (0.3, 23.25), (0.4, 23.5)]
    assert curves.gains(points) == [pytest.approx(2500.0)] * 3


def test_gain_keeps_its_sign():
    points = [(0.2, 24.0), (0.3, 23.9), (0.4, 23.7)]
    assert curves.gains(points) == [pytest.approx(-1000.0), pytest.approx(-1500.0), pytest.approx(-2000.0)]


def test_garbled_curve_fails():
    with pytest.raises(curves.CurveError, match="curve_garbled.csv: a value is not a number"):
        curves.read_curve(CASES / "curve_garbled.csv")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="0 curves for corner tt, one needed"):
        curves.collect(tmp_path, corners=("tt",))


def test_drive_runs_balanced_over_decks():
    from model import decks
    runs = [({}, [0.6, 0.7, 0.8], [f"fine{index}"] * 3) for index in range(3)] + \
           [({}, [0.6], [f"wide{index}"]) for index in range(5)]
    groups = decks.balanced(runs, 2)
    assert sorted(tags[0] for group in groups for _, _, tags in group) == sorted(tags[0] for _, _, tags in runs)
    # 3 x 3 + 5 x 1 = 14 amplitudes, at best 7 a deck
    assert max(sum(len(amplitudes) for _, amplitudes, _ in group) for group in groups) == 7
    assert len(decks.balanced(runs[:1], 4)) == 1


def drive_deck_text(tmp_path, monkeypatch, runs, timing):
    from model import decks
    monkeypatch.setattr(fixtures, "spare_decks", lambda: 1)
    monkeypatch.setattr(fixtures, "start_ngspice", lambda deck, log: lambda: None)
    workspace = decks.Workspace.__new__(decks.Workspace)
    workspace.folder = tmp_path
    workspace._drive_runs("second", ["title", ".control"], ["xpair"], runs, timing)
    return (tmp_path / "second_0.sp").read_text().splitlines()


def test_each_amplitude_runs_from_its_own_reset(tmp_path, monkeypatch):
    from model import decks
    lines = drive_deck_text(tmp_path, monkeypatch, [({"vtune": 0.2, "frequency": 11.5e9}, [0.6, 0.7, 0.8],
                                                     ["wide_0p20_a0", "wide_0p20_a1", "wide_0p20_a2"])], decks.SETTLED)
    assert lines.count("reset") == 3
    assert not [line for line in lines if line.startswith("alter ")]
    for amplitude in (0.6, 0.7, 0.8):
        start = lines.index(f"alterparam amplitude = {amplitude:g}")
        assert lines[start - 2:start] == ["alterparam vtune = 0.2", "alterparam frequency = 1.15e+10"]
        # each transient runs from 3 ns to 4 ns
        assert lines[start + 1:start + 3] == ["reset", "tran 2e-12 4.00067e-09 3e-09 2e-12"]
    written = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert written == ["second_wide_0p20_a0.txt", "second_wide_0p20_a1.txt", "second_wide_0p20_a2.txt"]


def test_guess_pass_runs_shorter(tmp_path, monkeypatch):
    from model import decks
    lines = drive_deck_text(tmp_path, monkeypatch, [({"frequency": 12.1e9}, [0.5], ["wide_0p20_a0"])], decks.GUESS)
    assert "tran 2e-12 2.50067e-09 1.5e-09 2e-12" in lines


def test_run_without_a_tag_for_each_amplitude_fails(tmp_path, monkeypatch):
    from model import decks
    with pytest.raises(ValueError):
        drive_deck_text(tmp_path, monkeypatch, [({"frequency": 12e9}, [0.6, 0.7], ["wide_0p20_a0"])], decks.SETTLED)


def test_tap_nodes_run_by_frequency_and_amplitude(tmp_path, monkeypatch):
    from model import decks
    monkeypatch.setattr(fixtures, "spare_decks", lambda: 1)
    monkeypatch.setattr(fixtures, "start_ngspice", lambda deck, log: lambda: None)
    workspace = decks.Workspace.__new__(decks.Workspace)
    workspace.folder = tmp_path
    workspace.design = fixtures.Design("", core_text=(CASES / "core_schematic.spice").read_text())
    workspace._drive_lines = lambda *args: ["title", ".control"]
    workspace.tap_deck("tap0", [("a4_f0", {"amplitude": 0.8, "frequency": 11e9}), ("a3_f1", {"amplitude": 0.6, "frequency": 13e9}),
                                ("a3_f0", {"amplitude": 0.6, "frequency": 11e9})])
    lines = (tmp_path / "tap0_0.sp").read_text().splitlines()
    assert lines.count("reset") == 3
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["tap0_a3_f0.txt", "tap0_a4_f0.txt",
                                                                                "tap0_a3_f1.txt"]
    start = lines.index("alterparam amplitude = 0.8")
    assert lines[start - 1] == "alterparam frequency = 1.1e+10"
    assert lines.count("tran 2e-12 1.50067e-09 5e-10 2e-12") == 3


def write_drive_wave(path, frequency, before, after, switch, start=3e-9, stop=4e-9):
    # vdiff is a sine of 0.7 V; the probe carries one admittance before switch and another after it
    from model import decks
    time = np.arange(round(start / decks.DRIVE_STEP), round(stop / decks.DRIVE_STEP) + 1) * decks.DRIVE_STEP
    phasor = 0.7 * np.exp(2j * math.pi * frequency * time)
    admittance = np.where(time < switch, before, after)
    pin = (admittance * phasor / 1j).real
    with open(path, "w") as handle:
        handle.write("time vdiff xpair_p xpair_n\n")
        for moment, voltage, value in zip(time, (phasor / 1j).real, pin):
            handle.write(f"{moment:.12e} {voltage:.12e} {value:.12e} {-value:.12e}\n")


def test_drive_is_read_from_its_window_on(tmp_path):
    from model import decks
    frequency = 12.2e9
    # 380 fF with -3 mS from the window on, 420 fF with -1 mS before it
    after = complex(-3e-3, 2 * math.pi * frequency * 380e-15)
    write_drive_wave(tmp_path / "second_wide_0p20_a0.txt", frequency, complex(-1e-3, 2 * math.pi * frequency * 420e-15),
                     after, decks.SETTLED.window)
    workspace = decks.Workspace.__new__(decks.Workspace)
    workspace.folder = tmp_path
    workspace.drive_probes = ["xpair"]
    value = workspace.read_drive("second", "wide_0p20_a0", frequency, decks.SETTLED)["xpair"]
    assert value.real == pytest.approx(after.real, rel=1e-3)
    # the drive step's factor takes 2 ps to 1 ps, 0.14 % at 12.2 GHz
    assert value.imag == pytest.approx(after.imag * describing.step_factor(frequency, 1e-12)
                                       / describing.step_factor(frequency, 2e-12), rel=1e-4)


def test_every_deck_is_waited_for_before_a_failure():
    from model import decks, fixtures
    waited = []

    def failing():
        waited.append("failing")
        raise fixtures.FixtureError("ngspice failed on first.sp")

    with pytest.raises(fixtures.FixtureError, match="first.sp"):
        decks.wait_all([failing, lambda: waited.append("second")])
    assert waited == ["failing", "second"]


class TapDecks:
    """Stands in for the tap's decks: an admittance known in closed form at every node it is asked for."""

    def __init__(self, capacitance, conductance):
        self.capacitance, self.conductance = capacitance, conductance
        self.runs = []

    def tap_deck(self, name, runs):
        self.runs += [(name, tag, values) for tag, values in runs]

    def read_tap(self, name, tag, frequency):
        values = next(values for deck, label, values in self.runs if (deck, label) == (name, tag))
        assert values["frequency"] == frequency
        amplitude = values["amplitude"]
        return {"tap": complex(self.conductance(amplitude, frequency),
                               2 * math.pi * frequency * self.capacitance(amplitude, frequency))}


def plane_tap():
    # 2.2 fF falling by 0.1 fF a volt and 0.01 fF a gigahertz; 14 uS falling by 2 uS a volt
    return TapDecks(lambda amplitude, frequency: 2.2e-15 - 0.1e-15 * amplitude - 0.01e-15 * (frequency - 12e9) / 1e9,
                    lambda amplitude, frequency: 14e-6 - 2e-6 * amplitude + 0.5e-6 * (frequency - 12e9) / 1e9)


def test_tap_grid_reads_a_plane_between_its_nodes():
    from model import decks
    tap = plane_tap()
    grid = decks.TapGrid(tap)
    grid.measure([([0.55, 0.93], 11.6e9)])
    value = grid.admittances(0.71, 11.6e9)["tap"]
    assert value.imag / (2 * math.pi * 11.6e9) == pytest.approx(2.2e-15 - 0.071e-15 + 0.004e-15, rel=1e-9, abs=0)
    assert value.real == pytest.approx(14e-6 - 1.42e-6 - 0.2e-6, rel=1e-9, abs=0)


def test_tap_grid_runs_each_node_once():
    from model import decks
    tap = plane_tap()
    grid = decks.TapGrid(tap)
    grid.measure([([0.55, 0.93], 11.6e9), ([0.57], 12.4e9)])
    # 0.4 to 1.0 V in 0.2 V steps at 11 and 13 GHz
    assert sorted(tag for _, tag, _ in tap.runs) == sorted(f"a{row}_f{column}" for row in (2, 3, 4, 5)
                                                           for column in (0, 1))
    grid.measure([([0.61, 0.99], 12.9e9)])
    assert len(tap.runs) == 8
    grid.measure([([0.61], 10.2e9)])
    # 10.2 GHz lies below the first frequency node, so the grid gains one at 9 GHz
    assert sorted(tag for name, tag, _ in tap.runs if name == "tap1") == ["a3_fm1", "a4_fm1"]


def test_tap_grid_outside_its_nodes_fails():
    from model import decks, fixtures
    grid = decks.TapGrid(plane_tap())
    grid.measure([([0.55], 11.6e9)])
    with pytest.raises(fixtures.FixtureError, match="no nodes around 0.85 V"):
        grid.admittances(0.85, 11.6e9)
    with pytest.raises(fixtures.FixtureError, match="below the tap grid's first amplitude"):
        grid.measure([([0.15], 11.6e9)])


def test_tap_grid_missing_output_fails(tmp_path):
    from model import decks
    workspace = decks.Workspace.__new__(decks.Workspace)
    workspace.folder = tmp_path
    with pytest.raises(describing.MeasureError, match="no such file"):
        workspace.read_tap("tap0", "a3_f0", 11e9)


def write_core_wave(path, core_hz, step, start=6e-9, span=1e-9):
    time = start + step * np.arange(round(span / step) + 1)
    with open(path, "w") as handle:
        handle.write("time vdiff\n")
        for moment in time:
            handle.write(f"{moment:.10e} {0.7 * math.sin(2 * math.pi * core_hz * moment):.10e}\n")


def trapezoidal(core_hz, step):
    return math.atan(math.pi * core_hz * step) / (math.pi * step)


@pytest.mark.parametrize("step", [1e-12, 1.5e-12, 2e-12])
def test_transistor_carriers_read_as_at_one_picosecond(tmp_path, step):
    # a tank at 12 GHz run at a fixed step rings at the trapezoidal rule's frequency for that step
    from model import decks
    points = [("wide", 0.2), ("fine", 1.0)]
    cores = {("wide", 0.2): 11.6e9, ("fine", 1.0): 12.1e9}
    for (range_name, vtune), core in cores.items():
        write_core_wave(tmp_path / f"oscillator_{range_name}_{decks.label(vtune)}.txt", trapezoidal(core, step), step)
    workspace = type("Folder", (), {"folder": tmp_path})()
    carriers = decks.Workspace._carriers(workspace, lambda: None, points)
    for point, core in cores.items():
        assert carriers[point] == pytest.approx(2 * trapezoidal(core, decks.REFERENCE_STEP), rel=2e-6)
    # at 1.5 ps the uncorrected carrier would read about 14 MHz low
    assert trapezoidal(12.1e9, 1.5e-12) * 2 < 2 * trapezoidal(12.1e9, 1e-12) - 10e6


def test_transistor_wave_with_an_uneven_step_fails(tmp_path):
    from model import decks
    path = tmp_path / "oscillator_wide_0p20.txt"
    write_core_wave(path, 11.6e9, 1.5e-12)
    lines = path.read_text().splitlines()
    moment, value = lines[400].split()
    lines[400] = f"{float(moment) + 0.4e-12:.10e} {value}"
    path.write_text("\n".join(lines) + "\n")
    workspace = type("Folder", (), {"folder": tmp_path})()
    with pytest.raises(describing.MeasureError):
        decks.Workspace._carriers(workspace, lambda: None, [("wide", 0.2)])


def sloped_block(capacitance, slope, conductance_at_zero, amplitude_slope, frequency):
    # a block whose capacitance falls with frequency, read at one frequency
    amplitudes = (0.4, 0.6, 0.8, 1.0)
    values = [[conductance_at_zero + amplitude_slope * amplitude
               + 2j * math.pi * frequency * (capacitance + slope * (frequency - 12e9))] for amplitude in amplitudes]
    return oscillator.Table(amplitudes, (frequency,), values)


def test_frequency_slope_of_a_block():
    first = {"xpair": sloped_block(600e-15, -5e-15 / 1e9, -2e-3, 3e-3, 12.1e9)}
    other = {"xpair": sloped_block(600e-15, -5e-15 / 1e9, -2e-3, 3e-3, 11.5e9)}
    amplitudes, changes = bench.frequency_slopes(first, other)["xpair"]
    assert list(amplitudes) == [0.4, 0.6, 0.8, 1.0]
    assert changes[:, 0] == pytest.approx([-5e-24] * 4, rel=1e-9)
    assert changes[:, 1] == pytest.approx([0.0] * 4, abs=1e-18)


def test_sloped_first_pass_lands_on_the_solution():
    # a core of 600 fF falling by 5 fF a gigahertz, on 300 pH: the first pass at 12.1 GHz alone misses
    # the resonance, and the slope taken at another point brings it back
    inductance = 300e-12
    blocks = lambda frequency: {"xpair": sloped_block(600e-15, -5e-15 / 1e9, -2e-3, 3e-3, frequency)}
    slopes = bench.frequency_slopes(blocks(12.1e9), blocks(11.5e9))
    tank_model = lossless_tank(inductance)
    exact = oscillator.solve(tank_model, [oscillator.Table((0.4, 0.6, 0.8, 1.0), (10e9, 14e9), [
        [-2e-3 + 3e-3 * amplitude + 2j * math.pi * frequency * (600e-15 - 5e-15 * (frequency - 12e9) / 1e9)
         for frequency in (10e9, 14e9)] for amplitude in (0.4, 0.6, 0.8, 1.0)])])
    plain = oscillator.solve(tank_model, list(blocks(12.1e9).values()))
    sloped = oscillator.solve(tank_model, list(bench.with_slopes(blocks(12.1e9), slopes).values()))
    assert abs(plain.frequency - exact.frequency) > 1e-3 * exact.frequency
    assert sloped.frequency == pytest.approx(exact.frequency, rel=1e-6)


def test_slope_for_a_missing_term_fails():
    first = {"xpair": sloped_block(600e-15, 0.0, -2e-3, 3e-3, 12.1e9)}
    slopes = bench.frequency_slopes(first, {"xpair": sloped_block(600e-15, 0.0, -2e-3, 3e-3, 11.5e9)})
    with pytest.raises(oscillator.SolveError, match="no frequency slope for the tap term"):
        bench.with_slopes({**first, "tap": first["xpair"]}, slopes)
    with pytest.raises(oscillator.SolveError, match="two frequencies"):
        bench.frequency_slopes(first, first)
