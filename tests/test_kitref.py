# Kit comparison tests
import pytest

from ketline import corners, kit, kitref
from ketline.liberty import hd

QUANTITIES = kitref.QUANTITIES


def entry(scale=1.0, index_1=(0.01, 0.1, 1.0), index_2=(0.001, 0.01, 0.1)):
    values = [[scale * (0.02 + 0.3 * s + 4 * c + 0.01 * i + 0.001 * j) for j, c in enumerate(index_2)] for i, s in enumerate(index_1)]
    return {"related": "A", "output": "Y", "index_1": list(index_1), "index_2": list(index_2), "tables": {q: values for q in QUANTITIES}}


def test_error_is_divided_by_the_kit_value():
    assert kitref.error_percent(110.0, 100.0) == pytest.approx(10.0)
    assert kitref.error_percent(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        kitref.error_percent(1.0, 0.0)


def test_only_kit_points_inside_our_index_are_compared():
    ours = entry()
    kit_index_1 = [0.005, 0.05, 0.5, 1.5]
    kit_index_2 = [0.0005, 0.005, 0.05, 0.2]
    kit_values = [[1.0] * 4 for _ in range(4)]
    rows = kitref.compare_arc(ours, {"cell_rise": (kit_index_1, kit_index_2, kit_values)})
    assert {(slew, load) for _, slew, load, _, _ in rows} == {(0.05, 0.005), (0.05, 0.05), (0.5, 0.005), (0.5, 0.05)}


def test_median_by_hand():
    rows = [("cell_rise", 0, 0, 0, 0, error) for error in (1.0, -5.0, 20.0, -2.0, 7.0)]
    # Absolute errors 1, 2, 5, 7, 20: the median is 5
    assert kitref.median_error(rows) == pytest.approx(5.0)
    summary = kitref.summary(rows)
    assert summary["entries"] == 5 and summary["signed_median_pct"]["cell_rise"] == pytest.approx(1.0)


@pytest.mark.parametrize("median, out", [(9.99, False), (10.01, True)])
def test_a_median_just_past_the_bound_leaves_the_cell_out(median, out):
    result = {"cell": "sky130_fd_sc_hd__inv_1", "arcs": [dict(entry(), misses=[])]}
    comparison = {"median_abs_pct": median, "entries": 49, "signed_median_pct": {"cell_rise": median}}
    assert (hd.leave_out_reason(result, comparison) is not None) is out


def test_the_kit_tables_of_a_real_cell_compare_with_themselves():
    path = kit.nearest_hd_liberty(corners.corner("tt_027"))[0]
    arcs = kitref.kit_arcs(path, "sky130_fd_sc_hd__inv_1")
    tables = arcs[("A", "Y", "combinational")]
    assert set(tables) == set(QUANTITIES)
    index_1, index_2, values = tables["cell_rise"]
    copied = {"related": "A", "output": "Y", "index_1": index_1, "index_2": index_2, "tables": {q: tables[q][2] for q in QUANTITIES}}
    rows = kitref.compare_arc(copied, tables)
    assert len(rows) == 4 * len(index_1) * len(index_2)
    assert max(abs(kitref.error_percent(ours, theirs)) for *_, ours, theirs in rows) < 1e-9


def test_a_cell_with_no_kit_entry_in_range_fails():
    path = kit.nearest_hd_liberty(corners.corner("tt_027"))[0]
    far = dict(entry(index_1=(5.0, 6.0), index_2=(10.0, 20.0)), misses=[])
    with pytest.raises(ValueError):
        kitref.cell_errors({"cell": "sky130_fd_sc_hd__inv_1", "arcs": [far]}, path)
