# Pad transient settings
import math

import pytest

from ketline import corners
from ketline.pad import bench, run, settings, tasks
from ketline.spice.cache import NoCache

KEY = ("arc", "slew 0.5 ns load 15 pF", "cell_rise")


def values(**changes):
    base = {KEY: 4.0, ("arc", "slew 0.5 ns load 15 pF", "cell_fall"): 5.0, ("tau", "rise into 50 ohm", "tau_ns"): 3.8}
    base.update(changes)
    return base


# Relative move
def test_a_move_is_the_candidate_less_the_reference_over_the_reference():
    # 4.0 ns to 4.05 ns is +1.25 %; 4.0 ns to 3.95 ns is -1.25 %
    rows = settings.moves(values(), {**values(), KEY: 4.05})
    assert [row["move_pct"] for row in rows if (row["bench"], row["item"], row["quantity"]) == KEY] == [pytest.approx(1.25)]
    rows = settings.moves({**values(), KEY: 4.05}, values())
    assert [row["move_pct"] for row in rows if (row["bench"], row["item"], row["quantity"]) == KEY] == [pytest.approx(-1.2345679)]


@pytest.mark.parametrize("candidate, within", [(4.0399, True), (4.0401, False), (3.9601, True), (3.9599, False)])
def test_the_limit_holds_at_one_per_cent_and_fails_just_past_it(candidate, within):
    rows = settings.moves(values(), {**values(), KEY: candidate})
    assert settings.adopted(rows, ["arc", "tau"]) == {"arc": within, "tau": True}


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_the_worst_move_is_found_in_either_order(order):
    moved = {KEY: 4.02, ("arc", "slew 0.5 ns load 15 pF", "cell_fall"): 4.9}
    reference = values()
    if order == "fall first":
        moved = {KEY: 4.1, ("arc", "slew 0.5 ns load 15 pF", "cell_fall"): 4.98}
    rows = settings.moves(reference, {**reference, **moved})
    row = settings.worst(rows, "arc")
    assert row["quantity"] == ("cell_fall" if order == "rise first" else "cell_rise")
    assert abs(row["move_pct"]) == pytest.approx(2.0 if order == "rise first" else 2.5)


# Bad input
def test_a_value_on_one_side_only_fails():
    with pytest.raises(settings.SettingsError, match="not compared on the same values"):
        settings.moves(values(), {key: value for key, value in values().items() if key != KEY})


@pytest.mark.parametrize("garbled", [None, "4.0", math.nan, math.inf, True])
def test_a_value_that_is_no_number_fails(garbled):
    with pytest.raises(settings.SettingsError, match="no measured value"):
        settings.moves(values(), {**values(), KEY: garbled})


def test_a_reference_of_zero_and_an_empty_comparison_fail():
    with pytest.raises(settings.SettingsError, match="zero"):
        settings.moves({**values(), KEY: 0.0}, values())
    with pytest.raises(settings.SettingsError, match="no values"):
        settings.moves({}, {})
    with pytest.raises(settings.SettingsError, match="no value of the pincap bench"):
        settings.worst(settings.moves(values(), values()), "pincap")


def test_an_unknown_setting_is_refused(tmp_path):
    with pytest.raises(run.PadRunError, match="unknown"):
        tasks.corner_payload(corners.corner("tt_027"), tmp_path / "pad.spice", tmp_path, None, False, {kind: "nokit" for kind in tasks.BENCH_SETTINGS})
    with pytest.raises(settings.SettingsError, match="candidate"):
        settings.compare(corners.corner("tt_027"), tmp_path / "pad.spice", tmp_path, candidate="reference")


# Deck and TMAX
@pytest.mark.parametrize("setting", [bench.REFERENCE, bench.RELAXED])
def test_the_setting_reaches_the_deck_and_scales_tmax(tmp_path, setting):
    corner = corners.corner("tt_027")
    arc = bench.PadArcBench(corner, "* no models", tmp_path / "pad.spice", tmp_path, NoCache(), setting=setting)
    assert f".option {setting.options}\n" in arc.session.deck.text
    edges = bench.Edges(0.5e-9, 20e-9, 20e-9)
    point = arc.point(0.5, 15.0, 13.0, edges)
    # A 20 ns window over 200 is 0.1 ns under the 0.25 ns ceiling
    tmax = float(point.analysis.split()[-1])
    print(f"{setting.name}: {point.analysis}")
    assert tmax == pytest.approx(0.1e-9 * setting.tmax_scale)
