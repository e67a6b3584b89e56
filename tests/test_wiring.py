import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wiring  # noqa: E402

import klayout.db as db  # noqa: E402

HOT = 1.0 + 3500e-6 * (wiring.HOT_C - wiring.ROOM_C)


def write_gds(path, shapes, instances=()):
    # shapes: layer name -> boxes in um; instances: (name, shapes) placed as named subcells
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(wiring.CELL)

    def paint(cell, boxes_by_layer):
        for layer, boxes in boxes_by_layer.items():
            index = layout.layer(*wiring.LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))

    paint(top, shapes)
    for name, inner in instances:
        cell = layout.create_cell(f"cell_{name}")
        paint(cell, inner)
        instance = top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        instance.set_property(61, name)
    layout.write(str(path))
    return path


def strip_layout(tmp_path, length=10.0, width=1.0, layer="m2"):
    return wiring.Layout(str(write_gds(tmp_path / "strip.gds", {layer: [(0, 0, length, width)]})))


def drive(layout, first, second, temperature=wiring.HOT_C, current=1e-3):
    network = wiring.Network(layout, first + second)
    resistance, voltages = network.drive(list(range(len(first))), list(range(len(first), len(first) + len(second))),
                                         temperature)
    return resistance, network.worst_cut(voltages, current)


def box(layout, x1, y1, x2, y2):
    return layout.um_box(x1, y1, x2, y2)


# sheet resistance

def test_strip_counts_its_squares(tmp_path):
    layout = strip_layout(tmp_path)
    ends = [wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 1)), wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 1))]
    resistance, _ = drive(layout, ends[0], ends[1])
    assert resistance == pytest.approx(9.0 * 0.088 * HOT, rel=2e-3, abs=0)


def test_strip_at_room_temperature(tmp_path):
    layout = strip_layout(tmp_path)
    ends = [wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 1)), wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 1))]
    resistance, _ = drive(layout, ends[0], ends[1], temperature=wiring.ROOM_C)
    assert resistance == pytest.approx(9.0 * 0.088, rel=2e-3, abs=0)


def test_wider_strip_halves(tmp_path):
    layout = strip_layout(tmp_path, width=2.0)
    ends = [wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 2)), wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 2))]
    resistance, _ = drive(layout, ends[0], ends[1])
    assert resistance == pytest.approx(4.5 * 0.088 * HOT, rel=2e-3, abs=0)


def test_sheet_resistance_of_each_metal():
    assert wiring.sheet_resistance("m1", wiring.ROOM_C) == pytest.approx(0.110, rel=1e-9, abs=0)
    assert wiring.sheet_resistance("tm2", wiring.HOT_C) == pytest.approx(0.011 * (1 + 3800e-6 * 58), rel=1e-9, abs=0)


# cuts

def via_layout(tmp_path, cuts):
    # pads of 2 x 2 um with a row of cuts, each pad's terminal over the cuts
    pads = {"m1": [(0, 0, 2, 2)], "m2": [(0, 0, 2, 2)],
            "v1": [(0.2 + 0.41 * index, 0.9, 0.39 + 0.41 * index, 1.09) for index in range(cuts)]}
    layout = wiring.Layout(str(write_gds(tmp_path / "via.gds", pads)))
    over = box(layout, 0, 0.5, 2, 1.5)
    return layout, wiring.area(layout, "m1", over), wiring.area(layout, "m2", over)


def test_cuts_in_parallel(tmp_path):
    layout, bottom, top = via_layout(tmp_path, 4)
    resistance, (ratio, cut, through, rating) = drive(layout, bottom, top, current=1e-3)
    assert resistance == pytest.approx(9.0 / 4, rel=1e-2, abs=0)
    assert cut == "v1"
    assert through == pytest.approx(0.25e-3, rel=2e-2, abs=0)
    assert ratio == pytest.approx(0.25e-3 / 0.4e-3, rel=2e-2, abs=0)
    assert rating == pytest.approx(0.4e-3, rel=1e-9, abs=0)


def test_one_cut_carries_it_all(tmp_path):
    layout, bottom, top = via_layout(tmp_path, 1)
    resistance, (ratio, _, through, _) = drive(layout, bottom, top, current=1e-3)
    assert resistance == pytest.approx(9.0, rel=1e-2, abs=0)
    assert through == pytest.approx(1e-3, rel=1e-3, abs=0)
    assert ratio == pytest.approx(2.5, rel=1e-3, abs=0)


# current shares

def test_weights_split_the_current(tmp_path):
    # in at the left end, out at the middle and the right end: the second half carries the far share alone
    layout = strip_layout(tmp_path)
    square = 0.088 * HOT
    source = wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 1))
    middle = wiring.area(layout, "m2", box(layout, 5.0, 0, 5.5, 1))[0]
    end = wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 1))[0]
    resistance, _ = drive(layout, source, [middle, end])
    assert resistance == pytest.approx((4.5 + 0.25 * 4.0) * square, rel=3e-3, abs=0)
    middle.weight, end.weight = 1.0, 3.0
    resistance, _ = drive(layout, source, [middle, end])
    assert resistance == pytest.approx((4.5 + 0.5625 * 4.0) * square, rel=3e-3, abs=0)
    middle.weight, end.weight = 3.0, 1.0
    resistance, _ = drive(layout, source, [middle, end])
    assert resistance == pytest.approx((4.5 + 0.0625 * 4.0) * square, rel=3e-3, abs=0)


def test_both_ends_needed(tmp_path):
    layout = strip_layout(tmp_path)
    source = wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 1))
    network = wiring.Network(layout, source + wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 1)))
    with pytest.raises(wiring.WiringError):
        network.drive([0], [])


def test_terminals_on_two_nets_fail(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"m2": [(0, 0, 4, 1), (5, 0, 9, 1)]})
    layout = wiring.Layout(str(path))
    with pytest.raises(wiring.WiringError, match="another net"):
        wiring.Network(layout, wiring.area(layout, "m2", box(layout, 0, 0, 1, 1))
                       + wiring.area(layout, "m2", box(layout, 8, 0, 9, 1)))


def test_empty_terminal_fails(tmp_path):
    layout = strip_layout(tmp_path)
    with pytest.raises(wiring.WiringError):
        wiring.area(layout, "m3", box(layout, 0, 0, 1, 1))


# device terminals

def test_channels_and_diffusions(tmp_path):
    # two fingers sharing a drain: the outer sources take half a channel's current, the drain a whole one
    shapes = {"activ": [(0, 0, 3.0, 2)], "poly": [(0.8, -0.3, 1.05, 2.3), (1.95, -0.3, 2.2, 2.3)]}
    path = write_gds(tmp_path / "mos.gds", {}, [("xpair", shapes)])
    layout = wiring.Layout(str(path))
    assert len(wiring.gates(layout, layout.box("xpair"))) == 2
    weights = sorted(terminal.weight for terminal in wiring.diffusions(layout, layout.box("xpair")))
    assert weights == [0.5, 0.5, 1.0]


def test_plate_terminals(tmp_path):
    shapes = {"m5": [(0, 0, 10, 10)], "mim": [(1, 1, 9, 9)]}
    path = write_gds(tmp_path / "cap.gds", {}, [("xcap", shapes)])
    layout = wiring.Layout(str(path))
    top = wiring.plate(layout, layout.box("xcap"), top=True)[0]
    bottom = wiring.plate(layout, layout.box("xcap"), top=False)[0]
    assert top.layer == "mim" and bottom.layer == "m5"
    assert top.polygons[0].bbox() == layout.um_box(1, 1, 9, 9)
    with pytest.raises(wiring.WiringError):
        wiring.plate(layout, layout.um_box(20, 20, 30, 30), top=True)


def test_emitter_path_is_halved(tmp_path):
    # two one-emitter cells, each with its metal1 and a metal2 bar over one via1, joined by a metal2
    # strip of 200 squares
    def cell(x):
        return {"emitter": [(x, 0, x + 0.07, 0.9)], "m1": [(x - 0.3, -0.05, x + 0.37, 0.95)],
                "m2": [(x - 0.3, -0.05, x + 0.37, 0.95)], "v1": [(x - 0.06, 0.355, x + 0.13, 0.545)]}
    path = write_gds(tmp_path / "pair.gds", {"m2": [(0.37, 0.4, 20.4, 0.5)]}, [("xq1", cell(0.0)), ("xq2", cell(20.7))])
    layout = wiring.Layout(str(path))
    figures, _ = wiring.emitter_figures(layout)
    network = wiring.Network(layout, wiring.emitter_bars(layout, layout.box("xq1"))
                             + wiring.emitter_bars(layout, layout.box("xq2")))
    whole, _ = network.drive([0], [1])
    assert figures["emitter_ohm"] == pytest.approx(whole / 2.0, rel=1e-9, abs=0)
    assert figures["emitter_ohm"] == pytest.approx(100.0 * 0.088 * HOT, rel=0.05, abs=0)
    assert figures["emitter_cell_ohm"] == pytest.approx(9.0, rel=0.1, abs=0)


# picking the worst

def test_worst_in_both_orders():
    assert wiring.worst({"a": 0.3, "b": 0.7}, ["a", "b"]) == 0.7
    assert wiring.worst({"a": 0.7, "b": 0.3}, ["a", "b"]) == 0.7


# solvers

def random_network(size, seed=5):
    generator = np.random.default_rng(seed)
    edges = [(node, node + 1) for node in range(size - 1)]
    edges += [tuple(generator.choice(size, 2, replace=False)) for _ in range(2 * size)]
    first = np.array([edge[0] for edge in edges])
    second = np.array([edge[1] for edge in edges])
    conductance = generator.uniform(0.1, 100.0, len(edges))
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    return rows, columns, values


def test_solver_against_dense():
    size = 400
    rows, columns, values = random_network(size)
    injected = np.zeros(size)
    injected[3], injected[250] = 1.0, -1.0
    voltages = wiring.solve((rows, columns, values), size, injected, fixed=250)
    matrix = np.zeros((size, size))
    np.add.at(matrix, (rows, columns), values)
    keep = np.arange(size) != 250
    expected = np.zeros(size)
    expected[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], injected[keep])
    assert voltages[250] == 0.0
    assert np.allclose(voltages, expected, rtol=0, atol=1e-9 * np.abs(expected).max())


def test_disconnected_network_fails():
    rows, columns, values = random_network(10)
    size = 12
    injected = np.zeros(size)
    injected[0], injected[11] = 1.0, -1.0
    with pytest.raises(wiring.WiringError):
        wiring.solve((rows, columns, values), size, injected, fixed=0)


# inputs

def test_regions_read(tmp_path):
    path = tmp_path / "core.regions"
    path.write_text("line_tp tm2 -44.1 35.0 -7.05 37.0\n")
    assert wiring.read_regions(str(path)) == {"line_tp": ("tm2", [-44.1, 35.0, -7.05, 37.0])}


@pytest.mark.parametrize("text", ["line_tp tm2 -44.1 35.0 -7.05\n", "line_tp tm2 -44.1 3x.0 -7.05 37.0\n",
                                  "line_tp m9 -44.1 35.0 -7.05 37.0\n", "line_tp tm2 nan 35.0 -7.05 37.0\n",
                                  "line_tp tm2 0 0 1 1\nline_tp tm2 0 0 1 1\n"])
def test_garbled_regions_fail(tmp_path, text):
    path = tmp_path / "core.regions"
    path.write_text(text)
    with pytest.raises(wiring.WiringError):
        wiring.read_regions(str(path))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.read_regions(str(tmp_path / "none.regions"))
    with pytest.raises(wiring.WiringError):
        wiring.Layout(str(tmp_path / "none.gds"))
    other = write_gds(tmp_path / "other.gds", {"m2": [(0, 0, 1, 1)]})
    with pytest.raises(wiring.WiringError):
        wiring.Layout(str(other), cell="nocell")
    assert wiring.main([str(tmp_path / "none.gds"), str(tmp_path / "none.regions")]) == 1


def test_unknown_instance_fails(tmp_path):
    layout = strip_layout(tmp_path)
    with pytest.raises(wiring.WiringError):
        layout.box("xq1")


def test_non_finite_figure_fails():
    with pytest.raises(wiring.WiringError):
        wiring.print_figures({"bridge_ohm": math.nan})


def test_lumped_array_keeps_its_resistance(tmp_path, monkeypatch):
    # a 4 x 4 array under pads fed from opposite ends, cut by cut and lumped over tiles
    cuts = [(0.6 + 0.41 * i, 0.6 + 0.41 * j, 0.79 + 0.41 * i, 0.79 + 0.41 * j) for i in range(4) for j in range(4)]
    path = write_gds(tmp_path / "array.gds", {"m1": [(0, 0, 2.6, 12)], "m2": [(0, -10, 2.6, 2.6)], "v1": cuts})
    layout = wiring.Layout(str(path))
    ends = wiring.area(layout, "m1", box(layout, 0, 11, 2.6, 12)) + wiring.area(layout, "m2", box(layout, 0, -10, 2.6, -9))
    results = {}
    for tile in (1e-3, 1.0):
        monkeypatch.setattr(wiring.lump_cuts, "__defaults__", (tile,))
        network = wiring.Network(layout, ends)
        resistance, voltages = network.drive([0], [1])
        elements = sum(1 for first, second, _ in network.elements
                       if {network.node_layer[first], network.node_layer[second]} == {"m1", "m2"})
        results[tile] = (resistance, network.worst_cut(voltages, 16e-3), elements)
    separate, lumped = results[1e-3], results[1.0]
    assert separate[2] == 16 and lumped[2] == 4
    assert lumped[0] == pytest.approx(separate[0], rel=0.02, abs=0)
    assert lumped[1][2] == pytest.approx(1e-3, rel=0.1, abs=0)
    assert separate[1][2] == pytest.approx(1e-3, rel=0.3, abs=0)


def test_path_coefficients(tmp_path):
    # a metal2 strip follows metal2's coefficient, a cut keeps its value
    layout = strip_layout(tmp_path)
    ends = wiring.area(layout, "m2", box(layout, 0, 0, 0.5, 1)), wiring.area(layout, "m2", box(layout, 9.5, 0, 10, 1))
    strip = wiring.Path(layout, *ends, 1e-3)
    assert strip.ohm == pytest.approx(9.0 * 0.088 * HOT, rel=2e-3, abs=0)
    assert strip.coefficient == pytest.approx(3500e-6, rel=1e-3, abs=0)
    (tmp_path / "via").mkdir()
    via, bottom, top = via_layout(tmp_path / "via", 1)
    cut = wiring.Path(via, bottom, top, 1e-3)
    assert abs(cut.coefficient) < 0.1 * 3500e-6
    figures, cuts = {}, []
    strip.record(figures, cuts, "strip")
    assert figures["strip_ohm"] == strip.ohm and figures["strip_tc_ppm"] == pytest.approx(3500, rel=1e-3, abs=0)
    assert cuts == [("strip", strip.cut)]


def test_junctions_of_each_half(tmp_path):
    # one finger each side of the axis in both pairs, the right one twice as tall
    def pair(scale, y):
        return {"activ": [(-3.0, y, -1.0, y + scale), (1.0, y, 3.0, y + 2.0 * scale)],
                "poly": [(-2.125, y - 0.3, -1.875, y + 2.0 * scale + 0.3), (1.875, y - 0.3, 2.125, y + 2.0 * scale + 0.3)]}
    path = write_gds(tmp_path / "pairs.gds", {}, [("xwide", pair(1.0, 0.0)), ("xfine", pair(2.0, 10.0))])
    layout = wiring.Layout(str(path))
    figures = wiring.junction_figures(layout)
    assert figures["wide_p_junction_um2"] == pytest.approx(2 * 0.875 * 1.0, rel=1e-6, abs=0)
    assert figures["wide_n_junction_um2"] == pytest.approx(2 * 0.875 * 2.0, rel=1e-6, abs=0)
    assert figures["fine_p_junction_um2"] == pytest.approx(2 * 0.875 * 2.0, rel=1e-6, abs=0)
    assert figures["fine_n_junction_um2"] == pytest.approx(2 * 0.875 * 4.0, rel=1e-6, abs=0)
    assert figures["wide_p_junction_perimeter_um"] == pytest.approx(2 * 2 * (0.875 + 1.0), rel=1e-6, abs=0)
    assert figures["fine_n_junction_perimeter_um"] == pytest.approx(2 * 2 * (0.875 + 4.0), rel=1e-6, abs=0)
