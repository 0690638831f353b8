# Grid refinement tests
import math

import pytest

from ketline.characterise import arcs as combinational
from ketline.characterise.arcs import QUANTITIES, characterise_arc, interpolation_errors, worst_by_quantity
from ketline.characterise.table import allowed, bilinear, geometric


class Spec:
    label = "A->Y"
    timing_type = "combinational"


class FakeBench:
    """Stands in for the ngspice bench with smooth made-up delays, in ns."""

    def __init__(self, curvature=0.0, kink=None, load_curvature=0.0, cross=0.0):
        self.spec = Spec()
        self.tables = QUANTITIES
        self.results = {}
        self.transients = 0
        self.curvature = curvature
        self.kink = kink
        self.load_curvature = load_curvature
        self.cross = cross

    def value(self, slew, load, offset):
        delay = 0.02 + 0.4 * slew + 4.0 * load + self.curvature * 0.1 * slew * slew + offset
        delay += self.load_curvature * load * load + self.cross * slew * slew * load * load
        if self.kink and slew > self.kink:
            delay += 5.0 * (slew - self.kink)
        return delay

    def simulate(self, slews, loads):
        for slew in slews:
            fresh = [load for load in loads if (slew, load) not in self.results]
            if fresh:
                self.transients += 1
            for load in fresh:
                self.results[(slew, load)] = {q: self.value(slew, load, 0.001 * k) for k, q in enumerate(QUANTITIES)}

    def table(self, index_1, index_2, quantity):
        return [[self.results[(s, c)][quantity] for c in index_2] for s in index_1]

    def drive_resistance(self):
        self.resistance = 1000.0
        return self.resistance

    def load_index(self):
        return geometric(0.0005, 0.1, 7)


def quiet(message):
    pass


def test_refinement_adds_points_until_the_midpoints_hold():
    bench = FakeBench(curvature=3.0)
    result = characterise_arc(bench, log=quiet)
    assert len(result.index_1) > 7 and len(result.index_2) == 7
    assert result.rounds > 1
    assert not result.misses
    rows = interpolation_errors(bench, result.index_1, result.index_2)
    assert rows and max(row[0] for row in rows) <= 1


def test_a_plane_keeps_its_grid():
    bench = FakeBench()
    result = characterise_arc(bench, log=quiet)
    assert (len(result.index_1), len(result.index_2)) == (7, 7)
    assert result.rounds == 1 and not result.misses


def test_rounds_run_out_and_the_misses_are_measured(monkeypatch):
    monkeypatch.setattr(combinational, "ROUNDS", 1)
    bench = FakeBench(kink=0.3)
    result = characterise_arc(bench, log=quiet)
    assert result.misses
    for quantity, slew, load, table_value, measured in result.misses:
        assert abs(table_value - measured) > allowed(measured)
        assert slew not in result.index_1 or load not in result.index_2


def planted(shares):
    """A two by two grid with made-up midpoints that miss the plane by the given shares of the 5 % bound."""
    bench = FakeBench()
    index_1, index_2 = [0.1, 1.0], [0.01, 0.1]
    bench.simulate(index_1, index_2)
    points = ((0.3162, 0.01), (0.3162, 0.1))
    for point, share in zip(points, shares):
        entry = {}
        for quantity in QUANTITIES:
            table_value = bilinear(index_1, index_2, bench.table(index_1, index_2, quantity), *point)
            # Every planted value lies above 40 ps, where 5 % is the bound
            entry[quantity] = table_value / (1 + 0.05 * share)
        bench.results[point] = entry
    return bench, index_1, index_2


def test_interpolation_error_is_a_share_of_the_bound():
    bench, index_1, index_2 = planted((0.7, 0.0))
    rows = [row for row in interpolation_errors(bench, index_1, index_2) if row[2] == 0.01]
    assert len(rows) == len(QUANTITIES)
    for ratio, slew, load, quantity, table_value, measured in rows:
        assert measured > 0.04
        assert (table_value - measured) / measured == pytest.approx(0.7 * 0.05)
        assert ratio == pytest.approx(0.7)


@pytest.mark.parametrize("shares", [(0.4, 0.8), (0.8, 0.4)])
def test_worst_is_the_largest_in_either_order(shares):
    bench, index_1, index_2 = planted(shares)
    worst = worst_by_quantity(interpolation_errors(bench, index_1, index_2))
    for quantity in QUANTITIES:
        ratio, slew, load, table_value, measured = worst[quantity]
        assert ratio == pytest.approx(0.8)
        assert load == (0.01 if shares[0] > shares[1] else 0.1)


@pytest.mark.parametrize("share, missed", [(0.995, False), (1.005, True)])
def test_a_share_just_past_the_bound_is_a_miss(monkeypatch, share, missed):
    monkeypatch.setattr(combinational, "ROUNDS", 0)
    bench, index_1, index_2 = planted((share, 0.0))
    bench.load_index = lambda: index_2
    monkeypatch.setattr(combinational, "geometric", lambda *args: index_1)
    result = characterise_arc(bench, log=quiet)
    assert bool(result.misses) is missed


def test_a_disable_table_splits_only_its_slew_axis():
    bench = FakeBench(curvature=3.0)
    bench.spec.timing_type = "three_state_disable"
    try:
        result = characterise_arc(bench, log=quiet)
    finally:
        bench.spec.timing_type = "combinational"
    assert len(result.index_1) > 7 and len(result.index_2) == 7


def test_a_table_bent_along_the_loads_splits_only_the_loads():
    bench = FakeBench(load_curvature=400.0)
    result = characterise_arc(bench, log=quiet)
    print(f"{len(result.index_1)} slews, {len(result.index_2)} loads, {result.rounds} rounds, {bench.transients} transients")
    assert len(result.index_1) == 7 and len(result.index_2) > 7 and result.rounds > 1
    assert not result.misses


# Which axis a miss splits, in the last interval of both axes of a table whose corners all differ
INDEX_1, INDEX_2 = [0.05, 0.1, 1.0], [0.005, 0.01, 0.1]
POINT = (0.3162, 0.03162)


def simulated(bench):
    bench.simulate(INDEX_1 + [POINT[0]], INDEX_2 + [POINT[1]])
    return bench


@pytest.mark.parametrize(
    "bench, expected",
    [
        (FakeBench(load_curvature=20.0), (False, True)),
        (FakeBench(curvature=3.0), (True, False)),
        # Neither line alone misses, but the bilinear value does, so both axes split
        (FakeBench(cross=30.0), (True, True)),
    ],
)
def test_a_miss_splits_the_axis_whose_own_line_misses(bench, expected):
    simulated(bench)
    assert combinational.split_axes(bench, INDEX_1, INDEX_2, *POINT, "cell_rise", combinational.REFINE_SHARE) == expected
    if expected == (True, True):
        rows = interpolation_errors(bench, INDEX_1, INDEX_2, combinational.REFINE_SHARE)
        assert any(row[0] > 1 and row[1:3] == POINT for row in rows)


def test_a_point_on_a_grid_line_splits_only_the_other_axis():
    bench = simulated(FakeBench(load_curvature=20.0))
    assert combinational.split_axes(bench, INDEX_1, INDEX_2, 0.1, POINT[1], "cell_rise", 0.6) == (False, True)
    assert combinational.split_axes(bench, INDEX_1, INDEX_2, POINT[0], 0.01, "cell_rise", 0.6) == (True, False)


def test_a_point_whose_neighbour_was_not_run_splits_both():
    bench = simulated(FakeBench(load_curvature=20.0))
    del bench.results[(POINT[0], 0.1)]
    assert combinational.split_axes(bench, INDEX_1, INDEX_2, *POINT, "cell_rise", 0.6) == (True, True)


@pytest.mark.parametrize("ratio, expected", [(1.005, (False, True)), (0.995, (True, True))])
def test_the_load_line_splits_alone_only_just_past_the_share(ratio, expected):
    # The load line misses by K (lerp(c^2) - c^2) at the point; pick K for that miss to be `ratio` of the share of 5 %
    share = 0.6
    low, high = 0.01, 0.1
    slew, load = POINT
    lerp = low * low + (high * high - low * low) * (load - low) / (high - low)
    plane = FakeBench().value(slew, load, 0.0)
    k = ratio * 0.05 * share * plane / (lerp - load * load - ratio * 0.05 * share * load * load)
    bench = simulated(FakeBench(load_curvature=k))
    assert combinational.split_axes(bench, INDEX_1, INDEX_2, *POINT, "cell_rise", share) == expected
