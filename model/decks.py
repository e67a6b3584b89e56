from pathlib import Path

from . import describing, fixtures

STEP = "1p"
# the transistors' window in each range, opened after the varactor gates have settled behind their
# coupling capacitors; the parked wide pair's control node adds a tail of about 5 ns
WINDOWS = {"wide": 6e-9, "fine": 20e-9}
# the driven fixture holds its varactor nodes at their mean until the release, so its window waits
# only for the core's base bias, as the transistors' wide window does, in either range
RELEASE = 1e-9
FIXTURE_WINDOW = WINDOWS["wide"]
# the divider tap is driven in decks of its own, without the core's blocks, and settles within 2 ns
TAP_WINDOW = 2e-9
SPAN = 1e-9
# the drive saves a little before its window, so that the window's first edge is interpolated
LEAD = 0.5e-9
# decks of each pass, as many as the model runs at once
DRIVE_DECKS = fixtures.RUNS_AT_ONCE

label = describing.point_label


def balanced(runs, count):
    # longest first onto the lightest deck; a run's cost follows the end of its window
    groups = [[] for _ in range(min(count, len(runs)))]
    loads = [0.0] * len(groups)
    for run in sorted(runs, key=lambda run: -run[2]):
        index = loads.index(min(loads))
        groups[index].append(run)
        loads[index] += run[2] + SPAN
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

    def _families(self, caps):
        # the core's blocks on the stork level without the tap, and the tap behind a drive alone
        subckt, probes = fixtures.fixture_subckt(self.design, caps, RELEASE)
        return [("", "STORK model: the core's blocks driven across TP and TN", "ports_blocks.spice", subckt,
                 probes, FIXTURE_WINDOW),
                ("_tap", "STORK model: the divider tap driven across TP and TN", "ports.spice",
                 fixtures.drive_only_subckt(self.design), list(fixtures.STORK_PROBES), TAP_WINDOW)]

    def drive_deck(self, name, caps, runs):
        # the runs of a pass are independent, so they are split over a few decks that run at once
        finishes, every = [], []
        families = self._families(caps)
        self.read_plan = [(suffix, probes, start) for suffix, _, _, _, probes, start in families]
        for suffix, title, ports, subckt, probes, start in families:
            every += probes
            lines = self._preamble(title, False, ports)
            lines += [f".include {path}" for path in self.design.core_includes]
            lines += [subckt, ".options klu"]
            currents = [fixtures.probe_current(probe, side) for probe in probes for side in "pn"]
            lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "save v(xdut.tp) v(xdut.tn) " + " ".join(currents)]
            for index, group in enumerate(balanced([(tag, values, start) for tag, values in runs], DRIVE_DECKS)):
                body = []
                for tag, values, _ in group:
                    body += [f"alterparam {key} = {value:.6g}" for key, value in values.items()]
                    body += ["reset", f"tran {STEP} {start + SPAN:.4g} {start - LEAD:.4g} {STEP}", "linearize",
                             "let vdiff = v(xdut.tp) - v(xdut.tn)"]
                    columns = ["vdiff"]
                    for probe in probes:
                        for side in "pn":
                            body.append(f"let {probe}_{side} = {fixtures.probe_current(probe, side)}")
                            columns.append(f"{probe}_{side}")
                    body.append(f"wrdata {name}{suffix}_{tag}.txt {' '.join(columns)}")
                deck = self.folder / f"{name}{suffix}_{index}.sp"
                deck.write_text("\n".join(lines + body + [".endc", ".end"]) + "\n")
                finishes.append(fixtures.start_ngspice(deck, self.folder / f"{name}{suffix}_{index}.log"))
        wait_all(finishes)
        return every

    def read_drive(self, name, tag, frequency):
        values = {}
        for suffix, probes, start in self.read_plan:
            path = self.folder / f"{name}{suffix}_{tag}.txt"
            columns = ["vdiff", *[f"{probe}_{side}" for probe in probes for side in "pn"]]
            waves = describing.read_waves(str(path), min_rows=100)
            for column in columns:
                describing.column(waves, column, str(path))
            time = waves["time"]
            values.update({probe: describing.admittance(time, waves["vdiff"], waves[f"{probe}_p"],
                                                        waves[f"{probe}_n"], frequency, start) for probe in probes})
        return values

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
                          "reset", f"tran {STEP} {start + SPAN:.4g} {start:.4g} {STEP}", "linearize",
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
            carriers[(range_name, vtune)] = 2 * core
        return carriers
