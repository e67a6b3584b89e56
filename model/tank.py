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
    feed: float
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
        line = 1j * omega * self.line * (1 - self.line_coupling)
        arm = 1j * omega * (self.feed + self.ldiff / 2) + self.arm_resistance
        return line + 1 / (1j * omega * self.line_capacitance + 1 / arm)

    def admittance(self, frequency):
        # current taken as half the difference of the pin currents, as for every block
        return 1 / (2 * self.half_impedance(frequency))


def read(inductors_text, stork_text):
    _, inductor = netlist.subckt(inductors_text, "tank_inductor")
    values = netlist.params(inductor, ["ldiff", "k", "q", "f0"])
    _, stork = netlist.subckt(stork_text, "stork")
    line_nodes, line = netlist.element(stork, "lline_p")
    _, line_coupling = netlist.element(stork, "kline")
    feed_nodes, feed = netlist.element(stork, "lfeed_p")
    load_nodes, line_capacitance = netlist.element(stork, "cw_tank_p")
    if line_nodes[0].upper() != "TP" or feed_nodes[0].upper() != line_nodes[1].upper() \
            or load_nodes[0].upper() != line_nodes[1].upper():
        raise netlist.NetlistError("the tank wiring of stork is not TP, line, feed with its load at the feed")
    return Tank(values["ldiff"], values["k"], values["q"], values["f0"], line, line_coupling, feed, line_capacitance)
