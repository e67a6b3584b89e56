import argparse
import math
import os
import sys
import warnings

# one thread, as every run of the sign-off
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "stork_core.gds")
REGIONS = os.path.join(ROOT, "build", "layout", "stork_core.regions")
CELL = "stork_core"

# gds layers of the kit
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "emitter": (33, 0), "mim": (36, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "vmim": (129, 0),
}

# sheet resistance at 27 C (ohm/sq) and its temperature coefficient (1/K), SG13G2 Process Specification,
# sections Resistances, Line Width Deltas, Temperature Coefficients and Rsil (salicided poly)
CONDUCTORS = {
    "m1": (0.110, 3400e-6), "m2": (0.088, 3500e-6), "m3": (0.088, 3500e-6), "m4": (0.088, 3500e-6),
    "m5": (0.088, 3500e-6), "tm1": (0.018, 3700e-6), "tm2": (0.011, 3800e-6), "poly": (7.0, 3100e-6),
}
# the mim top plate and the source and drain diffusions only ever appear as terminals, each of
# which is one node, so their sheet value never enters a figure
TERMINAL_ONLY = {"mim": 1e-3, "diff": 1e-3}

# cut layer, bottom, top, ohm per cut, cut width (um), rated current per cut (A); the top plate's cuts
# (Vmim) are drawn at the size of TopVia1 and counted as TopVia1; the process
# specification gives no temperature coefficient for cuts (section Contact & Via Resistances) and no
# rule for rms current, so the cuts are held at their typical resistance and their dc rating
# (section Maximum Current Densities, 11 years at 105 C)
CUTS = [
    ("v1", "m1", "m2", 9.0, 0.19, 0.4e-3),
    ("v2", "m2", "m3", 9.0, 0.19, 0.4e-3),
    ("v3", "m3", "m4", 9.0, 0.19, 0.4e-3),
    ("v4", "m4", "m5", 9.0, 0.19, 0.4e-3),
    ("tv1", "m5", "tm1", 2.2, 0.42, 1.4e-3),
    ("vmim", "mim", "tm1", 2.2, 0.42, 1.4e-3),
    ("tv2", "tm1", "tm2", 1.1, 0.9, 10e-3),
    ("cont_poly", "poly", "m1", 15.0, 0.16, 0.3e-3),
    ("cont_diff", "diff", "m1", 17.0, 0.16, 0.3e-3),
]

# the cuts of an array, which lie at most this far apart (um), are lumped over tiles of this size (um)
ARRAY_GAP_UM = 0.32
CUT_TILE_UM = 1.0

ROOM_C = 27.0
HOT_C = 85.0

# each shape is grown by this much (database units) around its ports: a port that is its whole shape
# breaks the tesselation
TERMINAL_MARGIN = 5


class WiringError(Exception):
    pass


def sheet_resistance(layer, temperature=HOT_C):
    if layer in TERMINAL_ONLY:
        return TERMINAL_ONLY[layer]
    value, coefficient = CONDUCTORS[layer]
    return value * (1.0 + coefficient * (temperature - ROOM_C))


# layout

class Layout:
    def __init__(self, path, cell=CELL):
        import klayout.db as db

        if not os.path.isfile(path):
            raise WiringError(f"{path}: no such file")
        self.db = db
        self.layout = db.Layout()
        self.layout.read(path)
        top = self.layout.cell(cell)
        if top is None:
            raise WiringError(f"{path}: no cell {cell}")
        self.dbu = self.layout.dbu

        # instance names are in property 61, as Magic writes them
        self.instances = {}
        for instance in top.each_inst():
            name = instance.property(61)
            if name is not None:
                self.instances[str(name)] = instance.bbox()
        top.flatten(True)
        self.top = top

        self.flat = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.flat[name] = region.merged()
        self._connect()

    def _connect(self):
        db = self.db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        drawn = {}
        for name, (number, datatype) in LAYERS.items():
            drawn[name] = l2n.make_layer(self.layout.layer(number, datatype), name)
        derived = {
            "diff": drawn["activ"] - drawn["poly"],
            "cont_poly": drawn["cont"] & drawn["poly"],
        }
        derived["cont_diff"] = drawn["cont"] & derived["diff"]
        for name, region in derived.items():
            l2n.register(region, name)
        layers = dict(drawn)
        layers.update(derived)
        for name in list(CONDUCTORS) + list(TERMINAL_ONLY):
            l2n.connect(layers[name])
        for cut, bottom, top, *_ in CUTS:
            l2n.connect(layers[bottom], layers[cut])
            l2n.connect(layers[cut], layers[top])
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers

    def box(self, name):
        if name not in self.instances:
            raise WiringError(f"no instance {name} in the layout")
        return self.instances[name]

    def um_box(self, x1, y1, x2, y2):
        scale = 1.0 / self.dbu
        return self.db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))

    def within(self, layer, box):
        return self.flat[layer] & self.db.Region(box)

    def net_at(self, layer, polygon):
        # a point inside the polygon names the net
        region = self.db.Region(polygon)
        inner = region.sized(-1)
        point = next(iter(inner.each()), polygon).bbox().center() if not inner.is_empty() else polygon.bbox().center()
        net = self.l2n.probe_net(self.layers[layer], self.db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            raise WiringError(f"nothing on {layer} at {point.x * self.dbu:.3f} {point.y * self.dbu:.3f} um")
        return net

    def net_shapes(self, net):
        shapes = {}
        for name in list(CONDUCTORS) + list(TERMINAL_ONLY) + [cut[0] for cut in CUTS]:
            region = self.l2n.shapes_of_net(net, self.layers[name], True)
            shapes[name] = (region if isinstance(region, self.db.Region) else self.db.Region(region)).merged()
        return shapes


def read_regions(path):
    if not os.path.isfile(path):
        raise WiringError(f"{path}: no such file")
    regions = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 6:
                raise WiringError(f"{path}:{number}: expected a name, a layer and four coordinates")
            name, layer = fields[:2]
            if layer not in LAYERS:
                raise WiringError(f"{path}:{number}: unknown layer {layer}")
            try:
                coordinates = [float(value) for value in fields[2:]]
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable coordinate") from None
            if not all(math.isfinite(value) for value in coordinates):
                raise WiringError(f"{path}:{number}: coordinate not finite")
            if name in regions:
                raise WiringError(f"{path}:{number}: {name} given twice")
            regions[name] = (layer, coordinates)
    return regions


# terminals: a list of polygons on one layer that are one node, and a weight, the share of the
# path's current that enters or leaves there

class Terminal:
    def __init__(self, layer, polygons, weight=1.0):
        if not polygons:
            raise WiringError(f"empty terminal on {layer}")
        self.layer = layer
        self.polygons = polygons
        self.weight = weight


def convex_parts(region):
    parts = []
    for polygon in region.each():
        if polygon.is_box():
            parts.append(polygon)
        else:
            parts.extend(polygon.decompose_convex())
    return parts


def plate(layout, box, top):
    # the mim inside an instance is the capacitor; its top plate is the mim layer and its bottom plate
    # the metal5 under it
    mim = layout.within("mim", box)
    if mim.is_empty():
        raise WiringError(f"no capacitor inside {box}")
    if top:
        return [Terminal("mim", convex_parts(mim))]
    return [Terminal("m5", convex_parts(layout.flat["m5"] & mim))]


def gates(layout, box):
    # every channel is a terminal of equal share, on the gate poly over it
    channels = layout.within("poly", box) & layout.flat["activ"]
    terminals = [Terminal("poly", [polygon]) for polygon in channels.each()]
    if not terminals:
        raise WiringError(f"no gate inside {box}")
    return terminals


def diffusions(layout, box):
    # each source or drain takes half the current of every channel that it borders
    db = layout.db
    channels = layout.within("poly", box) & layout.flat["activ"]
    diffusion = (layout.within("activ", box) - layout.flat["poly"])
    terminals = []
    for polygon in diffusion.each():
        piece = db.Region(polygon)
        touching = channels.interacting(piece.sized(1))
        if touching.count():
            terminals.append(Terminal("diff", [polygon], 0.5 * touching.count()))
    if not terminals:
        raise WiringError(f"no source or drain inside {box}")
    return terminals


def emitters(layout, box):
    # each emitter's metal1 over its window, of equal share
    windows = layout.within("emitter", box)
    terminals = []
    for window in windows.each():
        metal = layout.flat["m1"] & layout.db.Region(window.bbox().enlarged(20, 20))
        if metal.is_empty():
            raise WiringError(f"no metal1 over the emitter at {window.bbox()}")
        terminals.append(Terminal("m1", convex_parts(metal)))
    if not terminals:
        raise WiringError(f"no emitter inside {box}")
    return terminals


def emitter_bars(layout, box):
    # the metal2 bar that the kit cell gives its emitters, where the drawn wiring begins
    windows = layout.within("emitter", box)
    if windows.is_empty():
        raise WiringError(f"no emitter inside {box}")
    bars = layout.within("m2", box).interacting(windows)
    if bars.is_empty():
        raise WiringError(f"no metal2 over the emitters inside {box}")
    return [Terminal("m2", convex_parts(bars))]


def area(layout, layer, box):
    region = layout.within(layer, box)
    if region.is_empty():
        raise WiringError(f"nothing on {layer} inside {box}")
    return [Terminal(layer, convex_parts(region))]


# network

def solve(conductances, size, injected, fixed):
    # node voltages for currents injected into a resistor network, the fixed node at zero
    from scipy.sparse import csc_matrix
    from scipy.sparse.linalg import MatrixRankWarning, spsolve

    rows, columns, values = conductances
    keep = np.arange(size) != fixed
    number = np.cumsum(keep) - 1
    inside = keep[rows] & keep[columns]
    matrix = csc_matrix((values[inside], (number[rows[inside]], number[columns[inside]])), shape=(size - 1, size - 1))
    voltages = np.zeros(size)
    with warnings.catch_warnings():
        warnings.simplefilter("error", MatrixRankWarning)
        try:
            voltages[keep] = spsolve(matrix, injected[keep])
        except (MatrixRankWarning, RuntimeError):
            raise WiringError("the network is not connected") from None
    if not np.all(np.isfinite(voltages)):
        raise WiringError("the network is not connected")
    return voltages


def lump_cuts(layout, region, width, tile=CUT_TILE_UM):
    # the cuts of one array that share a tile become one square of their summed area at their centre,
    # which keeps their parallel resistance and cuts the nodes of a large array by the cuts a tile holds
    db = layout.db
    size = tile / layout.dbu
    cut_area = (width / layout.dbu) ** 2
    lumped = db.Region()
    arrays = region.sized(round(ARRAY_GAP_UM / layout.dbu / 2)).merged()
    for array in arrays.each():
        groups = {}
        for polygon in region.interacting(db.Region(array)).each():
            centre = polygon.bbox().center()
            key = (math.floor(centre.x / size), math.floor(centre.y / size))
            groups.setdefault(key, []).append((centre.x, centre.y, polygon.area()))
        for cuts in groups.values():
            count = sum(area for _, _, area in cuts) / cut_area
            x = sum(cx for cx, _, _ in cuts) / len(cuts)
            y = sum(cy for _, cy, _ in cuts) / len(cuts)
            half = 0.5 * math.sqrt(count * cut_area)
            lumped.insert(db.Box(round(x - half), round(y - half), round(x + half), round(y + half)))
    return lumped


class Network:
    """A resistor network of one net with its terminals merged into single nodes."""

    def __init__(self, layout, terminals):
        import klayout.pex as pex

        self.terminals = terminals
        net = layout.net_at(terminals[0].layer, terminals[0].polygons[0])
        for terminal in terminals[1:]:
            other = layout.net_at(terminal.layer, terminal.polygons[0])
            if other.cluster_id != net.cluster_id:
                raise WiringError(f"terminal on {terminal.layer} at {terminal.polygons[0].bbox()} is on another net")
        shapes = layout.net_shapes(net)

        names = list(CONDUCTORS) + list(TERMINAL_ONLY) + [cut[0] for cut in CUTS]
        self.index = {name: number for number, name in enumerate(names)}
        self.layer_name = {number: name for name, number in self.index.items()}
        tech = pex.RExtractorTech()
        # every cut stays an element of its own, so that its current can be read
        tech.skip_simplify = True
        for name in list(CONDUCTORS) + list(TERMINAL_ONLY):
            conductor = pex.RExtractorTechConductor()
            conductor.layer = self.index[name]
            conductor.resistance = sheet_resistance(name, ROOM_C)
            conductor.algorithm = pex.RExtractorTechConductor.Tesselation
            tech.add_conductor(conductor)
        self.ratings = {}
        for cut, bottom, top, ohm, width, rating in CUTS:
            via = pex.RExtractorTechVia()
            via.cut_layer = self.index[cut]
            via.bottom_conductor = self.index[bottom]
            via.top_conductor = self.index[top]
            via.resistance = ohm * width * width
            via.merge_distance = 0
            tech.add_via(via)
            self.ratings[frozenset((bottom, top))] = (cut, rating, ohm)

        # every terminal polygon is a port, clipped to the net's own shapes
        ports = {}
        owner = {}
        for number, terminal in enumerate(terminals):
            layer = self.index[terminal.layer]
            for polygon in terminal.polygons:
                clipped = layout.db.Region(polygon) & shapes[terminal.layer]
                for part in convex_parts(clipped):
                    ports.setdefault(layer, []).append(part)
                    owner[(layer, len(ports[layer]) - 1)] = number
        for number, terminal in enumerate(terminals):
            if number not in owner.values():
                raise WiringError(f"terminal on {terminal.layer} at {terminal.polygons[0].bbox()} misses its net")

        geometry = {self.index[name]: region for name, region in shapes.items()}
        for cut, _, _, _, width, _ in CUTS:
            geometry[self.index[cut]] = lump_cuts(layout, shapes[cut], width)
        for layer, polygons in ports.items():
            geometry[layer] = (geometry[layer] + layout.db.Region(polygons).sized(TERMINAL_MARGIN)).merged()
        extractor = pex.RNetExtractor.new(layout.dbu)
        network = extractor.extract(tech, geometry, {}, ports)

        # terminal nodes first, then the internal ones
        nodes = list(network.each_node())
        self.node = {}
        self.node_layer = []
        for node in nodes:
            if node.type() == pex.RNode.PolygonPort:
                self.node[node.object_id()] = owner[(node.layer(), node.port_index())]
        count = len(terminals)
        found = set(self.node.values())
        if len(found) != count:
            missing = [terminals[number] for number in range(count) if number not in found]
            raise WiringError(f"terminal on {missing[0].layer} at {missing[0].polygons[0].bbox()} has no node")
        self.node_layer = [terminal.layer for terminal in terminals]
        for node in nodes:
            if node.object_id() not in self.node:
                self.node[node.object_id()] = count
                self.node_layer.append(self.layer_name[node.layer()])
                count += 1
        self.size = count

        # zero resistors join their nodes; an open one (infinite) is left out
        joined = list(range(count))

        def root(node):
            while joined[node] != node:
                joined[node] = joined[joined[node]]
                node = joined[node]
            return node

        kept = []
        for element in network.each_element():
            resistance = element.resistance()
            first = self.node[element.a().object_id()]
            second = self.node[element.b().object_id()]
            # the tesselation's obtuse triangles give some negative couplings, which belong to it
            if math.isinf(resistance):
                continue
            if math.isnan(resistance):
                raise WiringError("a resistor of unknown value")
            if resistance == 0:
                low, high = sorted((root(first), root(second)))
                joined[high] = low
            else:
                kept.append((first, second, resistance))
        for number in range(len(terminals)):
            for other in range(number):
                if root(number) == root(other):
                    raise WiringError("two terminals of the net are shorted")
        renumber = {}
        for node in range(count):
            renumber.setdefault(root(node), len(renumber))
        self.node_layer = [self.node_layer[node] for node in sorted(renumber, key=renumber.get)]
        self.size = len(renumber)
        self.elements = []
        for first, second, resistance in kept:
            first, second = renumber[root(first)], renumber[root(second)]
            if first != second:
                self.elements.append((first, second, resistance))
        if not self.elements:
            raise WiringError("the net has no resistor")

    def conductances(self, temperature):
        # the network is extracted at room temperature, and each metal's own elements follow its
        # coefficient; cuts keep their value
        first = np.array([element[0] for element in self.elements])
        second = np.array([element[1] for element in self.elements])
        resistance = np.array([element[2] for element in self.elements])
        scale = np.ones(len(self.elements))
        for name, (_, coefficient) in CONDUCTORS.items():
            on_layer = np.array([self.node_layer[a] == name and self.node_layer[b] == name for a, b, _ in self.elements])
            scale[on_layer] = 1.0 + coefficient * (temperature - ROOM_C)
        conductance = 1.0 / (resistance * scale)
        rows = np.concatenate([first, second, first, second])
        columns = np.concatenate([first, second, second, first])
        values = np.concatenate([conductance, conductance, -conductance, -conductance])
        return rows, columns, values

    def drive(self, sources, sinks, temperature=HOT_C):
        # one ampere in at the sources and out at the sinks, split by weight
        for group in (sources, sinks):
            if not group:
                raise WiringError("a path needs terminals at both ends")
        injected = np.zeros(self.size)
        for group, sign in ((sources, 1.0), (sinks, -1.0)):
            total = sum(self.terminals[number].weight for number in group)
            if total <= 0:
                raise WiringError("terminal weights must be positive")
            for number in group:
                injected[number] += sign * self.terminals[number].weight / total
        voltages = solve(self.conductances(temperature), self.size, injected, fixed=sinks[0])
        # dissipated power for one ampere is the resistance that the distributed current sees
        resistance = float(injected @ voltages)
        return resistance, voltages

    def worst_cut(self, voltages, current):
        # the largest current of one cut over its rating, for the path's current
        worst = (0.0, None, 0.0, 0.0)
        for first, second, resistance in self.elements:
            layers = frozenset((self.node_layer[first], self.node_layer[second]))
            if layers not in self.ratings:
                continue
            # a lumped element stands for as many cuts as its resistance says
            cut, rating, ohm = self.ratings[layers]
            cuts = max(1, round(ohm / resistance))
            through = abs(voltages[first] - voltages[second]) / resistance * current / cuts
            if through / rating > worst[0]:
                worst = (through / rating, cut, through, rating)
        return worst


# paths of the drawn core

class Path:
    """A path's resistance at 85 C, its coefficient over 27 to 85 C and its worst cut."""

    def __init__(self, layout, first, second, current):
        network = Network(layout, first + second)
        sources = list(range(len(first)))
        sinks = list(range(len(first), len(first) + len(second)))
        self.ohm, voltages = network.drive(sources, sinks, HOT_C)
        room, _ = network.drive(sources, sinks, ROOM_C)
        self.coefficient = (self.ohm / room - 1.0) / (HOT_C - ROOM_C)
        self.cut = network.worst_cut(voltages, current)

    def record(self, figures, cuts, name):
        figures[f"{name}_ohm"] = self.ohm
        figures[f"{name}_tc_ppm"] = self.coefficient * 1e6
        cuts.append((name, self.cut))


def region_box(layout, regions, name):
    if name not in regions:
        raise WiringError(f"no region {name}")
    layer, coordinates = regions[name]
    return layer, layout.um_box(*coordinates)


# budgets of the section Layout of the architecture, at 85 C
VARACTOR_BUDGET_OHM = 1.0
BRIDGE_BUDGET_OHM = 0.25
CT_TAB_BUDGET_OHM = 0.10
BASE_BUDGET_OHM = 0.15
EMITTER_BUDGET_OHM = 0.40

# rms current of each path at its worst corner (A), for the cuts: the output bench at fast_cold, both
# ranges, VTUNE 0.2, 0.6 and 1.0 V, read in the resistors of the wired core, rounded up (the bridges
# and the CT tabs keep the 11.5 and 6.4 mA of the layout of commit 536fd5c); fast_hot reads 2 to 4 %
# lower
PATH_CURRENT = {
    "varactor_wide": 8.0e-3,
    "varactor_fine": 2.1e-3,
    "bridge": 11.5e-3,
    "ct_tab": 6.4e-3,
    "base": 4.6e-3,
    "emitter": 2.8e-3,
}


def halves(layout, name):
    box = layout.box(name)
    middle = box.center().x
    db = layout.db
    return {"p": db.Box(box.left, box.bottom, middle, box.top), "n": db.Box(middle, box.bottom, box.right, box.top)}


def varactor_figures(layout, pair, current):
    # gate node to gate node through the channels, the left half of the pair on tp
    figures = {}
    cuts = []
    sides = halves(layout, f"x{pair}")
    for side, half in sides.items():
        Path(layout, plate(layout, half, top=False), gates(layout, half), current).record(figures, cuts, f"{pair}_gate_{side}")
    Path(layout, diffusions(layout, sides["p"]), diffusions(layout, sides["n"]), current).record(
        figures, cuts, f"{pair}_channels")
    figures[f"varactor_{pair}_ohm"] = sum(figures[f"{pair}_{part}_ohm"] for part in ("gate_p", "gate_n", "channels"))
    return figures, cuts


def crossing_figures(layout, regions):
    # tp's line crosses to the junction of c1b and ctb, tn's to that of c1a and cta; each base runs
    # from its c2 top plate to its c1 bottom plate
    figures = {}
    cuts = []
    for side, c1, ct in (("tp", "xc1b", "xctb"), ("tn", "xc1a", "xcta")):
        layer, line = region_box(layout, regions, f"line_{side}")
        junction = plate(layout, layout.box(c1), top=True)
        Path(layout, area(layout, layer, line), junction, PATH_CURRENT["bridge"]).record(figures, cuts, f"bridge_{side}")
        Path(layout, junction, plate(layout, layout.box(ct), top=False), PATH_CURRENT["ct_tab"]).record(
            figures, cuts, f"ct_tab_{side}")
    for base, c2, c1 in (("b1", "xc2a", "xc1a"), ("b2", "xc2b", "xc1b")):
        Path(layout, plate(layout, layout.box(c2), top=True), plate(layout, layout.box(c1), top=False),
             PATH_CURRENT["base"]).record(figures, cuts, f"base_{base}")
    return figures, cuts


def emitter_figures(layout, first="xq1", second="xq2"):
    # the emitters meet on the axis, so each sees half the path from one pair's emitter bar to the
    # other's; the kit cell's own metal from each emitter to its bar is printed on its own
    figures = {}
    cuts = []
    across = Path(layout, emitter_bars(layout, layout.box(first)), emitter_bars(layout, layout.box(second)),
                  PATH_CURRENT["emitter"])
    across.ohm /= 2.0
    across.record(figures, cuts, "emitter")
    cell = Path(layout, emitters(layout, layout.box(first)), emitter_bars(layout, layout.box(first)),
                PATH_CURRENT["emitter"])
    cell.record(figures, [], "emitter_cell")
    return figures, cuts


def junction_figures(layout):
    # the source and drain diffusion of each varactor half, whole perimeter with the gate edges, as the
    # kit's mos subcircuit counts it; Magic adds the control node's metal1 to one finger's area,
    # because the kit's extraction rules give the diffusion no class of its own
    figures = {}
    for pair in ("wide", "fine"):
        for side, half in halves(layout, f"x{pair}").items():
            diffusion = layout.within("activ", half) - layout.flat["poly"]
            if diffusion.is_empty():
                raise WiringError(f"no source or drain in the {side} half of x{pair}")
            figures[f"{pair}_{side}_junction_um2"] = diffusion.area() * layout.dbu ** 2
            figures[f"{pair}_{side}_junction_perimeter_um"] = diffusion.perimeter() * layout.dbu
    return figures


def worst(figures, names):
    return max(figures[name] for name in names)


def core_figures(layout, regions):
    figures = {}
    cuts = []
    for pair in ("wide", "fine"):
        more, more_cuts = varactor_figures(layout, pair, PATH_CURRENT[f"varactor_{pair}"])
        figures.update(more)
        cuts += more_cuts
    for more, more_cuts in (crossing_figures(layout, regions), emitter_figures(layout)):
        figures.update(more)
        cuts += more_cuts
    figures.update(junction_figures(layout))

    figures["varactor_ohm"] = worst(figures, ["varactor_wide_ohm", "varactor_fine_ohm"])
    figures["bridge_ohm"] = worst(figures, ["bridge_tp_ohm", "bridge_tn_ohm"])
    figures["ct_tab_ohm"] = worst(figures, ["ct_tab_tp_ohm", "ct_tab_tn_ohm"])
    figures["base_ohm"] = worst(figures, ["base_b1_ohm", "base_b2_ohm"])
    path, (ratio, cut, through, rating) = max(cuts, key=lambda item: item[1][0])
    figures["cut_ratio"] = ratio
    return figures, (path, cut, through, rating)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WiringError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="series resistance of the drawn core's rf paths")
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("regions", nargs="?", default=REGIONS)
    args = parser.parse_args(argv)
    try:
        layout = Layout(args.gds)
        figures, (path, cut, through, rating) = core_figures(layout, read_regions(args.regions))
        print_figures(figures)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"worst cut: {cut} of {path}, {through * 1e3:.3f} mA against {rating * 1e3:.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
