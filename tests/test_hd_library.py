# hd library assembly tests
import subprocess

import pytest

from ketline import corners
from ketline.liberty import hd
from ketline.liberty.header import header_differences
from ketline.liberty.parse import read_library, table_values

CORNER = corners.corner("tt_027")
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def result(cell="sky130_fd_sc_hd__inv_1", output="Y", sense="negative_unate", misses=()):
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    tables = {
        quantity: [[0.01 * (k + 1) + 0.3 * s + 4 * c for c in index_2] for s in index_1]
        for k, quantity in enumerate(QUANTITIES)
    }
    arc = {"related": "A", "output": output, "side": {}, "sense": sense, "index_1": index_1, "index_2": index_2, "tables": tables, "misses": list(misses)}
    return {"cell": cell, "corner": CORNER.name, "arcs": [arc], "capacitance": {"A": {"rise": 0.00242, "fall": 0.00241}}}


def test_written_library_reads_back(tmp_path):
    path, library, left_out = hd.write(CORNER, [result(), result("sky130_fd_sc_hd__buf_8", "X", "positive_unate")], tmp_path, {})
    assert not left_out
    parsed = read_library(path)
    cell = parsed.subgroup("cell", "sky130_fd_sc_hd__inv_1")
    pin = cell.subgroup("pin", "A")
    assert pin.attribute("rise_capacitance") == pytest.approx(0.00242)
    assert pin.attribute("capacitance") == pytest.approx(0.002415)
    timing = cell.subgroup("pin", "Y").subgroups("timing")[0]
    assert timing.attribute("timing_sense") == "negative_unate"
    index_1, index_2, values = table_values(timing.subgroups("cell_fall")[0], parsed)
    assert values[2][1] == pytest.approx(0.02 + 0.3 + 0.04)
    assert not header_differences(path, hd.kit.nearest_hd_liberty(CORNER)[0], CORNER)
    assert parsed.subgroup("operating_conditions", "tt_027").attribute("temperature") == 27.0


def test_opensta_reads_it_without_complaint(tmp_path):
    path, *_ = hd.write(CORNER, [result()], tmp_path, {})
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_a_cell_whose_table_misses_between_points_is_left_out(tmp_path):
    missed = result(misses=[("cell_rise", 0.0316, 0.00316, 0.110, 0.100)])
    path, library, left_out = hd.write(CORNER, [missed, result("sky130_fd_sc_hd__buf_8", "X", "positive_unate")], tmp_path, {})
    assert [cell.name for cell in library.cells] == ["sky130_fd_sc_hd__buf_8"]
    (cell, reason), = left_out
    assert cell == "sky130_fd_sc_hd__inv_1" and "+10.0%" in reason


def test_no_library_is_written_when_every_cell_is_out(tmp_path):
    stale = tmp_path / "ketline_hd__tt_027.lib"
    stale.write_text("stale")
    missed = result(misses=[("cell_rise", 0.0316, 0.00316, 0.110, 0.100)])
    path, library, left_out = hd.write(CORNER, [missed], tmp_path, {})
    assert path is None and not stale.exists() and len(left_out) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_miss_is_the_largest_share_in_either_order(order):
    misses = [("cell_rise", 0.0316, 0.00316, 0.106, 0.100), ("cell_fall", 0.316, 0.0316, 0.120, 0.100)]
    if order:
        misses.reverse()
    share, arc, quantity, *_ = hd.worst_miss(result(misses=misses))
    assert quantity == "cell_fall" and share == pytest.approx(0.02 / 0.005)


def test_a_missing_pin_capacitance_fails(tmp_path):
    broken = result()
    broken["capacitance"] = {}
    with pytest.raises(ValueError):
        hd.write(CORNER, [broken], tmp_path, {})


def test_an_excluded_cell_is_left_out_with_its_reason(tmp_path):
    excluded = {"sky130_fd_sc_hd__inv_1": "furthest from the kit"}
    path, library, left_out = hd.write(CORNER, [result(), result("sky130_fd_sc_hd__buf_8", "X", "positive_unate")], tmp_path, excluded)
    assert [cell.name for cell in library.cells] == ["sky130_fd_sc_hd__buf_8"]
    assert left_out == [("sky130_fd_sc_hd__inv_1", "furthest from the kit")]
    assert "sky130_fd_sc_hd__inv_1" not in path.read_text()


def test_a_miss_between_points_outranks_an_exclusion(tmp_path):
    missed = result(misses=[("cell_rise", 0.0316, 0.00316, 0.110, 0.100)])
    _, _, left_out = hd.write(CORNER, [missed], tmp_path, {"sky130_fd_sc_hd__inv_1": "furthest from the kit"})
    (cell, reason), = left_out
    assert "between grid points" in reason
