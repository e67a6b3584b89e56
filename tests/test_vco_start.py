# the vco benches start newton from benches/vco_start.spice, which names the hbts of the simulated
# core by the names that the extraction gives them; ngspice only warns of a nodeset on a node that
# is gone and then starts from its default, so every hbt of the core must have its start, and no
# start may name a device that the core does not hold
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
START = ROOT / "benches" / "vco_start.spice"
CORE = ROOT / "build" / "merged" / "stork_core.spice"
CORE_NODE = re.compile(r"v\(xdut\.xcore\.([^.()\s]+)\.t\)", re.IGNORECASE)


def core_hbts(text):
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].lower() == "npn13g2":
            names.add(fields[0].lower())
    return names


def started_hbts(text):
    return {name.lower() for name in CORE_NODE.findall(text)}


def test_known_names_are_read():
    core = "\n".join(["* a core", "Xpair_XQ1 TP b1 e VSS npn13g2 nx=4", "X7 c b e VSS npn13g2 nx=8",
                      "Xmerged1 d g s b sg13_lv_nmos w=1u l=1u", "R1 a b 1"])
    assert core_hbts(core) == {"xpair_xq1", "x7"}
    start = ".nodeset v(xdut.xcore.xpair_xq1.t)=4.5 v(xdut.en)=0.4 v(xdut.xcore.X7.t)=8 v(xdut.xbias.xqb.t)=8"
    assert started_hbts(start) == {"xpair_xq1", "x7"}


def test_every_core_hbt_has_its_start():
    assert CORE.exists(), f"{CORE} is missing: make extracted builds it"
    hbts = core_hbts(CORE.read_text())
    # Q1, Q2 and the buffer's two cells
    assert len(hbts) == 4, sorted(hbts)
    assert started_hbts(START.read_text()) == hbts
