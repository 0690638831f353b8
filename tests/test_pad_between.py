# Pad tables between grid points
import pytest

from ketline.pad import between, kitcheck

SLEWS = [0.05, 0.5, 1.5]
LOADS = [2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 120.0]


def tables(offset=0.0):
    # A plane in slew and load, whose corners all differ, so interpolation is exact
    return {
        quantity: (SLEWS, LOADS, [[1.0 + position + 0.4 * slew + 0.05 * load + offset for load in LOADS] for slew in SLEWS])
        for position, quantity in enumerate(kitcheck.QUANTITIES)
    }


def plane(quantity, slew, load):
    return 1.0 + kitcheck.QUANTITIES.index(quantity) + 0.4 * slew + 0.05 * load


def measured(factor=1.0, shift=0.0, only=None):
    found = []
    for slew, load in between.points(SLEWS, LOADS):
        point = {"slew_ns": slew, "load_pf": load}
        for quantity in kitcheck.QUANTITIES:
            value = plane(quantity, slew, load)
            point[quantity] = value * factor + shift if only in (None, quantity) else value
        found.append(point)
    return found


def test_the_points_lie_off_the_grid_in_the_first_middle_and_last_intervals():
    chosen = between.points(SLEWS, LOADS)
    print(chosen)
    assert chosen == [(0.275, 12.0), (1.0, 92.0)]
    for slew, load in chosen:
        assert slew not in SLEWS and load not in LOADS


def test_an_exact_table_has_no_error():
    entries = between.compare(tables(), measured())
    assert len(entries) == 8 and max(entry["share_of_limit"] for entry in entries) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, passes", [(1 / 1.0495, True), (1 / 1.0505, False), (1 / 0.9505, True), (1 / 0.9495, False)])
def test_the_five_per_cent_bound_in_both_senses(factor, passes):
    # ngspice scaled so that the table misses it by just under or just over 5 %, high and low
    entries = between.compare(tables(), measured(factor=factor, only="cell_fall"))
    worst = between.worst(entries)
    print(worst)
    assert worst["quantity"] == "cell_fall"
    assert (worst["share_of_limit"] <= 1.0) == passes


def test_the_two_ps_floor_holds_for_small_values():
    small = {quantity: (SLEWS, LOADS, [[0.01 for _ in LOADS] for _ in SLEWS]) for quantity in kitcheck.QUANTITIES}
    points = [{"slew_ns": slew, "load_pf": load, **{quantity: 0.01 + 0.0019 for quantity in kitcheck.QUANTITIES}} for slew, load in between.points(SLEWS, LOADS)]
    assert between.worst(between.compare(small, points))["share_of_limit"] < 1.0
    points = [{**point, "rise_transition": 0.01 + 0.0021} for point in points]
    assert between.worst(between.compare(small, points))["share_of_limit"] > 1.0


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_is_picked_in_either_order(order):
    low = {"share_of_limit": 0.2, "quantity": "cell_rise"}
    high = {"share_of_limit": 0.9, "quantity": "cell_fall"}
    assert between.worst([low, high] if order else [high, low])["quantity"] == "cell_fall"


def test_a_missing_or_garbled_value_fails():
    points = measured()
    del points[0]["cell_rise"]
    with pytest.raises(between.BetweenError, match="cell_rise"):
        between.compare(tables(), points)
    points = measured()
    points[1]["fall_transition"] = float("nan")
    with pytest.raises(between.BetweenError, match="fall_transition"):
        between.compare(tables(), points)
    with pytest.raises(between.BetweenError):
        between.compare(tables(), [])
    with pytest.raises(between.BetweenError):
        between.points([0.1], LOADS)


def test_a_mode_that_misses_between_grid_points_is_named():
    from ketline.pad import run

    good = between.compare(tables(), measured())
    bad = between.compare(tables(), measured(factor=1 / 1.06, only="rise_transition"))
    record = {"modes": [{"name": "DM=110", "between": good}, {"name": "DM=010", "between": bad}]}
    misses = run.between_misses(record)
    print(misses)
    assert [name for name, _ in misses] == ["DM=010"] and misses[0][1]["quantity"] == "rise_transition"
