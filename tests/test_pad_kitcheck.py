# The pad's kit comparison: reading the kit's arc, interpolation and the median
import pytest

from ketline import kit
from ketline.pad import kitcheck

# A plane with unequal corners, f = 1 + 2 s + 3 c + 0.5 s c, exact under bilinear interpolation
SLEWS = [0.1, 0.5, 1.5]
LOADS = [1.0, 4.0, 20.0, 100.0]


def plane(slew, load):
    return 1 + 2 * slew + 3 * load + 0.5 * slew * load


TABLE = (SLEWS, LOADS, [[plane(s, c) for c in LOADS] for s in SLEWS])


@pytest.mark.parametrize(
    "slew, load",
    [(0.3, 2.5), (1.2, 60.0), (0.1, 1.0), (1.5, 100.0), (1.49, 99.0), (0.5, 20.0)],
)
def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load):
    assert kitcheck.interpolate(TABLE, slew, load) == pytest.approx(plane(slew, load))


def test_interpolation_between_points_of_a_curved_table_is_bilinear():
    curved = ([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [4.0, 8.0]])
    # Corners 1, 2, 4, 8: at (0.25, 0.75) the rows give 1.75 and 7.0, then 1.75 + 0.25 x 5.25
    assert kitcheck.interpolate(curved, 0.25, 0.75) == pytest.approx(3.0625)
    # The axes are not swapped: (0.75, 0.25) gives 1.25 + 0.75 x (5.0 - 1.25)
    assert kitcheck.interpolate(curved, 0.75, 0.25) == pytest.approx(4.0625)


@pytest.mark.parametrize("slew, load", [(0.05, 2.0), (1.6, 2.0), (0.5, 0.9), (0.5, 101.0)])
def test_a_point_outside_the_kit_s_index_fails(slew, load):
    with pytest.raises(kitcheck.KitCheckError):
        kitcheck.interpolate(TABLE, slew, load)


def test_the_errors_are_divided_by_the_kit_s_value_and_the_median_is_of_magnitudes():
    kit_tables = {quantity: TABLE for quantity in kitcheck.QUANTITIES}
    ours = {quantity: ([0.5], [4.0, 20.0], [[plane(0.5, 4.0) * 1.1, plane(0.5, 20.0) * 0.8]]) for quantity in kitcheck.QUANTITIES}
    entries = kitcheck.compare(ours, kit_tables)
    assert len(entries) == 8
    assert sorted({round(entry["error_pct"], 6) for entry in entries}) == [-20.0, 10.0]
    assert kitcheck.median_error(entries) == pytest.approx(15.0)
    with pytest.raises(kitcheck.KitCheckError):
        kitcheck.median_error([])


@pytest.mark.parametrize("median, passes", [(10.01, False), (9.99, True)])
def test_the_median_limit_just_either_side(median, passes):
    assert (median <= kitcheck.MEDIAN_LIMIT_PCT) is passes


def test_the_kit_s_strong_arc_is_read_by_its_when():
    path = kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"
    tables = kitcheck.kit_tables(path)
    slews, loads, values = tables["cell_rise"]
    print(f"kit strong arc: slews {slews}, loads {loads}, cell_rise at 0.26 ns, 3.46 pF {values[1][3]} ns")
    assert loads[0] == pytest.approx(1.12721) and loads[-1] == pytest.approx(551.117)
    assert values[1][3] == pytest.approx(3.821, abs=0.01)
    # The same terms in another order and spacing name the same arc
    assert kitcheck.kit_tables(path, when="( !SLOW & DM[1] & !OE_N & DM[2] & !DM[0] )")["cell_fall"] == tables["cell_fall"]


def test_a_missing_or_garbled_kit_file_fails(tmp_path):
    with pytest.raises(kitcheck.KitCheckError, match="missing"):
        kitcheck.kit_tables(tmp_path / "nokit.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (x) { cell ("sky130_fd_io__top_gpiov2") { pin (PAD) { timing () { related_pin : "OUT" ')
    with pytest.raises(kitcheck.KitCheckError):
        kitcheck.kit_tables(garbled)


# The weak mode's arcs, each held to the kit's arc of the same edge at the class bound
def entries_of(mode, errors):
    return [
        {"mode": mode, "quantity": quantity, "slew_ns": 0.5, "load_pf": 2.0 + k, "ours_ns": 1.0, "kit_ns": 1.0, "error_pct": error}
        for quantity in kitcheck.QUANTITIES
        for k, error in enumerate(errors.get(quantity, [1.0, -2.0, 3.0]))
    ]


@pytest.mark.parametrize("median, within", [(19.99, True), (20.01, False)])
def test_a_weak_mode_arc_just_either_side_of_its_class_bound(median, within):
    rows = kitcheck.arc_medians(entries_of("DM=110", {}) + entries_of("DM=010", {"rise_transition": [-median, -(median + 1), median - 1]}))
    found = {(row["mode"], row["quantity"]): row for row in rows}
    assert found[("DM=010", "rise_transition")]["median_pct"] == pytest.approx(median)
    assert found[("DM=010", "rise_transition")]["within"] is within
    assert found[("DM=010", "rise_transition")]["limit_pct"] == kitcheck.ARC_LIMIT_PCT["DM=010"]
    # The strongest mode's arcs are reported, and held only by the whole library's median
    assert found[("DM=110", "cell_rise")]["limit_pct"] is None and found[("DM=110", "cell_rise")]["within"]


def test_a_weak_mode_with_rise_and_fall_swapped_misses_the_kit_by_far():
    path = kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"
    kit_tables = kitcheck.kit_tables(path, when=kitcheck.WEAK_WHEN)
    slews, loads = [0.26, 0.51], [3.46242, 15.5797]

    def ours(swapped):
        names = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
        return {quantity: (slews, loads, [[kitcheck.interpolate(kit_tables[names[quantity] if swapped else quantity], slew, load) for load in loads] for slew in slews]) for quantity in kitcheck.QUANTITIES}

    straight = kitcheck.arc_medians([{"mode": "DM=010", **entry} for entry in kitcheck.compare(ours(False), kit_tables)])
    swapped = kitcheck.arc_medians([{"mode": "DM=010", **entry} for entry in kitcheck.compare(ours(True), kit_tables)])
    print({row["quantity"]: round(row["median_pct"], 1) for row in swapped})
    assert all(row["within"] and row["median_pct"] == pytest.approx(0.0, abs=1e-9) for row in straight)
    assert all(not row["within"] and row["median_pct"] > 75.0 for row in swapped)


def test_a_mode_with_a_bound_and_no_entry_or_a_quantity_with_no_entry_fails():
    with pytest.raises(kitcheck.KitCheckError, match="DM=010"):
        kitcheck.arc_medians(entries_of("DM=110", {}))
    partial = [entry for entry in entries_of("DM=010", {}) if entry["quantity"] != "cell_fall"]
    with pytest.raises(kitcheck.KitCheckError, match="cell_fall"):
        kitcheck.arc_medians(partial)


def test_a_mode_s_tables_are_read_from_the_record_by_its_when_with_its_own_loads():
    tables = {quantity: [[1.0, 2.0]] for quantity in kitcheck.QUANTITIES}
    record = {
        "corner": "tt_027",
        "slews_ns": [0.5],
        "loads_pf": [2.0, 120.0],
        "modes": [{"name": "DM=110", "when": kitcheck.STRONG_WHEN, "tables": tables}, {"name": "DM=010", "when": kitcheck.WEAK_WHEN, "loads_pf": [2.0, 60.0], "tables": tables}],
    }
    assert kitcheck.mode_tables(record, kitcheck.STRONG_WHEN)["cell_rise"][1] == [2.0, 120.0]
    assert kitcheck.mode_tables(record, "( !SLOW & DM[1] & !OE_N & !DM[2] & !DM[0] )")["cell_rise"][1] == [2.0, 60.0]
    with pytest.raises(kitcheck.KitCheckError, match="0 modes"):
        kitcheck.mode_tables(record, "!OE_N & DM[2] & DM[1] & DM[0] & !SLOW")
    del record["modes"][1]["tables"]["fall_transition"]
    with pytest.raises(kitcheck.KitCheckError, match="fall_transition"):
        kitcheck.mode_tables(record, kitcheck.WEAK_WHEN)


def test_the_kit_corner_record_missing_or_garbled_stops_with_its_path(tmp_path):
    from ketline import cli

    with pytest.raises(SystemExit, match="tt_027.json is missing"):
        cli._kit_corner_record(tmp_path)
    (tmp_path / "build" / "pad").mkdir(parents=True)
    (tmp_path / "build" / "pad" / "tt_027.json").write_text("{garbled")
    with pytest.raises(SystemExit, match="tt_027.json cannot be read"):
        cli._kit_corner_record(tmp_path)
