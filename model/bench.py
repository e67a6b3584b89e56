import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from . import decks, fixtures, netlist, oscillator, tank

FIRST_FREQUENCY = 12.1e9
# the first pass drives its first point at a second frequency too, and takes every point's blocks to
# follow the frequency as that point's do, so that the second pass lands near its solution
SLOPE_FREQUENCY = 11.5e9
SLOPE_REACH = 2e9
# a point whose conductance has no zero among its amplitudes gains one further out, this many times
WIDENINGS = 3
WIDENING = 1.4
# second pass: the first answer and an amplitude either side, at its frequency
SECOND_SPAN = 0.1
FOLLOW_SPAN = 0.06
# a pass of the curve looks at most this far ahead of its last two answers
FOLLOW_REACH = 0.1
# the last tables of a point are taken at the frequency of the pass before; a solution further than
# this share from its tables' frequency takes them again there, at most RETAKES times
TABLE_SHIFT = 1e-3
RETAKES = 2
VTUNE_POINTS = [0.2, 0.4, 0.6, 0.8, 1.0]
RANGES = ("wide", "fine")
REFERENCE = ("wide", 0.6)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fixtures.FixtureError(f"${name} is not set: run the model bench through signoff")
    return value


class Model:
    def __init__(self, workspace):
        self.workspace = workspace
        root = fixtures.ROOT
        self.tank = tank.read((root / "spice" / "inductors.spice").read_text(), (root / "spice" / "stork.spice").read_text(),
                              workspace.given)
        _, body = netlist.subckt(workspace.configured, "stork_core")
        self.parasitics = fixtures.sort_parasitics(workspace.design, netlist.capacitors(body))
        self.placed = self.parasitics.fixture + self.parasitics.ports
        self.tables, self.solutions, self.shifts = {}, {}, {}
        self.tap = decks.TapGrid(workspace)
        self.tail = workspace.tail_current(settings(*REFERENCE))
        self.window = oscillator.amplitude_window(self.tail, self.tank.admittance(FIRST_FREQUENCY).real)

    def predict(self, points, prefix=""):
        # a coarse pass at one frequency, then one at the frequency and amplitude it gave
        first = self._bracketed(f"{prefix}first", {point: (FIRST_FREQUENCY, self.window) for point in points}, decks.GUESS)
        slope = frequency_slopes(first[points[0]], self._pass(f"{prefix}first_slope", {points[0]: (SLOPE_FREQUENCY, self.window)},
                                                             decks.GUESS)[points[0]])
        guesses = {point: self._guess(point, tables, slope) for point, tables in first.items()}
        second = {point: (solution.frequency, around(solution.amplitude, SECOND_SPAN)) for point, solution in guesses.items()}
        self._keep(f"{prefix}second", self._bracketed(f"{prefix}second", second, decks.SETTLED))

    def follow(self, range_name, vtunes, batch):
        # each pass drives the next points where the last two answers point
        self.predict([(range_name, vtune) for vtune in vtunes[:2]], f"{range_name}_")
        for start in range(2, len(vtunes), batch):
            known = [self.solutions[(range_name, vtune)] for vtune in vtunes[start - 2:start]]
            step = vtunes[start - 1] - vtunes[start - 2]
            grid = {}
            for vtune in vtunes[start:start + batch]:
                ahead = (vtune - vtunes[start - 1]) / step
                frequency = known[1].frequency + ahead * (known[1].frequency - known[0].frequency)
                amplitude = known[1].amplitude + ahead * (known[1].amplitude - known[0].amplitude)
                grid[(range_name, vtune)] = (frequency, around(amplitude, FOLLOW_SPAN, 2))
            self._keep(f"{range_name}_{start:03d}", self._bracketed(f"{range_name}_{start:03d}", grid, decks.SETTLED))

    def _keep(self, name, tables):
        for count in range(RETAKES + 1):
            solutions = {point: self._solved(point, values) for point, values in tables.items()}
            shifts = {point: table_shift(solutions[point], values) for point, values in tables.items()}
            self.tables.update(tables)
            self.solutions.update(solutions)
            self.shifts.update(shifts)
            moved = [point for point, shift in shifts.items() if shift > TABLE_SHIFT]
            if not moved:
                return
            if count == RETAKES:
                point = max(moved, key=shifts.get)
                raise oscillator.SolveError(f"{point[0]} range, VTUNE {point[1]:g} V: the solution lies "
                                            f"{100 * shifts[point]:.3g} % from its tables' frequency after "
                                            f"{RETAKES} retakes, more than {100 * TABLE_SHIFT:g} %")
            grid = {point: (solutions[point].frequency, around(solutions[point].amplitude, SECOND_SPAN)) for point in moved}
            tables = self._bracketed(f"{name}_retake{count + 1}", grid)

    def small_signal(self, point):
        values = self.workspace.small_signal_deck("fixture", self.placed, self.solutions[point].frequency,
                                                  settings(*point))
        return values["xpair"]

    def _pass(self, name, grid, timing):
        runs = []
        for point, (frequency, amplitudes) in grid.items():
            tags = [f"{point[0]}_{decks.label(point[1])}_a{index}" for index in range(len(amplitudes))]
            runs.append(({**settings(*point), "frequency": frequency}, amplitudes, tags))
        probes = self.workspace.drive_deck(name, self.placed, runs, timing)
        self.tap.measure([(amplitudes, frequency) for frequency, amplitudes in grid.values()])
        tables = {}
        for point, (frequency, amplitudes) in grid.items():
            rows = {probe: [] for probe in probes}
            for index in range(len(amplitudes)):
                tag = f"{point[0]}_{decks.label(point[1])}_a{index}"
                for probe, value in self.workspace.read_drive(name, tag, frequency, timing).items():
                    rows[probe].append(value)
            taps = [self.tap.admittances(amplitude, frequency) for amplitude in amplitudes]
            for probe in taps[0]:
                rows[probe] = [tap[probe] for tap in taps]
            tables[point] = {probe: oscillator.Table(amplitudes, [frequency], values) for probe, values in rows.items()}
        return tables

    def _guess(self, point, tables, slope):
        # where the slope moves the zero of the conductance out of the point's amplitudes, the guess
        # is taken at the first pass's own frequency, and the second pass's retakes place it
        try:
            return self._solve(with_slopes(tables, slope))
        except oscillator.AmplitudeOutside:
            return self._solved(point, tables)

    def _bracketed(self, name, grid, timing=decks.SETTLED):
        return bracketed(lambda tag, wider: self._pass(f"{name}{tag}", wider, timing), self._solve, grid)

    def _solve(self, tables):
        return oscillator.solve(self.tank, list(tables.values()))

    def _solved(self, point, tables):
        try:
            return self._solve(tables)
        except oscillator.SolveError as error:
            raise oscillator.SolveError(f"{point[0]} range, VTUNE {point[1]:g} V: {error}") from None

    def terms(self, point):
        solution = self.solutions[point]
        return {probe: table.capacitance_conductance(solution.amplitude, solution.frequency)
                for probe, table in self.tables[point].items()}


def bracketed(measure, solve, grid, widenings=WIDENINGS):
    tables = measure("", grid)
    for count in range(1, widenings + 1):
        wider = {}
        for point, values in tables.items():
            try:
                solve(values)
            except oscillator.AmplitudeOutside as outside:
                amplitudes = next(iter(values.values())).amplitudes
                wider[point] = (grid[point][0], [amplitudes[0] / WIDENING if outside.below else amplitudes[-1] * WIDENING])
        if not wider:
            break
        for point, values in measure(f"_wider{count}", wider).items():
            tables[point] = {probe: oscillator.joined(tables[point][probe], table) for probe, table in values.items()}
    return tables


def frequency_slopes(tables, other):
    # each probe's change of capacitance and conductance a hertz, at the amplitudes of other
    slopes = {}
    for probe, table in other.items():
        low, high = float(tables[probe].frequencies[0]), float(table.frequencies[0])
        if len(tables[probe].frequencies) != 1 or len(table.frequencies) != 1 or low == high:
            raise oscillator.SolveError("a frequency slope needs one table at each of two frequencies")
        changes = [np.subtract(table.capacitance_conductance(amplitude, high),
                               tables[probe].capacitance_conductance(amplitude, low)) / (high - low)
                   for amplitude in table.amplitudes]
        slopes[probe] = (table.amplitudes, np.array(changes))
    return slopes


def with_slopes(tables, slopes):
    # tables of one frequency spread over SLOPE_REACH either side, along the slopes
    spread = {}
    for probe, table in tables.items():
        if probe not in slopes or len(table.frequencies) != 1:
            raise oscillator.SolveError(f"no frequency slope for the {probe} term")
        amplitudes, changes = slopes[probe]
        centre = float(table.frequencies[0])
        frequencies = [centre - SLOPE_REACH, centre + SLOPE_REACH]
        values = []
        for amplitude in table.amplitudes:
            capacitance, conductance = table.capacitance_conductance(amplitude, centre)
            slope_c, slope_g = (np.interp(amplitude, amplitudes, changes[:, index]) for index in range(2))
            values.append([conductance + slope_g * (frequency - centre)
                           + 2j * math.pi * frequency * (capacitance + slope_c * (frequency - centre))
                           for frequency in frequencies])
        spread[probe] = oscillator.Table(table.amplitudes, frequencies, values)
    return spread


def table_shift(solution, tables):
    frequencies = {float(table.frequencies[0]) for table in tables.values() if len(table.frequencies) == 1}
    if len(frequencies) != 1 or any(len(table.frequencies) != 1 for table in tables.values()):
        raise oscillator.SolveError("the tables of a point are not taken at one frequency")
    frequency = frequencies.pop()
    return abs(solution.frequency - frequency) / frequency


def around(amplitude, span, count=3):
    return [amplitude - span, amplitude, amplitude + span] if count == 3 else [amplitude - span, amplitude + span]


def settings(range_name, vtune):
    return {"range_high": int(range_name == "fine"), "vtune": vtune}


TERM_NAMES = {"xpair": "core", "xwide": "wide", "xfine": "fine", "parasitic": "parasitic", "tap": "tap"}


def figure(name, value, digits=6):
    return f"{name} = {value:.{digits}g}"


def curves(model, folder, step):
    count = round((VTUNE_POINTS[-1] - VTUNE_POINTS[0]) / step)
    if count < 2 or count > 1000:
        raise fixtures.FixtureError(f"a curve step of {step} V gives {count} points")
    vtunes = [round(VTUNE_POINTS[0] + index * step, 4) for index in range(count + 1)]
    errors = []

    def run(range_name):
        try:
            model.follow(range_name, vtunes, max(1, round(FOLLOW_REACH / step)))
        except Exception as error:  # noqa: BLE001 - reported and raised below, once both threads are done
            errors.append(error)

    threads = [threading.Thread(target=run, args=(range_name,)) for range_name in RANGES]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    with open(folder / "curve.csv", "w") as handle:
        handle.write("range,vtune_v,carrier_ghz,amplitude_v\n")
        for range_name in RANGES:
            for vtune in vtunes:
                solution = model.solutions[(range_name, vtune)]
                handle.write(f"{range_name},{vtune:.4f},{solution.carrier / 1e9:.6f},{solution.amplitude:.5f}\n")
    print(figure("curve_points", len(vtunes) * len(RANGES)))


def paired(points, solutions, transistors):
    # each point's tag with its model and transistor carriers, in the order of points
    pairs = []
    for point in points:
        range_name, vtune = point
        if point not in solutions:
            raise oscillator.SolveError(f"{range_name} range, VTUNE {vtune:g} V has no model solution")
        if point not in transistors:
            raise fixtures.FixtureError(f"{range_name} range, VTUNE {vtune:g} V has no transistor carrier")
        pairs.append((f"{range_name}_{decks.label(vtune)}", solutions[point].carrier, transistors[point]))
    return pairs


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    workspace = decks.Workspace(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    if os.environ.get("SIGNOFF_CURVE_STEP"):
        curves(Model(workspace), folder, float(os.environ["SIGNOFF_CURVE_STEP"]))
        return
    points = [(range_name, vtune) for range_name in RANGES for vtune in VTUNE_POINTS]
    model = Model(workspace)
    transistors_done = workspace.oscillator_deck(points)
    model.predict(points)
    core_ac = model.small_signal(REFERENCE)
    transistors = transistors_done()

    lines = [figure("tank_ldiff_ph", model.tank.ldiff * 1e12),
             figure("tank_inductance_ph", model.tank.total_inductance * 1e12),
             figure("tank_q", model.tank.q), figure("tank_line_ff", model.tank.line_capacitance * 1e15),
             figure("tank_line_mohm", model.tank.line_resistance * 1e3),
             figure("tank_feed_mohm", model.tank.feed_resistance * 1e3),
             figure("tail_ma", model.tail * 1e3, 5),
             figure("window_low_v", model.window[0], 4), figure("window_high_v", model.window[1], 4),
             figure("table_shift_pct", 100 * max(model.shifts.values()), 3),
             figure("parasitic_ports_ff", fixtures.differential_capacitance(model.parasitics.ports) * 1e15),
             figure("parasitic_fixture_ff", model.parasitics.total(model.parasitics.fixture) * 1e15),
             figure("parasitic_left_out_ff", model.parasitics.total(model.parasitics.left_out) * 1e15)]
    omega = 2 * math.pi * model.solutions[REFERENCE].frequency
    lines.append(figure("core_ac_ff", core_ac.imag / omega * 1e15, 5))
    lines.append(figure("core_df_ff", model.terms(REFERENCE)["xpair"][0] * 1e15, 5))

    pairs = paired(points, model.solutions, transistors)
    for point, (tag, carrier, measured) in zip(points, pairs):
        range_name, vtune = point
        solution = model.solutions[point]
        lines.append(figure(f"{range_name}_model_ghz_{decks.label(vtune)}", carrier / 1e9))
        lines.append(figure(f"{range_name}_transistor_ghz_{decks.label(vtune)}", measured / 1e9))
        lines.append(figure(f"{tag}_error_pct", oscillator.error_pct(carrier, measured), 4))
        lines.append(figure(f"{tag}_amplitude_v", solution.amplitude, 4))
        for probe, (capacitance, conductance) in model.terms(point).items():
            lines.append(figure(f"{tag}_{TERM_NAMES.get(probe, probe)}_ff", capacitance * 1e15, 5))
            lines.append(figure(f"{tag}_{TERM_NAMES.get(probe, probe)}_g_ms", conductance * 1e3, 4))
        lines.append(figure(f"{tag}_tank_g_ms", model.tank.admittance(solution.frequency).real * 1e3, 4))

    for range_name in RANGES:
        error, _ = oscillator.worst_error([pair for point, pair in zip(points, pairs) if point[0] == range_name])
        lines.append(figure(f"{range_name}_error_pct", error, 4))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (fixtures.FixtureError, netlist.NetlistError, oscillator.SolveError, decks.describing.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
