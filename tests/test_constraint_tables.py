# Written constraint tables against a fine sweep of the same points
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWEEP = json.loads((Path(__file__).parent / "cases" / "constraints" / "sweep.json").read_text())

# The table's search step, from the narrowed search of a grid point after the first
SEARCH_STEP = 0.4 / 7 / 9


def written(corner, timing_type, table):
    path = ROOT / "build" / "char" / corner / f"{SWEEP['cell']}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run ketline characterise first")
    for entry in json.loads(path.read_text())["constraints"]:
        if (entry["timing_type"], entry["table"]) == (timing_type, table):
            return entry
    pytest.fail(f"{path} holds no {timing_type} {table}")


def column(corner, name):
    """The written values at the constrained slew of the sweep, by clock slew, beside the sweep's boundary."""
    timing_type, table = name.split("/")
    entry = written(corner, timing_type, table)
    constrained = entry["index_2"].index(0.01)
    boundaries = {row["clock_slew"]: row["works_ns"] for row in SWEEP["rows"] if row["corner"] == corner and row["table"] == name}
    return [(slew, entry["values"][i][constrained], boundaries[slew]) for i, slew in enumerate(entry["index_1"])]


@pytest.mark.built
@pytest.mark.parametrize("corner", ["ff_n40", "tt_027"])
@pytest.mark.parametrize("name", ["setup_rising/rise_constraint", "hold_rising/rise_constraint"])
def test_each_entry_lies_on_the_sweep(corner, name):
    # A verdict right at the boundary can change between transients, so allow a step below and two above
    for slew, value, boundary in column(corner, name):
        print(f"{corner} {name} clock slew {slew}: table {value * 1000:.1f} ps, sweep {boundary * 1000:.1f} ps")
        assert boundary - SEARCH_STEP <= value <= boundary + 2 * SEARCH_STEP, (slew, value, boundary)


@pytest.mark.built
@pytest.mark.parametrize("corner", ["ff_n40"])
def test_the_ff_n40_tables_bend_as_the_cell_does(corner):
    # Q itself takes the new level latest at the slow clock, so setup rises again past 0.5 ns and hold falls
    setup = {slew: value for slew, value, _ in column(corner, "setup_rising/rise_constraint")}
    hold = {slew: value for slew, value, _ in column(corner, "hold_rising/rise_constraint")}
    assert setup[0.5] < setup[0.01] < setup[1.5]
    assert hold[0.5] > hold[0.01] > hold[1.5]
