import pytest

from model import bench, fixtures, oscillator

POINTS = [("wide", 0.2), ("wide", 1.0), ("fine", 0.6)]


def solutions():
    carriers = {("wide", 0.2): 24.1e9, ("wide", 1.0): 23.5e9, ("fine", 0.6): 24.2e9}
    return {point: oscillator.Solution(carrier / 2, 0.9) for point, carrier in carriers.items()}


def transistors():
    # returned in another order than the points, as the decks of the two ranges finish
    return {("fine", 0.6): 24.25e9, ("wide", 1.0): 23.9e9, ("wide", 0.2): 24.0e9}


EXPECTED = [("wide_0p20", 24.1e9, 24.0e9), ("wide_1p00", 23.5e9, 23.9e9), ("fine_0p60", 24.2e9, 24.25e9)]


def test_pairs_keep_model_and_transistor_of_each_point():
    assert bench.paired(POINTS, solutions(), transistors()) == EXPECTED
    assert bench.paired(POINTS[::-1], solutions(), transistors()) == EXPECTED[::-1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_pairs_in_both_orders(order):
    # the model reads high at 0.2 V and low at 1.0 V: 0.1 GHz over 24.0 against 0.4 GHz over 23.9
    wide = [point for point in POINTS if point[0] == "wide"][::order]
    error, tag = oscillator.worst_error(bench.paired(wide, solutions(), transistors()))
    assert tag == "wide_1p00"
    assert error == pytest.approx(100 * 0.4 / 23.9, rel=1e-9, abs=0)


def test_point_without_a_solution_fails():
    given = solutions()
    del given[("fine", 0.6)]
    with pytest.raises(oscillator.SolveError, match="fine range, VTUNE 0.6 V has no model solution"):
        bench.paired(POINTS, given, transistors())


def test_point_without_a_transistor_carrier_fails():
    measured = transistors()
    del measured[("wide", 1.0)]
    with pytest.raises(fixtures.FixtureError, match="wide range, VTUNE 1 V has no transistor carrier"):
        bench.paired(POINTS, solutions(), measured)
