from pathlib import Path

import pytest

from model import fixtures, netlist

CASES = Path(__file__).resolve().parent / "cases" / "model"
SCHEMATIC = (CASES / "core_schematic.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()

# where each capacitor of core_extracted.spice must land
SORTED = {
    "ports": [("TN", "TP", 1.7558e-14), ("TP", "VSS", 2.02018e-14), ("TN", "VDD", 3.84169e-15)],
    "fixture": [("RANGE", "VSS", 1.20744e-14), ("TP", "B2", 2.20085e-15), ("TN", "xfine.xpair.gn", 1.54286e-15),
                ("CN", "B1", 3.1e-16), ("RANGE", "xswitch.range_b", 6.62037e-15),
                ("TP", "xswitch.range_b", 2.394e-17)],
    "left_out": [("EN", "net_26_975_6_18", 5.83e-18), ("TN", "net_n27_975_6_18", 1.116e-17)],
}


def case_design(text=SCHEMATIC):
    return fixtures.Design("", core_text=text)


def extracted_caps():
    _, body = netlist.subckt(EXTRACTED, "stork_core")
    return netlist.capacitors(body)


def groups(parasitics):
    return {name: [(cap.first, cap.second, cap.farads) for cap in getattr(parasitics, name)] for name in SORTED}


def test_case_design_reads_no_file(monkeypatch):
    def refused(path, *args, **kwargs):
        raise AssertionError(f"{path} was read")

    monkeypatch.setattr(Path, "read_text", refused)
    design = case_design()
    assert design.ports == ["TP", "TN", "EN", "VTUNE", "RANGE", "VBUF", "BUFC", "VDD", "VSS"]
    assert list(design.instances) == ["xpair", "xfine", "xswitch"]
    assert design.core_includes == []
    assert {"core_pair", "varactor_fine", "varactor_pair", "range_switch"} <= set(design.library)


def test_nets_resolve_through_the_instance_path():
    design = case_design()
    names = {"TP": "TP", "tn": "TN", "b2": "B2", "cn": "CN", "vwide": "VWIDE", "xfine_xpair_gp": "xfine.xpair.gp",
             "xfine_xpair_ctrl": "xfine.xpair.ctrl", "xswitch_range_b": "xswitch.range_b"}
    assert {name: design.resolve(name) for name in names} == names
    # floating metal, a block's pin under its instance path, a net its cell lacks, a block the core lacks
    for name in ("net_26_975_6_18", "xfine_vc", "xfine_xpair_gq", "xwide_gp"):
        assert design.resolve(name) is None


def test_capacitors_sorted_by_their_nets():
    assert groups(fixtures.sort_parasitics(case_design(), extracted_caps())) == SORTED


def test_each_capacitor_is_counted_once():
    caps = extracted_caps()
    assert len(caps) == 11
    parasitics = fixtures.sort_parasitics(case_design(), caps)
    placed = [cap.farads for name in SORTED for cap in getattr(parasitics, name)]
    for _, _, farads in caps:
        assert placed.count(farads) == 1
    total = sum(parasitics.total(getattr(parasitics, name)) for name in SORTED)
    assert total == pytest.approx(sum(farads for _, _, farads in caps), rel=1e-12, abs=0)


def test_floating_metal_is_left_out():
    parasitics = fixtures.sort_parasitics(case_design(), extracted_caps())
    assert [(cap.first, cap.second) for cap in parasitics.left_out] == [("EN", "net_26_975_6_18"),
                                                                       ("TN", "net_n27_975_6_18")]
    assert parasitics.total(parasitics.left_out) == pytest.approx(16.99e-18, rel=1e-9, abs=0)
    kept = parasitics.ports + parasitics.fixture
    assert not [cap for cap in kept if cap.first.startswith("net_") or cap.second.startswith("net_")]


def test_port_capacitance_of_the_case():
    # 17.558 fF across the tank and a quarter of 20.2018 and 3.84169 fF to quiet ports
    parasitics = fixtures.sort_parasitics(case_design(), extracted_caps())
    expected = 17.558e-15 + (20.2018e-15 + 3.84169e-15) / 4
    assert fixtures.differential_capacitance(parasitics.ports) == pytest.approx(expected, rel=1e-9, abs=0)


def test_fixture_places_probes_and_capacitors():
    design = case_design()
    parasitics = fixtures.sort_parasitics(design, extracted_caps())
    caps = parasitics.fixture + parasitics.ports
    subckt, probes = fixtures.fixture_subckt(design, caps)
    lines = subckt.splitlines()
    assert probes == ["xpair", "xfine", "parasitic"]
    assert lines[0] == ".subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS"
    assert lines[-1] == ".ends stork_core"
    for probe in probes:
        assert f"vprobe_{probe}_p TP TP_{probe.upper()} 0" in lines
        assert f"vprobe_{probe}_n TN TN_{probe.upper()} 0" in lines
    assert "xpair TP_XPAIR TN_XPAIR B1 B2 CN EN VDD VSS core_pair" in lines
    assert "xfine TP_XFINE TN_XFINE VTUNE VDD VSS varactor_fine" in lines
    assert "xswitch RANGE VTUNE VWIDE VDD VSS range_switch" in lines

    placed = [line.split() for line in lines if line.startswith("cextracted")]
    assert [words[1:3] for words in placed] == [
        ["RANGE", "VSS"], ["TP_XPAIR", "B2"], ["TN_XFINE", "xfine.xpair.gn"], ["CN", "B1"],
        ["RANGE", "xswitch.range_b"], ["TP_PARASITIC", "xswitch.range_b"],
        ["TN_PARASITIC", "TP_PARASITIC"], ["TP_PARASITIC", "VSS"], ["TN_PARASITIC", "VDD"]]
    assert [float(words[3]) for words in placed] == [pytest.approx(cap.farads, rel=1e-6, abs=0) for cap in caps]
    # a capacitor on bare TP or TN would bypass every probe
    assert not [words for words in placed if {"TP", "TN"} & set(words[1:3])]


def test_missing_leaf_cell_fails():
    design = case_design(netlist.without_subckt(SCHEMATIC, "varactor_fine"))
    with pytest.raises(netlist.NetlistError, match="no subcircuit varactor_fine for xfine"):
        fixtures.sort_parasitics(design, extracted_caps())


def test_core_without_its_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit stork_core"):
        case_design(netlist.without_subckt(SCHEMATIC, "stork_core"))


def test_extracted_netlist_without_the_core_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit stork_core"):
        netlist.subckt(netlist.without_subckt(EXTRACTED, "stork_core"), "stork_core")


# the divider tap on the stork level

STORK_WITH_TAP = (CASES / "stork_with_tap.spice").read_text()


def test_tap_reaches_the_tank_through_its_probes():
    lines = fixtures.probed_stork(STORK_WITH_TAP).splitlines()
    assert "vprobe_tap_p TP TP_TAP 0" in lines and "vprobe_tap_n TN TN_TAP 0" in lines
    assert "xdivider TP_TAP TN_TAP DIV32 VDDD VSS prescaler" in lines
    assert "xdivider TP_TAP TN_TAP DIV4P DIV4N VDDD VSS prescaler_front" in lines
    # the core and the tank line stay on the tank nodes themselves
    assert "xcore TP TN EN VTUNE RANGE VBUF BUFC VDD VSS stork_core" in lines
    assert "rline_p TP LINE_P 0.07" in lines


def test_tap_probe_current_is_read_on_the_stork_level():
    assert fixtures.probe_current("tap", "p") == "v.xdut.vprobe_tap_p#branch"
    assert fixtures.probe_current("xpair", "n") == "v.xdut.xcore.vprobe_xpair_n#branch"


def test_stork_without_a_tap_fails():
    text = "\n".join(line for line in STORK_WITH_TAP.splitlines() if not line.startswith("xdivider"))
    with pytest.raises(fixtures.FixtureError, match="no instance of prescaler"):
        fixtures.probed_stork(text)


def test_tap_off_the_tank_fails():
    text = STORK_WITH_TAP.replace("xdivider TP TN DIV32", "xdivider TN TP DIV32")
    with pytest.raises(fixtures.FixtureError, match="does not start on TP and TN"):
        fixtures.probed_stork(text)


def test_holds_reach_every_varactor_pair():
    lines = fixtures.hold_lines(case_design(), 1e-9)
    assert lines[0] == "vhold HOLD 0 pwl(0 1 1e-09 1 1.0001e-09 0)"
    assert "shold_xfine_xpair_ctrl xfine.xpair.ctrl HOLD_XFINE_XPAIR HOLD 0 fixture_hold_reference" in lines
    assert "chold_xfine_xpair HOLD_XFINE_XPAIR 0 1u" in lines
    assert "shold_xfine_xpair_gp xfine.xpair.gp VDD HOLD 0 fixture_hold_gate" in lines
    assert "shold_xfine_xpair_gn xfine.xpair.gn VDD HOLD 0 fixture_hold_gate" in lines
    assert len([line for line in lines if line.startswith("shold_")]) == 3


def test_gates_hold_on_the_supply_their_pair_reaches():
    # varactor_fine given its supply pin ahead of its control pin: the pair's VDD is then VTUNE of the core
    text = SCHEMATIC.replace(".subckt varactor_fine TP TN VC VDD VSS", ".subckt varactor_fine TP TN VDD VC VSS")
    design = case_design(text)
    assert design.port_net("xfine.xpair", "VDD") == "VTUNE"
    assert design.port_net("xfine.xpair", "VC") == "VDD"
    assert design.port_net("xfine", "VDD") == "VTUNE"
    assert "shold_xfine_xpair_gp xfine.xpair.gp VTUNE HOLD 0 fixture_hold_gate" in fixtures.hold_lines(design, 2e-9)


def test_fixture_holds_only_when_released():
    design = case_design()
    plain, _ = fixtures.fixture_subckt(design, [])
    held, _ = fixtures.fixture_subckt(design, [], 1e-9)
    assert "shold" not in plain and "vhold" not in plain
    assert held.splitlines()[2].startswith("vhold HOLD 0 pwl(")
    assert held.count("shold_") == 3


def test_core_without_a_varactor_pair_cannot_hold():
    text = SCHEMATIC.replace("xfine TP TN VTUNE VDD VSS varactor_fine\n", "")
    with pytest.raises(fixtures.FixtureError, match="holds no varactor_pair"):
        fixtures.hold_lines(case_design(text), 1e-9)


def test_pair_without_its_gate_net_cannot_hold():
    text = SCHEMATIC.replace("XRGP VDD GP VSS", "XRGP VDD GQ VSS").replace("XCP TP GP", "XCP TP GQ") \
        .replace("XMP CTRL GP CTRL", "XMP CTRL GQ CTRL")
    with pytest.raises(fixtures.FixtureError, match="varactor_pair has no gp to hold"):
        fixtures.hold_lines(case_design(text), 1e-9)


def test_unknown_instance_path_fails():
    with pytest.raises(netlist.NetlistError, match="no instance xfine.xcoarse"):
        case_design().port_net("xfine.xcoarse", "VDD")


def test_stork_level_without_the_tap_keeps_the_rest():
    lines = fixtures.without_probed(STORK_WITH_TAP).splitlines()
    assert not [line for line in lines if line.startswith("xdivider")]
    assert "xcore TP TN EN VTUNE RANGE VBUF BUFC VDD VSS stork_core" in lines
    assert "rline_p TP LINE_P 0.07" in lines
    assert [line for line in lines if line.startswith(".")] == [
        ".param whole_prescaler=0", ".subckt stork VDD VDDD VSS VTUNE RANGE IREF RFOUT",
        ".if (whole_prescaler == 1)", ".else", ".endif", ".ends stork"]


def test_stork_level_with_no_tap_to_leave_out_fails():
    text = "\n".join(line for line in STORK_WITH_TAP.splitlines() if not line.startswith("xdivider"))
    with pytest.raises(fixtures.FixtureError, match="no instance of prescaler, prescaler_front to leave out"):
        fixtures.without_probed(text)


def test_drive_alone_keeps_the_core_ports():
    lines = fixtures.drive_only_subckt(case_design()).splitlines()
    assert lines == [".subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS",
                     "vdrive TP TN dc 0 ac {ac_drive} sin(0 {amplitude} {frequency})", ".ends stork_core"]


def test_runnable_tasks_leave_out_the_reader():
    assert fixtures.runnable_tasks("3.10 2.95 2.80 6/412 91234\n") == 5
    assert fixtures.runnable_tasks("0.00 0.01 0.05 1/97 12\n") == 0


@pytest.mark.parametrize("text", ["", "0.5 0.4 0.3", "0.5 0.4 0.3 412 91234", "0.5 0.4 0.3 x/412 1"])
def test_garbled_loadavg_fails(text):
    with pytest.raises((fixtures.FixtureError, ValueError)):
        fixtures.runnable_tasks(text)


@pytest.mark.parametrize("idle, decks", [(-3, 1), (0, 1), (1, 2), (2, 3), (7, 3)])
def test_a_pass_splits_over_idle_cores(monkeypatch, idle, decks):
    monkeypatch.setattr(fixtures, "idle_cores", lambda: idle)
    assert fixtures.spare_decks() == decks


def test_each_deck_beyond_the_first_waits_for_an_idle_core(monkeypatch, tmp_path):
    idle = iter([0, 0, 1])
    monkeypatch.setattr(fixtures, "idle_cores", lambda: next(idle))
    monkeypatch.setattr(fixtures, "IDLE_POLL_S", 0)
    monkeypatch.setattr(fixtures, "START_SETTLE_S", 0)
    monkeypatch.setattr(fixtures, "RUNNING", ["a deck of this bench"])
    with open(tmp_path / "log", "w") as log:
        assert fixtures.launch(["true"], tmp_path, log) == 0
    with pytest.raises(StopIteration):
        next(idle)


# a deck whose step fails runs once more without klu and with its transients a little longer

DECK = """STORK model: a deck
.options klu
.control
tran 2e-12 2.50067e-09 1.5e-09 2e-12
wrdata first_wide_0p20_a0.txt vdiff
tran 1.5e-12 7e-09 6e-09 1.5e-12
.endc
.end
"""


def test_retry_deck_drops_klu_and_moves_each_end():
    lines = fixtures.retry_deck(DECK).splitlines()
    assert ".options klu" not in lines
    assert lines[2] == "tran 2e-12 " + f"{2.50067e-09 + fixtures.RETRY_STOP_SHARE * 2e-12:.6g}" + " 1.5e-09 2e-12"
    assert lines[4] == "tran 1.5e-12 " + f"{7e-09 + fixtures.RETRY_STOP_SHARE * 1.5e-12:.6g}" + " 6e-09 1.5e-12"
    assert float(lines[2].split()[2]) > 2.50067e-09 and float(lines[2].split()[2]) < 2.50067e-09 + 1e-12
    assert lines[3] == "wrdata first_wide_0p20_a0.txt vdiff"
    assert lines[0] == "STORK model: a deck" and lines[-1] == ".end"


def fake_runs(monkeypatch, logs):
    # each run writes the next log text and gives the next exit code
    runs = []

    def launch(command, cwd, log):
        text, code = logs[len(runs)]
        runs.append((command[-1], (Path(cwd) / command[-1]).read_text()))
        log.write(text)
        return code

    monkeypatch.setattr(fixtures, "launch", launch)
    return runs


def test_step_failure_is_retried(tmp_path, monkeypatch):
    deck = tmp_path / "first_0.sp"
    deck.write_text(DECK)
    runs = fake_runs(monkeypatch, [("doAnalyses: TRAN:  Timestep too small; time = 2.50067e-09\n", 1), ("ok\n", 0)])
    fixtures.start_ngspice(deck, tmp_path / "first_0.log")()
    assert [name for name, _ in runs] == ["first_0.sp", "first_0_retry.sp"]
    assert ".options klu" not in runs[1][1]
    assert (tmp_path / "first_0_retry.log").read_text() == "ok\n"


def test_second_step_failure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "oscillator_wide.sp"
    deck.write_text(DECK)
    fake_runs(monkeypatch, [("Error: Transient op failed, timestep too small\n", 1),
                            ("Error: Transient op failed, timestep too small\n", 1)])
    with pytest.raises(fixtures.FixtureError, match="oscillator_wide_retry.sp: Error: Transient op failed"):
        fixtures.start_ngspice(deck, tmp_path / "oscillator_wide.log")()


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    deck = tmp_path / "tail.sp"
    deck.write_text(DECK)
    runs = fake_runs(monkeypatch, [("Error: unable to find definition of model xyz\n", 1), ("ok\n", 0)])
    with pytest.raises(fixtures.FixtureError, match="tail.sp: Error: unable to find definition"):
        fixtures.start_ngspice(deck, tmp_path / "tail.log")()
    assert len(runs) == 1


def test_clean_run_is_not_retried(tmp_path, monkeypatch):
    deck = tmp_path / "tap0_0.sp"
    deck.write_text(DECK)
    runs = fake_runs(monkeypatch, [("ok\n", 0)])
    fixtures.start_ngspice(deck, tmp_path / "tap0_0.log")()
    assert len(runs) == 1 and not (tmp_path / "tap0_0_retry.sp").exists()
