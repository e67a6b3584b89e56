import math
from dataclasses import dataclass

from . import netlist


@dataclass
class Tank:
    ldiff: float
    coupling: float
    q: float
    q_frequency: float
    line: float
    line_coupling: float
    line_resistance: float
    feed: float
    feed_resistance: float
    line_capacitance: float

    @property
    def arm_resistance(self):
        # the series loss of each half, fixed at the frequency where Q is given
        return 2 * math.pi * self.q_frequency * self.ldiff / self.q / 2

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


def read(inductors_text, stork_text, given=None):
    # the global parameters in include order, then those that signoff sets
    scope = netlist.Scope({**netlist.top_params(inductors_text), **netlist.top_params(stork_text), **(given or {})})
    _, inductor = netlist.subckt(inductors_text, "tank_inductor")
    values = netlist.params(inductor, ["ldiff", "k", "q", "f0"], scope)
    _, stork = netlist.subckt(stork_text, "stork")
    ends = netlist.instance(stork, "tank_inductor")
    sides = [_side(stork, scope, pin, suffix, end) for pin, suffix, end in (("TP", "p", ends[0]), ("TN", "n", ends[1]))]
    for name, (first, second) in zip([*CHAIN, LOAD], zip(*sides)):
        if not math.isclose(first, second, rel_tol=1e-9):
            raise netlist.NetlistError(f"the tank of stork is not symmetric: {name}_p is {first:.4g}, {name}_n {second:.4g}")
    _, line_coupling = netlist.element(stork, "kline", scope)
    line, line_resistance, feed, feed_resistance, line_capacitance = sides[0]
    return Tank(values["ldiff"], values["k"], values["q"], values["f0"], line, line_coupling, line_resistance,
                feed, feed_resistance, line_capacitance)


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
