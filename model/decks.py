import math
from dataclasses import dataclass
from pathlib import Path

from . import describing, fixtures

# both sides are read as at a fixed 1 ps step, since a fixed trapezoidal step scales a line's d/dt by
# tan(pi f h) / (pi f h): the driven decks' susceptance and the transistors' carrier alike
REFERENCE_STEP = 1e-12
TRANSISTOR_STEP = 1.5e-12
DRIVE_STEP = 2e-12
# the transistors' window in each range, opened once the amplitude and the varactor biases have settled
WINDOWS = {"wide": 6e-9, "fine": 6e-9}
TRANSISTOR_SPAN = 1e-9
# the driven fixture holds its varactor nodes at their mean until the release, so its window waits
# only for the core pair's base bias
RELEASE = 1e-9
# the drive saves a little before its window, so that the window's first edge is interpolated
LEAD = 0.5e-9

label = describing.point_label


@dataclass(frozen=True)
class Timing:
    window: float
    span: float


# the passes whose answers only place the next pass read early, with the base bias still settling
GUESS = Timing(window=2e-9, span=0.5e-9)
SETTLED = Timing(window=3.5e-9, span=0.5e-9)
# the divider tap is driven in decks of its own, without the core's blocks, and settles within 1 ns
TAP = Timing(window=1e-9, span=0.5e-9)


def balanced(runs, count):
    # longest first onto the lightest deck; a run's cost follows its count of amplitudes
    groups = [[] for _ in range(min(count, len(runs)))]
    loads = [0] * len(groups)
    for run in sorted(runs, key=lambda run: -len(run[1])):
        index = loads.index(min(loads))
        groups[index].append(run)
        loads[index] += len(run[1])
    return groups


def wait_all(finishes):
    # every process is waited for before the first failure is raised
    errors = []
    for finish in finishes:
        try:
            finish()
        except fixtures.FixtureError as error:
            errors.append(error)
    if errors:
        raise errors[0]


class Workspace:
    def __init__(self, folder, header_path, netlist_path):
        self.folder = Path(folder)
        self.header_path = Path(header_path)
        self.netlist_path = Path(netlist_path)
        self.header = self.header_path.read_text()
        self.configured = self.netlist_path.read_text()
        self.design = fixtures.Design(self.header)
        self.given = fixtures.netlist.top_params(self.header)
        (self.folder / "blocks.spice").write_text(fixtures.netlist.without_subckt(self.configured, "stork_core"))
        (self.folder / "stork_level.spice").write_text(fixtures.stork_level())
        (self.folder / "ports.spice").write_text(fixtures.ports_fixture(self.folder / "stork_level.spice"))
        (self.folder / "stork_blocks.spice").write_text(fixtures.stork_level(probed=False))
        (self.folder / "ports_blocks.spice").write_text(fixtures.ports_fixture(self.folder / "stork_blocks.spice"))

    def _preamble(self, title, with_drawn_core, ports="ports.spice"):
        lines = [title, f".include {self.header_path}"]
        lines.append(f".include {self.netlist_path}" if with_drawn_core else ".include blocks.spice")
        lines.append(".param vtune=0.6 range_high=0 amplitude=0 frequency=12g ac_drive=0")
        lines.append(f".include {ports}")
        # the header's parameters once more, since the last definition wins over the defaults in stork.spice
        lines += [f".param {name}={value}" for name, value in self.given.items()]
        return lines

    def _drive_lines(self, title, ports, subckt, probes):
        lines = self._preamble(title, False, ports)
        lines += [f".include {path}" for path in self.design.core_includes]
        lines += [subckt, ".options klu"]
        currents = [fixtures.probe_current(probe, side) for probe in probes for side in "pn"]
        return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                        "save v(xdut.tp) v(xdut.tn) " + " ".join(currents)]

    def _drive_runs(self, name, lines, probes, runs, timing):
        # a run is one point at one frequency, with its amplitudes and the tag of each one's wave file;
        # the runs of a pass are independent, so they are split over as many decks as run at once.
        # Each amplitude takes a reset of its own: a transient after the sine was changed in place
        # starts its operating point from the last time point, which failed to converge at slow_hot.
        finishes = []
        # the run goes a third of a step past its window: a last step of a few attoseconds onto the end
        # failed as too small at fast_cold, with the end on the step and half a step past it
        stop = timing.window + timing.span + DRIVE_STEP / 3
        tran = f"tran {DRIVE_STEP:.4g} {stop:.6g} {timing.window - LEAD:.4g} {DRIVE_STEP:.4g}"
        for index, group in enumerate(balanced(runs, fixtures.spare_decks())):
            body = []
            for values, amplitudes, tags in group:
                for amplitude, tag in zip(amplitudes, tags, strict=True):
                    body += [f"alterparam {key} = {value:.6g}" for key, value in values.items()]
                    body += [f"alterparam amplitude = {amplitude:.6g}", "reset", tran, "linearize",
                             "let vdiff = v(xdut.tp) - v(xdut.tn)"]
                    columns = ["vdiff"]
                    for probe in probes:
                        for side in "pn":
                            body.append(f"let {probe}_{side} = {fixtures.probe_current(probe, side)}")
                            columns.append(f"{probe}_{side}")
                    body.append(f"wrdata {name}_{tag}.txt {' '.join(columns)}")
            deck = self.folder / f"{name}_{index}.sp"
            deck.write_text("\n".join(lines + body + [".endc", ".end"]) + "\n")
            finishes.append(fixtures.start_ngspice(deck, self.folder / f"{name}_{index}.log"))
        wait_all(finishes)

    def _read_runs(self, name, tag, frequency, probes, timing):
        path = self.folder / f"{name}_{tag}.txt"
        waves = describing.read_waves(str(path), min_rows=100)
        for column in ["vdiff", *[f"{probe}_{side}" for probe in probes for side in "pn"]]:
            describing.column(waves, column, str(path))
        return {probe: describing.admittance(waves["time"], waves["vdiff"], waves[f"{probe}_p"], waves[f"{probe}_n"],
                                             frequency, timing.window, DRIVE_STEP, REFERENCE_STEP) for probe in probes}

    def drive_deck(self, name, caps, runs, timing):
        # the core's blocks on the stork level without the tap, the tap's own decks apart
        subckt, probes = fixtures.fixture_subckt(self.design, caps, RELEASE)
        self.drive_probes = probes
        lines = self._drive_lines("STORK model: the core's blocks driven across TP and TN", "ports_blocks.spice",
                                  subckt, probes)
        self._drive_runs(name, lines, probes, runs, timing)
        return probes

    def read_drive(self, name, tag, frequency, timing):
        return self._read_runs(name, tag, frequency, self.drive_probes, timing)

    def tap_deck(self, name, runs):
        # the stork level's probed blocks behind the drive alone
        probes = list(fixtures.STORK_PROBES)
        lines = self._drive_lines("STORK model: the divider tap driven across TP and TN", "ports.spice",
                                  fixtures.drive_only_subckt(self.design), probes)
        columns = {}
        for tag, values in runs:
            columns.setdefault(values["frequency"], []).append((values["amplitude"], tag))
        grouped = []
        for frequency, nodes in columns.items():
            nodes.sort()
            grouped.append(({"frequency": frequency}, [amplitude for amplitude, _ in nodes], [tag for _, tag in nodes]))
        self._drive_runs(name, lines, probes, grouped, TAP)
        return probes

    def read_tap(self, name, tag, frequency):
        return self._read_runs(name, tag, frequency, list(fixtures.STORK_PROBES), TAP)

    def small_signal_deck(self, name, caps, frequency, values):
        subckt, probes = fixtures.fixture_subckt(self.design, caps)
        lines = self._preamble("STORK model: the core's blocks at their operating point", False, "ports_blocks.spice")
        lines += [f".include {path}" for path in self.design.core_includes]
        lines.append(subckt)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  *[f"alterparam {key} = {value:.6g}" for key, value in values.items()],
                  "alterparam ac_drive = 1", "reset", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  "let vdiff = v(xdut.tp) - v(xdut.tn)"]
        columns = []
        for probe in probes:
            lines.append(f"let {probe} = ({fixtures.probe_current(probe, 'p')} - {fixtures.probe_current(probe, 'n')})"
                         " / 2 / vdiff")
            lines += [f"let {probe}_re = real({probe})", f"let {probe}_im = imag({probe})"]
            columns += [f"{probe}_re", f"{probe}_im"]
        lines += [f"wrdata {name}_ac.txt {' '.join(columns)}", ".endc", ".end"]
        deck = self.folder / f"{name}_ac.sp"
        deck.write_text("\n".join(lines) + "\n")
        fixtures.run_ngspice(deck, self.folder / f"{name}_ac.log")
        waves = describing.read_waves(str(self.folder / f"{name}_ac.txt"), min_rows=1, scale="frequency")
        return {probe: complex(waves[f"{probe}_re"][0], waves[f"{probe}_im"][0]) for probe in probes}

    def tail_current(self, values):
        # the loop from EN to VSS carries the reference current of the mirror beside the tail
        subckt, _ = fixtures.fixture_subckt(self.design, [])
        lines = self._preamble("STORK model: the tail current at the operating point", False, "ports_blocks.spice")
        lines += [f".include {path}" for path in self.design.core_includes]
        lines += [subckt, ".control", "set num_threads=1", "set wr_vecnames",
                  *[f"alterparam {key} = {value:.6g}" for key, value in values.items()],
                  "reset", "op", "let tail = l.xdut.lloop#branch", "wrdata tail.txt tail", ".endc", ".end"]
        deck = self.folder / "tail.sp"
        deck.write_text("\n".join(lines) + "\n")
        fixtures.run_ngspice(deck, self.folder / "tail.log")
        waves = describing.read_waves(str(self.folder / "tail.txt"), min_rows=1, scale=None)
        return float(describing.column(waves, "tail", str(self.folder / "tail.txt"))[0])

    def oscillator_deck(self, points):
        # runs beside the fixture decks, one deck a range; the function it returns waits for them
        finishes = []
        for range_name in sorted({range_name for range_name, _ in points}):
            lines = self._preamble("STORK model: the transistors at the model's points", True)
            lines += [".options klu", ".ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}", ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(xdut.tp) v(xdut.tn)"]
            start = WINDOWS[range_name]
            for vtune in [vtune for name, vtune in points if name == range_name]:
                lines += [f"alterparam range_high = {int(range_name == 'fine')}", f"alterparam vtune = {vtune:.6g}",
                          "reset", f"tran {TRANSISTOR_STEP:.4g} {start + TRANSISTOR_SPAN:.4g} {start:.4g} {TRANSISTOR_STEP:.4g}",
                          "linearize",
                          "let vdiff = v(xdut.tp) - v(xdut.tn)",
                          f"wrdata oscillator_{range_name}_{label(vtune)}.txt vdiff"]
            lines += [".endc", ".end"]
            deck = self.folder / f"oscillator_{range_name}.sp"
            deck.write_text("\n".join(lines) + "\n")
            finishes.append(fixtures.start_ngspice(deck, self.folder / f"oscillator_{range_name}.log"))
        return lambda: self._carriers(lambda: wait_all(finishes), points)

    def _carriers(self, finish, points):
        finish()
        carriers = {}
        for range_name, vtune in points:
            path = str(self.folder / f"oscillator_{range_name}_{label(vtune)}.txt")
            waves = describing.read_waves(path)
            core, _ = describing.core_frequency(waves["time"], describing.column(waves, "vdiff", path))
            step = describing.uniform_step(waves, path)
            carriers[(range_name, vtune)] = 2 * describing.frequency_at_step(core, step, REFERENCE_STEP)
        return carriers


# the tap sees the drive alone, whatever VTUNE and RANGE are, so its admittance is taken once a corner
# on a grid of drive amplitudes and frequencies and interpolated to each point; within the band it is
# nearly linear in both, and a 0.2 V and 2 GHz grid reads its capacitance within about 0.002 fF
TAP_AMPLITUDE_STEP = 0.2
# frequency nodes at 11 and 13 GHz take in the whole band of every corner
TAP_FREQUENCY_STEP = 2e9
TAP_FREQUENCY_ORIGIN = 11e9


def amplitude_span(amplitude):
    # the grid's nodes either side of an amplitude, as whole multiples of the step
    low = math.floor(amplitude / TAP_AMPLITUDE_STEP + 1e-9)
    if low < 1:
        raise fixtures.FixtureError(f"{amplitude:.4g} V lies below the tap grid's first amplitude, "
                                    f"{TAP_AMPLITUDE_STEP:.4g} V")
    return low, low + 1


def frequency_span(frequency):
    low = math.floor((frequency - TAP_FREQUENCY_ORIGIN) / TAP_FREQUENCY_STEP + 1e-9)
    return low, low + 1


def grid_amplitude(row):
    return row * TAP_AMPLITUDE_STEP


def grid_frequency(column):
    return TAP_FREQUENCY_ORIGIN + column * TAP_FREQUENCY_STEP


class TapGrid:
    def __init__(self, workspace):
        self.workspace = workspace
        self.values = {}
        self.passes = 0

    def measure(self, requests):
        # every node that the requested amplitudes and frequencies need, in one pass of decks
        needed = set()
        for amplitudes, frequency in requests:
            columns = frequency_span(frequency)
            for amplitude in amplitudes:
                needed.update((row, column) for row in amplitude_span(amplitude) for column in columns)
        missing = sorted(needed - set(self.values))
        if not missing:
            return
        name = f"tap{self.passes}"
        self.passes += 1
        runs = [(node_label(*node), {"amplitude": grid_amplitude(node[0]), "frequency": grid_frequency(node[1])})
                for node in missing]
        self.workspace.tap_deck(name, runs)
        for node in missing:
            self.values[node] = self.workspace.read_tap(name, node_label(*node), grid_frequency(node[1]))

    def admittances(self, amplitude, frequency):
        # capacitance and conductance bilinear in amplitude and frequency, for every probe of the tap's decks
        rows = amplitude_span(amplitude)
        columns = frequency_span(frequency)
        if any((row, column) not in self.values for row in rows for column in columns):
            raise fixtures.FixtureError(f"the tap grid holds no nodes around {amplitude:.4g} V and "
                                        f"{frequency / 1e9:.4g} GHz")
        along = (amplitude - grid_amplitude(rows[0])) / TAP_AMPLITUDE_STEP
        across = (frequency - grid_frequency(columns[0])) / TAP_FREQUENCY_STEP
        weights = {(rows[0], columns[0]): (1 - along) * (1 - across), (rows[1], columns[0]): along * (1 - across),
                   (rows[0], columns[1]): (1 - along) * across, (rows[1], columns[1]): along * across}
        result = {}
        for probe in self.values[(rows[0], columns[0])]:
            capacitance = sum(weight * self.values[node][probe].imag / (2 * math.pi * grid_frequency(node[1]))
                              for node, weight in weights.items())
            conductance = sum(weight * self.values[node][probe].real for node, weight in weights.items())
            result[probe] = complex(conductance, 2 * math.pi * frequency * capacitance)
        return result


def node_label(row, column):
    # a column below the origin is negative, which a file name spells with an m
    return f"a{row}_f{column}".replace("-", "m")
