import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parents[1]
TANK_NODES = ("TP", "TN")

# the drive's first cycles push charge onto the varactors' control nodes and gates, which then relax
# for tens of nanoseconds; until the release each control node is held on a reference charged to its
# operating point and each gate on VDD, their mean in steady state, so the window can open early
HOLD_CELL = "varactor_pair"
HOLD_CONTROL = "ctrl"
HOLD_GATES = ("gp", "gn")
HOLD_SUPPLY = "VDD"
HOLD_EDGE = 0.1e-12

# the floating sine across TP and TN that drives every fixture deck
DRIVE = "vdrive TP TN dc 0 ac {ac_drive} sin(0 {amplitude} {frequency})"


class FixtureError(Exception):
    pass


@dataclass
class Capacitor:
    first: str
    second: str
    farads: float


@dataclass
class Parasitics:
    ports: list = field(default_factory=list)
    fixture: list = field(default_factory=list)
    left_out: list = field(default_factory=list)

    @staticmethod
    def total(group):
        return sum(cap.farads for cap in group)


def include_paths(text):
    return re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)


class Design:
    def __init__(self, header_text, core_text=None):
        # a core_text holds the core and its leaf cells in one text, as build/netlist/stork_core.spice
        # does, and then no file is read
        if core_text is None:
            self.core_text = (ROOT / "spice" / "stork_core.spice").read_text()
            self.core_includes = [str(ROOT / path) for path in include_paths(self.core_text)]
            paths = [path for path in [*include_paths(header_text), *self.core_includes]
                     if not (path.lower().endswith((".lib",)) or "/models/" in path)]
            texts = [Path(path).read_text() for path in paths]
        else:
            self.core_text, self.core_includes, texts = core_text, [], [core_text]
        self.ports, self.body = netlist.subckt(self.core_text, "stork_core")
        self.library = {}
        for text in texts:
            self._read_library(text)
        self.instances = {}
        for line in self.body:
            words = line.split()
            if words[0][0].lower() == "x":
                nodes, cell = instance_nodes(words)
                self.instances[words[0].lower()] = (nodes, cell, line)

    def _read_library(self, text):
        for line in netlist.logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                self.library[name] = netlist.subckt(text, name)

    def resolve(self, extracted):
        # an extracted net joins its instance path with underscores: xfine_xpair_gp is xfine.xpair.gp
        name = extracted.lower()
        ports = {port.lower(): port for port in self.ports}
        if name in ports:
            return ports[name]
        top_nets = {node.lower(): node for nodes, _, _ in self.instances.values() for node in nodes}
        if name in top_nets:
            return top_nets[name]
        for instance, (_, cell, _) in self.instances.items():
            if name.startswith(instance + "_"):
                # without its block's cell the net would be left out unseen
                if cell not in self.library:
                    raise netlist.NetlistError(f"no subcircuit {cell} for {instance}, "
                                               f"so {extracted} cannot be resolved")
                inner = self._inner(cell, name[len(instance) + 1:])
                if inner:
                    return f"{instance}.{inner}"
        return None

    def _inner(self, cell, name):
        if cell not in self.library:
            return None
        ports, body = self.library[cell]
        if name in (port.lower() for port in ports):
            return None
        nets = set()
        for line in body:
            words = line.split()
            if words[0][0].lower() == "x":
                nodes, sub = instance_nodes(words)
                if name.startswith(words[0].lower() + "_"):
                    inner = self._inner(sub, name[len(words[0]) + 1:])
                    if inner:
                        return f"{words[0].lower()}.{inner}"
                nets.update(node.lower() for node in nodes)
            else:
                nets.update(word.lower() for word in words[1:3])
        return name if name in nets else None

    def paths_of(self, cell):
        # instance paths of a cell below stork_core, such as xfine.xpair
        found = []

        def walk(prefix, body):
            for line in body:
                words = line.split()
                if words[0][0].lower() != "x":
                    continue
                _, inner = instance_nodes(words)
                path = prefix + words[0].lower()
                if inner == cell:
                    found.append(path)
                elif inner in self.library:
                    walk(path + ".", self.library[inner][1])

        walk("", self.body)
        return found

    def port_net(self, path, port):
        # the net of stork_core that a port of the instance at path reaches
        nets, body, prefix = None, self.body, ""
        for name in path.split("."):
            line = next((line for line in body if line.split()[0].lower() == name), None)
            if line is None:
                raise netlist.NetlistError(f"no instance {prefix}{name} in stork_core")
            nodes, cell = instance_nodes(line.split())
            if cell not in self.library:
                raise netlist.NetlistError(f"no subcircuit {cell} for {prefix}{name}")
            ports, inner = self.library[cell]
            outer = [node if nets is None else nets.get(node.lower(), prefix + node.lower()) for node in nodes]
            nets, body, prefix = {item.lower(): net for item, net in zip(ports, outer)}, inner, prefix + name + "."
        if port.lower() not in nets:
            raise netlist.NetlistError(f"{path} has no port {port}")
        return nets[port.lower()]

    def holds(self, member, node):
        nodes, _, _ = self.instances[member]
        return node.lower().startswith(member + ".") or node.lower() in (item.lower() for item in nodes)


def instance_nodes(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1].lower()


def sort_parasitics(design, capacitors):
    sorted_caps = Parasitics()
    for first, second, farads in capacitors:
        nodes = [design.resolve(first), design.resolve(second)]
        if None in nodes:
            sorted_caps.left_out.append(Capacitor(first, second, farads))
        elif all(node in design.ports for node in nodes) and any(node in TANK_NODES for node in nodes):
            sorted_caps.ports.append(Capacitor(*nodes, farads))
        else:
            sorted_caps.fixture.append(Capacitor(*nodes, farads))
    return sorted_caps


def differential_capacitance(caps):
    # TP to TN counts whole, TP or TN to a quiet port a quarter
    total = 0.0
    for cap in caps:
        pair = {cap.first, cap.second}
        if pair == {"TP", "TN"}:
            total += cap.farads
        elif pair & {"TP", "TN"}:
            total += cap.farads / 4
    return total


def hold_lines(design, release):
    paths = design.paths_of(HOLD_CELL)
    if not paths:
        raise FixtureError(f"stork_core holds no {HOLD_CELL} to hold")
    ports, body = design.library[HOLD_CELL]
    nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    missing = [net for net in (HOLD_CONTROL, *HOLD_GATES) if net not in nets]
    if missing or HOLD_SUPPLY.lower() not in (port.lower() for port in ports):
        raise FixtureError(f"{HOLD_CELL} has no {(missing or [HOLD_SUPPLY])[0]} to hold")
    lines = [f"vhold HOLD 0 pwl(0 1 {release:.6g} 1 {release + HOLD_EDGE:.6g} 0)"]
    for path in paths:
        name = path.replace(".", "_")
        supply = design.port_net(path, HOLD_SUPPLY)
        lines += [f"shold_{name}_{HOLD_CONTROL} {path}.{HOLD_CONTROL} HOLD_{name.upper()} HOLD 0 fixture_hold_reference",
                  f"chold_{name} HOLD_{name.upper()} 0 1u"]
        lines += [f"shold_{name}_{gate} {path}.{gate} {supply} HOLD 0 fixture_hold_gate" for gate in HOLD_GATES]
    # 300 ohm against the gate's coupling capacitor keeps the drive's swing on the gate within a few percent
    lines += [".model fixture_hold_reference sw vt=0.5 vh=0.2 ron=10 roff=1e12",
              ".model fixture_hold_gate sw vt=0.5 vh=0.2 ron=300 roff=1e12"]
    return lines


def fixture_subckt(design, caps, release=None):
    # a cap from TP or TN joins the probed side of the block that holds its other net, or the
    # parasitic probe where that net is a port, so that it loads the common mode as in the vco
    lines = [f".subckt stork_core {' '.join(design.ports)}", DRIVE]
    if release is not None:
        lines += hold_lines(design, release)
    probes = []
    for member, (nodes, _, line) in design.instances.items():
        words = line.split()
        if any(node in TANK_NODES for node in nodes):
            probes.append(member)
            lines += [f"vprobe_{member}_p TP TP_{member.upper()} 0", f"vprobe_{member}_n TN TN_{member.upper()} 0"]
            count = len(nodes)
            words = [words[0], *[f"{node}_{member.upper()}" if node in TANK_NODES else node
                                 for node in words[1:count + 1]], *words[count + 1:]]
        lines.append(" ".join(words))

    placed = []
    for cap in caps:
        nodes = [cap.first, cap.second]
        tank = [node for node in nodes if node in TANK_NODES]
        if tank:
            other = nodes[1] if nodes[0] in TANK_NODES else nodes[0]
            holder = "parasitic" if other in design.ports else \
                next((member for member in probes if member != "parasitic" and design.holds(member, other)), "parasitic")
            nodes = [f"{node}_{holder.upper()}" if node in TANK_NODES else node for node in nodes]
            if holder == "parasitic" and "parasitic" not in probes:
                probes.append("parasitic")
                lines += ["vprobe_parasitic_p TP TP_PARASITIC 0", "vprobe_parasitic_n TN TN_PARASITIC 0"]
        placed.append(f"cextracted{len(placed)} {nodes[0]} {nodes[1]} {cap.farads:.6g}")
    lines += placed
    lines.append(".ends stork_core")
    return "\n".join(lines) + "\n", probes


def with_includes(path, replaced):
    # includes made absolute; one that ends in a key of replaced is redirected there, or dropped for None
    kept = []
    for raw in (ROOT / path).read_text().splitlines():
        paths = include_paths(raw)
        if paths:
            target = next((value for key, value in replaced.items() if paths[0].endswith(key)), ROOT / paths[0])
            if target is None:
                continue
            raw = f".include {target}"
        kept.append(raw)
    return "\n".join(kept) + "\n"


# blocks of stork itself that hang on the tank nodes, each probed as a term of its own
STORK_PROBES = {"tap": ("prescaler", "prescaler_front")}


def probe_current(probe, side):
    inside = "xdut." if probe in STORK_PROBES else "xdut.xcore."
    return f"v.{inside}vprobe_{probe}_{side}#branch"


def stork_lines(text):
    # each line of the netlist, with its words and whether it lies inside the stork subcircuit
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "stork":
            inside = True
            yield raw, words, False
        elif words and words[0].lower() == ".ends":
            inside = False
            yield raw, words, False
        else:
            yield raw, words, inside and bool(words) and words[0][0].lower() == "x"


def probed_stork(text):
    # each instance of a probed cell reaches TP and TN through its own zero-volt probes
    lines, found = [], set()
    for raw, words, instance in stork_lines(text):
        if instance:
            nodes, cell = instance_nodes(words)
            for probe, cells in STORK_PROBES.items():
                if cell in cells:
                    if nodes[:2] != list(TANK_NODES):
                        raise FixtureError(f"{words[0]} of stork does not start on TP and TN")
                    raw = " ".join([words[0], f"TP_{probe.upper()}", f"TN_{probe.upper()}", *words[3:]])
                    found.add(probe)
        lines.append(raw)
        if words and words[0].lower() == ".subckt" and words[1].lower() == "stork":
            for probe in STORK_PROBES:
                lines += [f"vprobe_{probe}_p TP TP_{probe.upper()} 0", f"vprobe_{probe}_n TN TN_{probe.upper()} 0"]
    missing = sorted(set(STORK_PROBES) - found)
    if missing:
        raise FixtureError(f"stork has no instance of {', '.join(STORK_PROBES[missing[0]])} for the {missing[0]} probe")
    return "\n".join(lines) + "\n"


def without_probed(text):
    # the stork level with no instance of a probed cell, whose terms come from decks of their own
    cells = {cell for names in STORK_PROBES.values() for cell in names}
    lines = [raw for raw, words, instance in stork_lines(text) if not (instance and instance_nodes(words)[1] in cells)]
    if len(lines) == len(text.splitlines()):
        raise FixtureError(f"stork has no instance of {', '.join(sorted(cells))} to leave out")
    return "\n".join(lines) + "\n"


def stork_level(probed=True):
    # spice/stork.spice without the schematic of stork_core, so that another stork_core can take its place,
    # and with the divider tap behind its probes, or without the tap
    text = with_includes("spice/stork.spice", {"stork_core.spice": None})
    return probed_stork(text) if probed else without_probed(text)


def drive_only_subckt(design):
    # stork_core as the drive alone, for the decks of the stork level's own probed blocks
    return "\n".join([f".subckt stork_core {' '.join(design.ports)}", DRIVE, ".ends stork_core"]) + "\n"


def ports_fixture(stork_path):
    return with_includes("benches/ports.spice", {"stork.spice": stork_path})


BAD_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to find definition|"
                      r"no such vector", re.I)


# the model bench is one of signoff's jobs, which fill every core while the sign-off runs, so a
# deck beyond its first starts only on a core that no task is using, as make -l does with the load
RUNS_AT_ONCE = 3
RUNNER = ThreadPoolExecutor(RUNS_AT_ONCE)
GATE = threading.Lock()
RUNNING = []
# a started ngspice shows in the kernel's count of runnable tasks within this time
START_SETTLE_S = 0.5
IDLE_POLL_S = 2.0


def cores():
    return len(os.sched_getaffinity(0))


def runnable_tasks(loadavg_text):
    # the fourth field of /proc/loadavg, "running/total", counts the reading task too
    fields = loadavg_text.split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise FixtureError(f"cannot read the runnable tasks from /proc/loadavg: {loadavg_text.strip()!r}")
    return int(fields[3].split("/")[0]) - 1


def idle_cores():
    return cores() - runnable_tasks(Path("/proc/loadavg").read_text())


def spare_decks():
    # decks that a pass may split into now: one, and one more for each idle core
    return max(1, min(RUNS_AT_ONCE, 1 + idle_cores()))


def launch(command, cwd, log):
    # the first deck of the bench always starts, and each further one waits for an idle core
    while True:
        with GATE:
            if not RUNNING or idle_cores() >= 1:
                process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, text=True)
                RUNNING.append(process)
                time.sleep(START_SETTLE_S)
                break
        time.sleep(IDLE_POLL_S)
    try:
        return process.wait()
    finally:
        with GATE:
            RUNNING.remove(process)


STEP_FAILURE = re.compile(r"timestep too small", re.I)
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)(.*)$", re.I)
# a failed step moves each run's end by this share of its step on the retry
RETRY_STOP_SHARE = 0.137


def retry_deck(text):
    # the same deck without klu and with every transient ending a little later: with the wiring
    # resistance in the core, klu lost the operating point of one run at fast_hot, and a last step
    # of a few attoseconds onto a run's end fails at any corner now and then
    lines = []
    for line in text.splitlines():
        if line.strip().lower() == ".options klu":
            continue
        match = TRAN.match(line)
        if match:
            step, stop = float(match.group(2)), float(match.group(4))
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{stop + RETRY_STOP_SHARE * step:.6g}{match.group(5)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def failure(code, log_path):
    # the first bad line of a failed run, or None, and whether a step failed
    bad = [line for line in log_path.read_text().splitlines() if BAD_LINE.search(line)]
    if code != 0 or bad:
        return (bad or ["exit " + str(code)])[0].strip(), any(STEP_FAILURE.search(line) for line in bad)
    return None, False


def start_ngspice(deck_path, log_path):
    # a deck whose step failed runs once more as retry_deck gives it, and fails if that fails too
    retry_path = deck_path.with_name(deck_path.stem + "_retry" + deck_path.suffix)
    retry_log = log_path.with_name(log_path.stem + "_retry" + log_path.suffix)

    def run():
        with open(log_path, "w") as log:
            code = launch(["ngspice", "-b", deck_path.name], deck_path.parent, log)
        problem, stepped = failure(code, log_path)
        if problem is None or not stepped:
            return deck_path, problem
        retry_path.write_text(retry_deck(deck_path.read_text()))
        with open(retry_log, "w") as log:
            code = launch(["ngspice", "-b", retry_path.name], deck_path.parent, log)
        return retry_path, failure(code, retry_log)[0]

    started = RUNNER.submit(run)

    def finish():
        path, problem = started.result()
        if problem is not None:
            raise FixtureError(f"ngspice failed on {path.name}: {problem}")

    return finish


def run_ngspice(deck_path, log_path):
    start_ngspice(deck_path, log_path)()
