# Kit comparison tests
import pytest

from ketline import corners, kit, kitref

QUANTITIES = kitref.QUANTITIES


def test_error_is_divided_by_the_kit_value():
    assert kitref.error_percent(110.0, 100.0) == pytest.approx(10.0)
    assert kitref.error_percent(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        kitref.error_percent(1.0, 0.0)


def test_the_kit_tables_of_a_real_cell_are_read():
    path = kit.nearest_hd_liberty(corners.corner("tt_027"))[0]
    arcs = kitref.kit_arcs(path, "sky130_fd_sc_hd__inv_1")
    tables = arcs[("A", "Y", "combinational")]
    assert set(tables) == set(QUANTITIES)
    index_1, index_2, values = tables["cell_rise"]
    assert len(values) == len(index_1) and all(len(row) == len(index_2) for row in values)
    # A rising output is slower into a larger load
    assert all(row[-1] > row[0] > 0 for row in values)
