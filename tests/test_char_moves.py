# Characterisation runs compared
import copy
import json
import math

import pytest

from ketline.characterise import moves


def result(rise=0.5, fall=0.4, loads=(0.001, 0.01), constraint=0.1, capacitance=0.002):
    return {
        "cell": "sky130_fd_sc_hd__inv_1",
        "corner": "tt_027",
        "arcs": [
            {
                "related": "A",
                "output": "Y",
                "timing_type": "combinational",
                "side": {},
                "index_1": [0.01, 0.1],
                "index_2": list(loads),
                "tables": {"cell_rise": [[rise, 0.6], [0.7, 0.8]], "cell_fall": [[fall, 0.45], [0.5, 0.55]]},
            }
        ],
        "constraints": [{"timing_type": "setup_rising", "constrained": "D", "related": "CLK", "table": "rise_constraint", "index_1": [0.01], "index_2": [0.01], "values": [[constraint]]}],
        "capacitance": {"A": {"rise": capacitance, "fall": capacitance}},
        "seconds": 12.0,
    }


def rows_of(candidate, reference=None):
    rows, unshared = moves.compare(reference or result(), candidate, "inv_1")
    return rows, unshared


# The limit: 1 % or 0.4 ps, whichever is larger
@pytest.mark.parametrize(
    "rise, within",
    [
        (0.5049, True),  # +0.98 %, 4.9 ps
        (0.5051, False),  # +1.02 %, 5.1 ps
        (0.4951, True),
        (0.4949, False),
    ],
)
def test_a_large_value_holds_at_one_per_cent(rise, within):
    rows, _ = rows_of(result(rise=rise))
    assert all(moves.within(row) for row in rows) is within


@pytest.mark.parametrize("fall, within", [(0.0103999, True), (0.0104001, False)])
def test_a_small_value_holds_at_four_tenths_of_a_picosecond(fall, within):
    # 10 ps to 10.4 ps is 4 %, inside the 0.4 ps floor; just past it fails
    reference = result(fall=0.01)
    rows, _ = rows_of(result(fall=fall), reference)
    row = next(row for row in rows if row["quantity"] == "cell_fall" and "slew 0.01 ns, load 0.001 pF" in row["item"])
    assert moves.within(row) is within


def test_a_capacitance_has_no_picosecond_floor():
    rows, _ = rows_of(result(capacitance=0.002021))
    row = next(row for row in rows if row["item"] == "A capacitance")
    assert row["move_ps"] is None
    assert row["move_pct"] == pytest.approx(1.05)
    assert not moves.within(row)


def test_a_move_is_the_candidate_less_the_reference():
    rows, _ = rows_of(result(rise=0.51))
    row = next(row for row in rows if row["quantity"] == "cell_rise" and "slew 0.01 ns, load 0.001 pF" in row["item"])
    assert row["move_pct"] == pytest.approx(2.0)
    assert row["move_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("order", ["rise further", "fall further"])
def test_the_worst_move_is_found_in_either_order(order):
    candidate = result(rise=0.503, fall=0.406) if order == "fall further" else result(rise=0.506, fall=0.403)
    rows, _ = rows_of(candidate)
    row = moves.worst(rows)
    assert row["quantity"] == ("cell_fall" if order == "fall further" else "cell_rise")


def test_a_zero_reference_is_judged_by_picoseconds():
    rows, _ = rows_of(result(constraint=0.0003), result(constraint=0.0))
    row = next(row for row in rows if row["quantity"] == "rise_constraint")
    assert row["move_pct"] is None
    assert moves.within(row)


# Grids that differ
def test_only_the_shared_index_points_are_compared():
    rows, unshared = rows_of(result(loads=(0.001, 0.02)))
    assert unshared == 8
    assert all("load 0.02 pF" not in row["item"] and "load 0.01 pF" not in row["item"] for row in rows)


def test_runs_with_no_shared_point_fail():
    reference = result()
    candidate = copy.deepcopy(reference)
    candidate["arcs"] = []
    candidate["constraints"] = []
    candidate["capacitance"] = {"B": {"rise": 0.001, "fall": 0.001}}
    with pytest.raises(moves.MovesError, match="share no index point"):
        moves.compare(reference, candidate, "inv_1")


# Bad input
@pytest.mark.parametrize("garbled", [None, "0.5", math.nan, True])
def test_a_value_that_is_no_number_fails(garbled):
    with pytest.raises(moves.MovesError, match="no measured value"):
        rows_of(result(rise=garbled))


def test_a_table_of_the_wrong_shape_fails():
    candidate = result()
    candidate["arcs"][0]["tables"]["cell_rise"] = [[0.5, 0.6]]
    with pytest.raises(moves.MovesError, match="not a characterisation"):
        rows_of(candidate)


def test_folders_with_different_cells_a_missing_file_or_garbled_json_fail(tmp_path):
    reference, candidate = tmp_path / "reference", tmp_path / "candidate"
    reference.mkdir()
    candidate.mkdir()
    (reference / "inv_1.json").write_text(json.dumps(result()))
    with pytest.raises(moves.MovesError, match="different cells"):
        moves.compare_folders(reference, candidate)
    (candidate / "inv_1.json").write_text("{not json")
    with pytest.raises(moves.MovesError, match="not JSON"):
        moves.compare_folders(reference, candidate)
    with pytest.raises(moves.MovesError, match="no characterisation result"):
        moves.compare_folders(tmp_path / "nowhere", candidate)


def test_folders_compare_and_write_a_table(tmp_path):
    reference, candidate = tmp_path / "reference", tmp_path / "candidate"
    reference.mkdir()
    candidate.mkdir()
    (reference / "inv_1.json").write_text(json.dumps(result()))
    (candidate / "inv_1.json").write_text(json.dumps(result(rise=0.52)))
    records = moves.compare_folders(reference, candidate)
    assert [record["within"] for record in records] == [False]
    path = moves.write(records, tmp_path / "moves.md", "candidate against reference")
    assert "| inv_1 | 11 | 0 | +4.000 %, +20.000 ps |" in path.read_text()


def test_a_cell_with_no_value_in_either_run_is_reported_as_such_and_in_one_run_only_fails():
    empty = {**result(), "arcs": [], "constraints": [], "capacitance": {}}
    assert moves.compare(empty, empty, "conb_1") == ([], 0)
    with pytest.raises(moves.MovesError, match="share no index point"):
        moves.compare(result(), empty, "conb_1")


def test_a_pulse_width_table_has_one_index():
    reference = result()
    reference["constraints"].append({"timing_type": "min_pulse_width", "constrained": "CLK", "related": "CLK", "table": "rise_constraint", "index_1": [0.01, 0.5], "index_2": None, "values": [0.2, 0.3]})
    candidate = copy.deepcopy(reference)
    candidate["constraints"][1]["values"] = [0.2, 0.31]
    rows, _ = moves.compare(reference, candidate, "dfrtp_4")
    row = moves.worst(rows)
    assert row["item"] == "min_pulse_width CLK by CLK at 0.5 ns"
    assert row["move_ps"] == pytest.approx(10.0)
