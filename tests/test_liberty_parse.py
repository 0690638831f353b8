# Liberty reader tests
import os
import re
import time
from pathlib import Path

import pytest

from ketline import corners, kit
from ketline.liberty.parse import LibertyError, Word, read_cell, read_header, read_library, table_values

CASES = Path(__file__).parent / "cases" / "liberty"


def kit_file(corner_name="tt_027"):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the kit tests need the sky130A hd Liberty files")
    path = kit.nearest_hd_liberty(corners.corner(corner_name))[0]
    if not path.is_file():
        pytest.fail(f"kit Liberty {path} is missing")
    return path


# Small library
def test_small_library_reads_every_construct():
    library = read_library(CASES / "small.lib")
    print(f"read {library.name}: {len(library.statements)} attributes, {len(library.groups)} groups")
    assert library.kind == "library" and library.name == "ketline_small"
    assert library.complex_attribute("define") == ("cell_note", "cell", "string")
    assert library.complex_attribute("technology") == ("cmos",)
    assert library.attribute("delay_model") == "table_lookup"
    assert not isinstance(library.attribute("delay_model"), Word)
    assert isinstance(library.attribute("default_wire_load_mode"), Word)
    assert library.complex_attribute("capacitive_load_unit") == (1.0, "pf")
    assert [args for name, args in library.complex_attributes if name == "voltage_map"] == [("VPWR", 1.8), ("VGND", 0.0)]
    assert library.attribute("default_max_transition") == 1.5
    assert [cell.name for cell in library.subgroups("cell")] == ["small_inv", "small_inv_2"]

    # Check file order and line numbers
    names = [statement.name for statement in library.statements]
    assert names.index("technology") < names.index("capacitive_load_unit") < names.index("nom_voltage")
    assert library.statements[0].line == 3

    cell = library.subgroup("cell", "small_inv")
    assert cell.attribute("cell_note") == "reads across a line"
    assert cell.attribute("area") == 3.75
    assert cell.subgroup("pin", "A").attribute("capacitance") == 0.002
    assert cell.subgroup("pin", "Y").attribute("function") == "!A"


def test_tables_of_every_shape():
    library = read_library(CASES / "small.lib")
    timing = library.subgroup("cell", "small_inv").subgroup("pin", "Y").subgroups("timing")[0]
    tables = {group.kind: group for group in timing.groups}

    assert table_values(tables["cell_rise"]) == (
        [0.01, 0.1],
        [0.001, 0.01, 0.1],
        [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]],
    )
    assert table_values(tables["rise_transition"]) == ([0.01, 0.1, 1.0], [], [[0.5, 0.6, 0.7]])
    assert table_values(tables["fall_transition"]) == ([], [], [[0.25]])

    # Take the indexes from the template when the table has none
    assert table_values(tables["cell_fall"], library)[:2] == ([0.01, 0.1], [0.001, 0.01, 0.1])
    with pytest.raises(LibertyError, match="do not fit"):
        table_values(tables["cell_fall"])


def test_bad_tables_name_file_and_line():
    library = read_library(CASES / "bad_table.lib")
    timing = library.subgroup("cell", "small_buf").subgroup("pin", "X").subgroups("timing")[0]
    with pytest.raises(LibertyError, match=r"bad_table\.lib:9: cell_rise values do not fit its 2x3"):
        table_values(timing.subgroup("cell_rise", "tmpl_2x3"))
    with pytest.raises(LibertyError, match=r"bad_table\.lib:15: .*not a finite number"):
        table_values(timing.subgroup("cell_fall", "tmpl_2x3"))


# Garbled files
GARBLED = {
    "unbalanced.lib": (1, "unbalanced braces"),
    "extra_brace.lib": (8, "text after the library group"),
    "truncated.lib": (13, "end of file"),
    "no_library.lib": (1, "must begin with a library group"),
    "bad_attribute.lib": (3, "cannot read the line starting time_unit"),
    "missing_semicolon.lib": (5, "expected ';' after the value of area"),
    "open_string.lib": (5, "string is not closed"),
    "open_comment.lib": (3, "comment is not closed"),
    "bad_arguments.lib": (10, "in the arguments of index_1"),
    "text_after.lib": (4, "text after the library group"),
    "empty.lib": (1, "empty"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_fails_with_file_and_line(name):
    line, message = GARBLED[name]
    print(f"reading {name}, expecting an error at line {line}")
    with pytest.raises(LibertyError) as error:
        read_library(CASES / name)
    assert f"{name}:{line}:" in str(error.value)
    assert message in str(error.value)


HEADER_GARBLED = {
    "unbalanced.lib": (7, "cell group opens inside the operating_conditions group"),
    "extra_brace.lib": (8, "text after the library group"),
    "no_library.lib": (1, "must begin with a library group"),
    "bad_attribute.lib": (3, "cannot read the line starting time_unit"),
    "open_comment.lib": (3, "comment is not closed"),
    "empty.lib": (1, "empty"),
}


@pytest.mark.parametrize("name", sorted(HEADER_GARBLED))
def test_garbled_header_fails(name):
    line, message = HEADER_GARBLED[name]
    with pytest.raises(LibertyError) as error:
        read_header(CASES / name)
    assert f"{name}:{line}:" in str(error.value)
    assert message in str(error.value)


def test_truncated_header_fails(tmp_path):
    text = (CASES / "small.lib").read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: text.index("    operating_conditions")] + "    operating_conditions (\"typical\") {\n")
    with pytest.raises(LibertyError, match=r"cut\.lib:19: file ends inside the operating_conditions group"):
        read_header(path)


def test_missing_file_fails(tmp_path):
    for reader in (read_library, read_header):
        with pytest.raises(LibertyError, match="nokit.lib: no such Liberty file"):
            reader(tmp_path / "nokit.lib")
    with pytest.raises(LibertyError, match="nokit.lib: no such Liberty file"):
        read_cell(tmp_path / "nokit.lib", "small_inv")


# Header and cell readers
def test_header_stops_before_the_first_cell():
    header = read_header(CASES / "small.lib")
    assert header.subgroups("cell") == []
    assert [group.kind for group in header.groups] == ["lu_table_template", "operating_conditions"]
    assert header.attribute("nom_voltage") == 1.8


def test_long_header_is_read_past_the_first_block(tmp_path):
    text = (CASES / "small.lib").read_text()
    filler = "".join(f"    /* filler comment line {index:06d} */\n" for index in range(10000))
    path = tmp_path / "long.lib"
    path.write_text(text.replace("    nom_voltage : 1.8;\n", filler + "    nom_voltage : 1.8;\n"))
    assert path.stat().st_size > 4 * (1 << 16)
    header = read_header(path)
    print(f"header of {path.stat().st_size} bytes read, nom_voltage at line {header.statements[-1].line}")
    assert header.attribute("nom_voltage") == 1.8
    assert header.statements[-1].line == 24 + 10000


def test_read_cell_finds_the_real_group():
    # Skip the mention inside a comment and the cell whose name only starts alike
    cell = read_cell(CASES / "small.lib", "small_inv")
    assert cell.line == 25 and cell.attribute("area") == 3.75
    other = read_cell(CASES / "small.lib", "small_inv_2")
    assert other.line == 55 and other.attribute("area") == 5.0


def test_read_cell_failures(tmp_path):
    with pytest.raises(LibertyError, match="no cell small_buf"):
        read_cell(CASES / "small.lib", "small_buf")
    with pytest.raises(LibertyError, match=r"truncated\.lib:13: .*end of file"):
        read_cell(CASES / "truncated.lib", "small_buf")
    with pytest.raises(LibertyError, match=r"missing_semicolon\.lib:5:"):
        read_cell(CASES / "missing_semicolon.lib", "small_buf")

    # Refuse a cell defined twice
    text = (CASES / "small.lib").read_text()
    twice = text.replace("cell (small_inv_2)", "cell (small_inv)")
    path = tmp_path / "twice.lib"
    path.write_text(twice)
    with pytest.raises(LibertyError, match=r"appears 2 times, at lines \[25, 55\]"):
        read_cell(path, "small_inv")


def test_kit_header_and_cell_are_fast():
    path = kit_file()
    start = time.perf_counter()
    header = read_header(path)
    cell = read_cell(path, "sky130_fd_sc_hd__inv_1")
    elapsed = time.perf_counter() - start
    print(f"{path.name}: header and one cell in {elapsed * 1000:.0f} ms")
    assert elapsed < 1.0
    assert header.attribute("delay_model") == "table_lookup"
    assert header.subgroups("cell") == []
    assert cell.name == "sky130_fd_sc_hd__inv_1" and cell.attribute("area") > 0

    # Read one kit table as floats
    timing = cell.subgroup("pin", "Y").subgroups("timing")[0]
    index_1, index_2, values = table_values(timing.groups[0])
    assert len(values) == len(index_1) == 7 and all(len(row) == len(index_2) == 7 for row in values)


def test_kit_cell_name_prefix_is_not_confused():
    path = kit_file()
    short = read_cell(path, "sky130_fd_sc_hd__inv_1")
    longer = read_cell(path, "sky130_fd_sc_hd__inv_12")
    assert short.line != longer.line
    assert short.attribute("area") < longer.attribute("area")
    assert re.search(r"tt_025C_1v80", path.name)
