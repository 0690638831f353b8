# The weak pull-up against the kit: the kit's slope and the parts deck
import math

import pytest

from ketline import corners
from ketline.pad import weakgap

LOADS = [1.5, 3.5, 15.6, 90.3, 551.1]
SLEWS = [0.26, 0.51, 1.0]


def rc_tables(ohm):
    """A weak rise through `ohm` into each load: delay R C ln 2 and slew R C ln 4, plus an offset each slew."""
    return {
        "cell_rise": (SLEWS, LOADS, [[1.0 + slew + ohm * load * 1e-3 * math.log(2) for load in LOADS] for slew in SLEWS]),
        "rise_transition": (SLEWS, LOADS, [[2.0 + slew + ohm * load * 1e-3 * math.log(4) for load in LOADS] for slew in SLEWS]),
    }


def test_the_kit_s_slope_gives_back_the_resistance_by_hand():
    slopes = weakgap.kit_resistance(rc_tables(5380.0))
    assert [row["from_pf"] for row in slopes["rise_transition"]] == [3.5, 15.6, 90.3]
    for rows in slopes.values():
        assert all(row["ohm"] == pytest.approx(5380.0) for row in rows)


def test_a_kit_table_that_does_not_grow_or_lacks_its_loads_or_a_quantity_fails():
    tables = rc_tables(5380.0)
    slews, loads, values = tables["cell_rise"]
    tables["cell_rise"] = (slews, loads, [row[:3] + [row[2], row[4]] for row in values])
    with pytest.raises(weakgap.WeakGapError, match="does not grow"):
        weakgap.kit_resistance(tables)
    with pytest.raises(weakgap.WeakGapError, match="fewer than two loads"):
        weakgap.kit_resistance(rc_tables(5380.0), above=100.0)
    with pytest.raises(weakgap.WeakGapError, match="cell_rise"):
        weakgap.kit_resistance({"rise_transition": rc_tables(5380.0)["rise_transition"]})


def test_the_parts_deck_reads_each_resistor_and_the_pmos_under_the_combined_models(tmp_path):
    found = weakgap.parts(corners.corner("tt_027"), weakgap.model_sets()["combined"], tmp_path, "combined")
    print(found)
    # A poly sheet of about 48 ohm a square: 62.5 squares of the longest segment give about 3 kOhm
    assert 2500.0 < found["segments"][0]["ohm"] < 4000.0
    assert found["segments"][0]["ohm"] > found["segments"][1]["ohm"] > found["segments"][2]["ohm"]
    assert 50.0 < found["pmos_ohm"] < 500.0


def test_a_parts_deck_on_a_missing_model_file_fails_with_its_folder(tmp_path):
    with pytest.raises(weakgap.WeakGapError, match="nokit"):
        weakgap.parts(corners.corner("tt_027"), tmp_path / "nokit.lib.spice", tmp_path / "nokit", "nokit")
