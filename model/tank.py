import math
from dataclasses import dataclass

from . import netlist


@dataclass
class Tank:
    ldiff: float
    coupling: float
    arm_resistance: float
    line: float
    line_coupling: float
    line_resistance: float
    feed: float
    feed_resistance: float
    line_capacitance: float
    # the inductor's rated quality factor and the frequency it is rated at, for the noise estimate
    q: float = math.inf
    q_frequency: float = 0.0

    @property
    def total_inductance(self):
        return self.ldiff + 2 * self.feed + 2 * self.line * (1 - self.line_coupling)

    def half_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        line = 1j * omega * self.line * (1 - self.line_coupling) + self.line_resistance
        arm = 1j * omega * (self.feed + self.ldiff / 2) + self.feed_resistance + self.arm_resistance
        return line + 1 / (1j * omega * self.line_capacitance + 1 / arm)

    def admittance(self, frequency):
        # current taken as half the difference of the pin currents, as for every block
        return 1 / (2 * self.half_impedance(frequency))


# one half of the tank, from its pin to the tank inductor, and the line load at LINE_P
CHAIN = ("lline", "rline", "lfeed", "rfeed")
LOAD = "cw_tank"
# the halves of tank_inductor: TP through lp and rp to the centre tap, TN through ln and rn
HALVES = (("lp", "rp"), ("ln", "rn"))


def read(inductors_text, stork_text, given=None):
    # the global parameters in include order, then those that signoff sets
    scope = netlist.Scope({**netlist.top_params(inductors_text), **netlist.top_params(stork_text), **(given or {})})
    ldiff, coupling, arm_resistance, rating = _inductor(inductors_text, scope)
    _, stork = netlist.subckt(stork_text, "stork")
    ends = netlist.instance(stork, "tank_inductor")
    sides = [_side(stork, scope, pin, suffix, end) for pin, suffix, end in (("TP", "p", ends[0]), ("TN", "n", ends[1]))]
    for name, (first, second) in zip([*CHAIN, LOAD], zip(*sides)):
        if not math.isclose(first, second, rel_tol=1e-9):
            raise netlist.NetlistError(f"the tank of stork is not symmetric: {name}_p is {first:.4g}, {name}_n {second:.4g}")
    _, line_coupling = netlist.element(stork, "kline", scope)
    line, line_resistance, feed, feed_resistance, line_capacitance = sides[0]
    return Tank(ldiff, coupling, arm_resistance, line, line_coupling, line_resistance, feed, feed_resistance,
                line_capacitance, rating["q"], rating["f0"])


def _inductor(text, scope):
    # the elements of tank_inductor as the simulator sees them; each half carries its own
    # inductance and its mutual part in the differential mode
    ports, body = netlist.subckt(text, "tank_inductor")
    inner = netlist.Scope(netlist.definitions(body), scope)
    halves = []
    for (inductor, resistor), pin in zip(HALVES, (ports[0], ports[1])):
        inductor_nodes, inductance = netlist.element(body, inductor, inner)
        resistor_nodes, resistance = netlist.element(body, resistor, inner)
        path = {node.lower() for node in inductor_nodes} ^ {node.lower() for node in resistor_nodes}
        if path != {pin.lower(), ports[2].lower()}:
            raise netlist.NetlistError(f"{inductor} and {resistor} of tank_inductor do not run from {pin} to {ports[2]}")
        halves.append((inductance, resistance))
    if not all(math.isclose(first, second, rel_tol=1e-9) for first, second in zip(*halves)):
        raise netlist.NetlistError(f"the halves of tank_inductor are not equal: {halves[0]} and {halves[1]}")
    coupled, coupling = netlist.element(body, "kpn", inner)
    if {name.lower() for name in coupled} != {HALVES[0][0], HALVES[1][0]}:
        raise netlist.NetlistError(f"kpn of tank_inductor couples {' and '.join(coupled)}, not lp and ln")
    inductance, resistance = halves[0]
    rating = netlist.params(body, ["q", "f0"], scope)
    return 2 * inductance * (1 + coupling), coupling, resistance, rating


def _side(stork, scope, pin, suffix, end):
    node, found = pin, []
    for name in CHAIN:
        nodes, value = netlist.element(stork, f"{name}_{suffix}", scope)
        if nodes[0].upper() != node.upper():
            raise netlist.NetlistError(f"the tank wiring of stork breaks at {name}_{suffix}: it starts at {nodes[0]}, not {node}")
        if name == "rline":
            load_nodes, load = netlist.element(stork, f"{LOAD}_{suffix}", scope)
            if load_nodes[0].upper() != nodes[1].upper():
                raise netlist.NetlistError(f"{LOAD}_{suffix} sits at {load_nodes[0]}, not at the line's end {nodes[1]}")
        node = nodes[1]
        found.append(value)
    if node.upper() != end.upper():
        raise netlist.NetlistError(f"the tank wiring of stork ends at {node}, not at the tank inductor's {end}")
    return [*found, load]
