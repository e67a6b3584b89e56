import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "add_wiring.tcl"
CASES = Path(__file__).resolve().parent / "cases" / "add_wiring"


def add_wiring(netlist, figures, tmp_path):
    target = tmp_path / "wired.spice"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / netlist), str(CASES / figures), str(target)],
                            capture_output=True, text=True)
    return result, target


def read_netlist(path):
    instances, resistors = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].startswith("Rwiring"):
            # held at 85 C, the temperature of the bench's figures
            coefficient = float(fields[4].removeprefix("tc1="))
            resistors[fields[0]] = (fields[1], fields[2], float(fields[3]) * (1.0 + coefficient * 58.0))
        else:
            instances[fields[0]] = fields[1:]
    return instances, resistors


def resistance(resistors, start, end):
    # the wiring resistors form chains, so a walk from one end sums the path
    reached = {start: 0.0}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for first, second, ohm in resistors.values():
            for near, far in ((first, second), (second, first)):
                if near == node and far not in reached:
                    reached[far] = reached[node] + ohm
                    frontier.append(far)
    assert end in reached, f"no wiring resistor leads from {start} to {end}"
    return reached[end]


# device, terminal; then the other device, terminal and the resistance between them
KNOWN_PATHS = [
    (("X76", 1), ("Xmerged1", 1), 12.5),
    (("X76", 1), ("X42", 1), 12.5),
    (("X273", 1), ("Xmerged2", 1), 11.0),
    (("X273", 1), ("X114", 1), 11.0),
    (("Xmerged1", 0), ("Xmerged2", 2), 3.0),
    (("Xmerged1", 2), ("X19", 0), 1.5),
    (("X154", 1), ("Xmerged4", 1), 14.0),
    (("X154", 1), ("X246", 1), 14.0),
    (("X6", 1), ("Xmerged3", 1), 15.5),
    (("X6", 1), ("X134", 1), 15.5),
    (("Xmerged4", 0), ("Xmerged3", 0), 6.0),
    (("Xmerged3", 2), ("X143", 0), 3.0),
    (("X61", 0), ("X215", 0), 0.85),
    (("X215", 0), ("X212", 1), 0.8),
    (("X288", 0), ("X13", 0), 0.9),
    (("X13", 0), ("X274", 1), 0.75),
    (("X40", 0), ("Xpair_XQ1", 1), 1.25),
    (("X40", 0), ("X13", 1), 1.25),
    (("X40", 0), ("X248", 1), 1.25),
    (("X73", 0), ("Xpair_XQ2", 1), 1.5),
    (("X73", 0), ("X215", 1), 1.5),
    (("Xpair_XQ1", 2), ("Cw4", 0), 3.25),
    (("Xpair_XQ1", 2), ("Xpair_XQ2", 2), 6.5),
]


def test_known_core(tmp_path):
    result, target = add_wiring("core.spice", "figures.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    source = (CASES / "core.spice").read_text().splitlines()
    assert lines[0].startswith("* stork_core") and "resistance" in lines[0]
    assert len(lines) == len(source) + 17
    assert lines[-1] == ".ends stork_core"

    instances, resistors = read_netlist(target)
    before, _ = read_netlist(CASES / "core.spice")
    assert set(instances) == set(before)
    assert sorted(resistors) == sorted(
        f"Rwiring_{name}" for name in ("wide_gate_p", "wide_gate_n", "wide_channels_p", "wide_channels_n",
                                       "fine_gate_p", "fine_gate_n", "fine_channels_p", "fine_channels_n",
                                       "bridge_tp", "ct_tab_tp", "bridge_tn", "ct_tab_tn",
                                       "base_b1", "base_b2", "emitter_q1", "emitter_q2"))

    for (device, terminal), (other, other_terminal), expected in KNOWN_PATHS:
        start, end = instances[device][terminal], instances[other][other_terminal]
        assert resistance(resistors, start, end) == pytest.approx(expected, rel=1e-7, abs=0), (device, other)

    # the probed nets stay on the gates, the control resistors and the ports
    for name in ("Xmerged5", "X19", "X42", "X114", "X143", "X307", "X61", "X288", "Cw65", "Cw201"):
        assert instances[name] == before[name]
    for name in ("Xmerged1", "Xmerged2", "Xmerged3", "Xmerged4"):
        assert instances[name][1] == before[name][1]
        assert instances[name][0] == instances[name][2] != before[name][0]


@pytest.mark.parametrize("netlist, figures, reason", [
    ("core.spice", "no_emitter.txt", "holds no emitter_ohm"),
    ("core.spice", "garbled.txt", "line 19: cannot read a figure"),
    ("core.spice", "zero.txt", "base_b2_ohm as 0.0"),
    ("core.spice", "absent.txt", "cannot open the figures"),
    ("no_cta.spice", "figures.txt", "no cap_cmim on TP TN"),
    ("two_q1.spice", "figures.txt", "2 instances of npn13g2 on TP b1 EN VSS"),
])
def test_refused_inputs(tmp_path, netlist, figures, reason):
    result, target = add_wiring(netlist, figures, tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()


def test_room_value_and_coefficient(tmp_path):
    # each resistor holds its value at 27 C and the coefficient that brings it to the bench's 85 C
    result, target = add_wiring("core.spice", "figures.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in target.read_text().splitlines() if line.startswith("Rwiring")}
    gate = lines["Rwiring_wide_gate_p"]
    assert float(gate[3]) == pytest.approx(12.5 / (1 + 0.002 * 58), rel=1e-7, abs=0)
    assert float(gate[4].removeprefix("tc1=")) == pytest.approx(0.002, rel=1e-7, abs=0)
    room = 3.0 / (1 + 0.002 * 58) + 0.25 / (1 + 0.0001 * 58)
    emitter = lines["Rwiring_emitter_q1"]
    assert float(emitter[3]) == pytest.approx(room, rel=1e-7, abs=0)
    assert float(emitter[4].removeprefix("tc1=")) == pytest.approx((3.25 / room - 1) / 58, rel=1e-6, abs=0)
