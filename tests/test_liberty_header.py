# Kit header and cell tests
import dataclasses
import os
import re
from pathlib import Path

import pytest

from ketline import corners, kit
from ketline.corners import Corner
from ketline.liberty import model
from ketline.liberty.header import REQUIRED_FIELDS, header_differences, is_ground, kit_cell, kit_header
from ketline.liberty.parse import LibertyError, read_header
from ketline.liberty.writer import write_library

CASES = Path(__file__).parent / "cases" / "liberty"
COPIED = set(REQUIRED_FIELDS) | {"technology", "voltage_map"}
NOT_COPIED = ("default_fanout_load", "nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions")


def kit_file(corner_name):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the kit tests need the sky130A hd Liberty files")
    path = kit.nearest_hd_liberty(corners.corner(corner_name))[0]
    if not path.is_file():
        pytest.fail(f"kit Liberty {path} is missing")
    return path


def kit_copy(tmp_path, corner_name="tt_027", edit=None, source=None):
    """Write the kit's header with one small cell after it, after an optional text edit of the header."""
    text = (source or kit_file(corner_name)).read_text()
    header = text[: re.search(r"^\s*cell \(", text, re.MULTILINE).start()]
    if edit:
        header = edit(header)
    path = tmp_path / "sky130_fd_sc_hd__edited.lib"
    path.write_text(header + '\n    cell ("ketline_probe") {\n        area : 1.0;\n    }\n}\n')
    return path


def replace_once(old, new):
    def edit(text):
        assert old in text, f"the kit header no longer holds {old!r}"
        return text.replace(old, new, 1)

    return edit


def small_library(header, operating_conditions, cells):
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01]
    for cell in cells:
        inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
        for pin in cell.pins:
            if pin.direction != "output":
                continue
            for offset, related in enumerate(inputs):
                values = [[0.1 * (offset + 1) + 0.01 * row + 0.001 * column for column in range(2)] for row in range(3)]
                kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                tables = {kind: model.Table(index_1, index_2, values) for kind in kinds}
                pin.arcs.append(model.Arc(related, "positive_unate", tables=tables))
    return model.Library("ketline_header_test", header, operating_conditions, cells)


# Copied fields
@pytest.mark.parametrize("corner_name", ["tt_027", "ss_n40"])
def test_kit_header_copies_only_the_listed_fields(corner_name):
    corner = corners.corner(corner_name)
    path = kit_file(corner_name)
    header = kit_header(path, corner)
    names = [name for name, _ in header]
    print(f"{corner_name} from {path.name}: {len(header)} fields")

    assert set(names) <= COPIED
    assert set(REQUIRED_FIELDS) <= set(names)
    assert not set(NOT_COPIED) & set(names)
    assert "operating_conditions" not in names

    # Keep the kit's order and every voltage map
    kit_statements = [statement for statement in read_header(path).statements if statement.name in COPIED]
    assert header == [(statement.name, statement.value) for statement in kit_statements]
    assert sum(name == "voltage_map" for name in names) >= 2


@pytest.mark.parametrize("corner_name", ["tt_027", "ss_n40", "ff_n40"])
def test_written_header_equals_the_kit(tmp_path, corner_name):
    corner = corners.corner(corner_name)
    path = kit_file(corner_name)
    header = kit_header(path, corner)
    cells = [kit_cell(path, "sky130_fd_sc_hd__inv_1")]
    conditions = model.OperatingConditions(corner_name, 1.0, corner.vdd, corner.temp)
    written = write_library(small_library(header, conditions, cells), tmp_path / f"ketline_{corner_name}.lib")
    print(f"wrote {written.name} with the header of {path.name}")

    # Compare field by field after reading the written file back
    kit_fields = [(s.name, s.value) for s in read_header(path).statements if s.name in COPIED]
    back = read_header(written)
    written_fields = [(s.name, s.value) for s in back.statements if s.name in COPIED]
    assert written_fields == kit_fields
    assert header_differences(written, path, corner) == []

    # Take the nominal values from the corner, not from the kit
    assert back.attribute("nom_temperature") == corner.temp
    assert back.attribute("nom_voltage") == corner.vdd
    assert back.subgroup("operating_conditions", corner_name).attribute("temperature") == corner.temp
    assert back.attribute("default_fanout_load") is None


CHANGES = {
    "time_unit": ('time_unit : "1ns"', 'time_unit : "1ps"'),
    "default_max_transition": ("default_max_transition : 1.5 ", "default_max_transition : 1.6 "),
    "voltage_map VPWR": ('voltage_map("VPWR", 1.8)', 'voltage_map("VPWR", 1.7)'),
    "slew_derate_from_library": ("slew_derate_from_library : 1.0 ;\n", ""),
    "voltage_map VDDX": ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR", 1.8);\n    voltage_map("VDDX", 1.8);'),
    "delay_model": ('delay_model : "table_lookup"', "delay_model : table_lookup"),
}


@pytest.mark.parametrize("field", sorted(CHANGES))
def test_changed_written_field_is_caught(tmp_path, field):
    corner = corners.corner("tt_027")
    path = kit_file("tt_027")
    conditions = model.OperatingConditions("tt_027", 1.0, corner.vdd, corner.temp)
    written = write_library(small_library(kit_header(path, corner), conditions, []), tmp_path / "ketline.lib")

    old, new = CHANGES[field]
    text = written.read_text()
    assert text.count(old) == 1
    written.write_text(text.replace(old, new))
    differences = header_differences(written, path, corner)
    print(f"{field}: {differences}")
    assert any(difference.startswith(field) for difference in differences)


def test_reordered_written_header_is_caught(tmp_path):
    corner = corners.corner("tt_027")
    path = kit_file("tt_027")
    conditions = model.OperatingConditions("tt_027", 1.0, corner.vdd, corner.temp)
    written = write_library(small_library(kit_header(path, corner), conditions, []), tmp_path / "ketline.lib")
    text = written.read_text()
    first, second = '    time_unit : "1ns" ;\n', '    voltage_unit : "1V" ;\n'
    written.write_text(text.replace(first + second, second + first))
    expected = f"the header fields of {written} are not in the order of {path}"
    assert header_differences(written, path, corner) == [expected]


# Garbled kit headers
GARBLES = {
    "unclosed operating_conditions": replace_once('tree_type : "balanced_tree";\n    }\n', 'tree_type : "balanced_tree";\n'),
    "extra closing brace": replace_once('    technology("cmos");\n', '    technology("cmos");\n    }\n'),
    "cut inside a group": lambda text: text[: text.index('wire_load("Medium")') + 40],
    "unreadable line": replace_once('time_unit : "1ns";', 'time_unit "1ns";'),
    "bare value with spaces": replace_once("default_max_transition : 1.5000000000;", "default_max_transition : 1.5 ns;"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_kit_header_fails(tmp_path, garble):
    path = kit_copy(tmp_path, edit=GARBLES[garble])
    with pytest.raises(LibertyError) as error:
        kit_header(path, corners.corner("tt_027"))
    print(f"{garble}: {error.value}")
    assert re.search(re.escape(str(path)) + r":\d+:", str(error.value))


CUTS = {
    "inside a string": (lambda text: text.index("values(") + 20, "string is not closed"),
    "inside a group": (
        lambda text: text.index("    operating_conditions") + 50,
        "file ends inside the operating_conditions group",
    ),
    "before the first cell": (lambda text: text.index('    cell ("'), "file ends inside the library group"),
}


@pytest.mark.parametrize("cut", sorted(CUTS))
def test_truncated_kit_file_fails(tmp_path, cut):
    text = kit_file("tt_027").read_text()
    position, message = CUTS[cut]
    path = tmp_path / "cut.lib"
    path.write_text(text[: position(text)])
    with pytest.raises(LibertyError) as error:
        kit_header(path, corners.corner("tt_027"))
    print(f"cut {cut}: {error.value}")
    assert re.search(r"cut\.lib:\d+: " + message, str(error.value))


def test_unedited_kit_copy_passes(tmp_path):
    path = kit_copy(tmp_path)
    assert kit_header(path, corners.corner("tt_027")) == kit_header(kit_file("tt_027"), corners.corner("tt_027"))


@pytest.mark.parametrize("field", REQUIRED_FIELDS)
def test_missing_kit_field_fails(tmp_path, field):
    pattern = re.compile(rf"^    {field}\s*[:(].*\n", re.MULTILINE)
    path = kit_copy(tmp_path, edit=lambda text: pattern.sub("", text, count=1))
    with pytest.raises(LibertyError) as error:
        kit_header(path, corners.corner("tt_027"))
    assert field in str(error.value) and str(path) in str(error.value)


def test_kit_without_voltage_maps_fails(tmp_path):
    path = kit_copy(tmp_path, edit=lambda text: re.sub(r"^    voltage_map\(.*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(LibertyError, match="no voltage_map"):
        kit_header(path, corners.corner("tt_027"))


def test_wrong_field_type_fails(tmp_path):
    path = kit_copy(tmp_path, edit=replace_once('time_unit : "1ns";', "time_unit : 1;"))
    with pytest.raises(LibertyError, match="time_unit must be a quoted string"):
        kit_header(path, corners.corner("tt_027"))
    path = kit_copy(tmp_path, edit=replace_once("slew_derate_from_library : 1.0000000000;", 'slew_derate_from_library : "1.0";'))
    with pytest.raises(LibertyError, match="slew_derate_from_library must be a number"):
        kit_header(path, corners.corner("tt_027"))


def test_repeated_kit_field_fails(tmp_path):
    path = kit_copy(tmp_path, edit=replace_once('time_unit : "1ns";', 'time_unit : "1ns";\n    time_unit : "1ns";'))
    with pytest.raises(LibertyError, match="time_unit appears twice"):
        kit_header(path, corners.corner("tt_027"))


# Voltage maps against the corner
@pytest.mark.parametrize(
    "name, volts, passes",
    [
        ("VPWR", "1.8049", True),
        ("VPWR", "1.8051", False),
        ("VPWR", "1.7951", True),
        ("VPWR", "1.7949", False),
        ("KAPWR", "1.8051", False),
        ("VGND", "0.0", True),
        ("VGND", "0.001", False),
        ("VNB", "-0.001", False),
        ("VGND", "1.8", False),
    ],
)
def test_voltage_map_against_corner(tmp_path, name, volts, passes):
    pattern = re.compile(rf'voltage_map\("{name}", [0-9.]+\);')
    path = kit_copy(tmp_path, edit=lambda text: pattern.sub(f'voltage_map("{name}", {volts});', text, count=1))
    corner = corners.corner("tt_027")
    if passes:
        header = kit_header(path, corner)
        assert (("voltage_map", (name, float(volts)))) in header
        return
    with pytest.raises(LibertyError) as error:
        kit_header(path, corner)
    print(f"{name} at {volts} V: {error.value}")
    assert f"voltage_map {name}" in str(error.value) and str(path) in str(error.value)


@pytest.mark.parametrize("vdd, passes", [(1.8049, True), (1.8051, False), (1.7951, True), (1.7949, False)])
def test_corner_supply_against_kit(vdd, passes):
    corner = Corner("tt_027", "tt", vdd, 3.3, 27.0)
    path = kit_file("tt_027")
    if passes:
        kit_header(path, corner)
        return
    with pytest.raises(LibertyError, match=r"voltage_map (KAPWR|LOWLVPWR|VPB|VPWR|VPWRIN) is 1.8 V"):
        kit_header(path, corner)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        kit_header(tmp_path / "nokit.lib", corners.corner("tt_027"))
    with pytest.raises(LibertyError, match="nokit.lib"):
        kit_cell(tmp_path / "nokit.lib", "sky130_fd_sc_hd__inv_1")


# Kit cells
SUPPLY_PINS = [
    model.PgPin("VGND", "primary_ground", "VGND"),
    model.PgPin("VNB", "pwell", "VNB"),
    model.PgPin("VPB", "nwell", "VPB"),
    model.PgPin("VPWR", "primary_power", "VPWR"),
]


def numbers_in(value):
    if isinstance(value, bool):
        return []
    if isinstance(value, (int, float)):
        return [value]
    if dataclasses.is_dataclass(value):
        return [number for item in dataclasses.fields(value) for number in numbers_in(getattr(value, item.name))]
    if isinstance(value, (list, tuple)):
        return [number for item in value for number in numbers_in(item)]
    if isinstance(value, dict):
        return [number for item in value.values() for number in numbers_in(item)]
    return []


@pytest.mark.parametrize(
    "cell_name, output, function",
    [("sky130_fd_sc_hd__inv_1", "Y", "(!A)"), ("sky130_fd_sc_hd__buf_8", "X", "(A)")],
)
def test_kit_cell_pins_and_no_numbers(cell_name, output, function):
    cell = kit_cell(kit_file("tt_027"), cell_name)
    print(f"{cell_name}: area {cell.area}, pins {[pin.name for pin in cell.pins]}")
    assert cell.name == cell_name and cell.area > 0
    assert cell.pg_pins == SUPPLY_PINS
    assert cell.pins == [
        model.Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND", clock=False),
        model.Pin(output, "output", function=function, related_power_pin="VPWR", related_ground_pin="VGND"),
    ]
    assert numbers_in(cell) == [cell.area]


def test_kit_cell_three_state():
    cell = kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__ebufn_1")
    output = [pin for pin in cell.pins if pin.direction == "output"]
    assert [(pin.name, pin.function, pin.three_state) for pin in output] == [("Z", "(A)", "(TE_B)")]
    assert numbers_in(cell) == [cell.area]


def test_kit_cell_absent_fails():
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__nokit_1"):
        kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__nokit_1")


def test_kit_cell_flip_flop():
    cell = kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__dfrtp_4")
    print(f"{cell.name}: ff {cell.ff}, clocks {[(pin.name, pin.clock) for pin in cell.pins]}")
    assert cell.ff == {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert [(pin.name, pin.direction, pin.clock, pin.function) for pin in cell.pins] == [
        ("CLK", "input", True, None),
        ("D", "input", False, None),
        ("Q", "output", None, "IQ"),
        ("RESET_B", "input", False, None),
    ]
    assert all(pin.arcs == [] and pin.constraints == [] for pin in cell.pins)
    assert cell.pg_pins == SUPPLY_PINS
    assert numbers_in(cell) == [cell.area]


def test_kit_cell_tie():
    cell = kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__conb_1")
    print(f"{cell.name}: pins {[(pin.name, pin.function) for pin in cell.pins]}")
    assert cell.ff is None
    assert cell.pins == [
        model.Pin("HI", "output", function="1", related_power_pin="VPWR", related_ground_pin="VGND"),
        model.Pin("LO", "output", function="0", related_power_pin="VPWR", related_ground_pin="VGND"),
    ]
    assert numbers_in(cell) == [cell.area]


def test_kit_cell_three_state_with_clock_flags():
    cell = kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__ebufn_2")
    assert cell.ff is None
    assert [(pin.name, pin.direction, pin.function, pin.three_state, pin.clock) for pin in cell.pins] == [
        ("A", "input", None, None, False),
        ("TE_B", "input", None, None, False),
        ("Z", "output", "(A)", "(TE_B)", None),
    ]
    assert numbers_in(cell) == [cell.area]


@pytest.mark.parametrize(
    "cell_name, message",
    [
        ("sky130_fd_sc_hd__dlxtp_1", "has a latch group, which ketline does not handle"),
        ("sky130_fd_sc_hd__dlclkp_1", "has a statetable group, which ketline does not handle"),
        ("sky130_fd_sc_hd__dfbbp_1", "has clear_preset_var1, clear_preset_var2, which ketline does not handle"),
    ],
)
def test_kit_cell_unhandled_state_fails(cell_name, message):
    with pytest.raises(LibertyError) as error:
        kit_cell(kit_file("tt_027"), cell_name)
    print(f"{cell_name}: {error.value}")
    assert message in str(error.value)
    assert re.search(r"\.lib:\d+: ", str(error.value))


def test_sequential_case_cells_read():
    cell = kit_cell(CASES / "sequential.lib", "seq_dff")
    assert cell.ff == {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"}
    assert [(pin.name, pin.clock) for pin in cell.pins] == [("CLK", True), ("D", False), ("SET_B", None), ("Q", None)]
    assert all(type(value) is str for key, value in cell.ff.items() if key != "names")

    # Take bare state names and expressions as text
    cell = kit_cell(CASES / "sequential.lib", "seq_bare_names")
    assert cell.ff == {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"}
    assert all(type(name) is str for name in cell.ff["names"])
    assert cell.pins[0].clock is True


SEQUENTIAL_FAULTS = {
    "seq_clock_garbled": (28, "clock of pin CLK must be true or false, found 'yes'"),
    "seq_clock_number": (34, "clock of pin CLK must be true or false, found 1.0"),
    "seq_one_state": (39, "ff of seq_one_state must name two states, found ('IQ',)"),
    "seq_no_next_state": (46, "ff of seq_no_next_state has no next_state"),
    "seq_no_clocked_on": (52, "ff of seq_no_clocked_on has no clocked_on"),
    "seq_ff_twice": (59, "has 2 ff groups; ketline handles one"),
    "seq_next_state_twice": (66, "ff of seq_next_state_twice gives next_state more than once"),
    "seq_clear_preset_var": (73, "has clear_preset_var1, clear_preset_var2, which ketline does not handle"),
    "seq_latch": (89, "cell seq_latch has a latch group"),
    "seq_statetable": (96, "cell seq_statetable has a statetable group"),
}


@pytest.mark.parametrize("cell_name", sorted(SEQUENTIAL_FAULTS))
def test_sequential_case_faults(cell_name):
    line, message = SEQUENTIAL_FAULTS[cell_name]
    with pytest.raises(LibertyError) as error:
        kit_cell(CASES / "sequential.lib", cell_name)
    print(f"{cell_name}: {error.value}")
    assert f"sequential.lib:{line}: " in str(error.value)
    assert message in str(error.value)


# Kit pad Liberty
PAD_CELL = "sky130_fd_io__top_gpiov2"
PAD_FILES = {
    "tt_027": "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib",
    "ss_125": "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib",
}
PAD_GROUNDS = ("VSS", "VSSA", "VSSD", "VSSIO", "VSSIO_Q")


def pad_kit_file(corner_name):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the pad tests need the sky130A sky130_fd_io Liberty files")
    path = kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / PAD_FILES[corner_name]
    if not path.is_file():
        pytest.fail(f"kit pad Liberty {path} is missing")
    return path


def pad_voltage(corner_name, name, volts):
    pattern = re.compile(rf'voltage_map\("{name}",[0-9.]+\);')

    def edit(text):
        assert len(pattern.findall(text)) == 1, f"the kit pad header no longer maps {name} once"
        return pattern.sub(f'voltage_map("{name}",{volts});', text)

    return edit


def pad_cell_text(path):
    text = path.read_text()
    return text[text.index(f'cell ("{PAD_CELL}")'):]


def pad_library(corner_name):
    corner = corners.corner(corner_name)
    path = pad_kit_file(corner_name)
    cell = kit_cell(path, PAD_CELL)
    for pin in cell.pins + [member for bus in cell.buses for member in bus.pins]:
        if pin.direction in ("input", "inout"):
            pin.capacitance = 0.01
    conditions = model.OperatingConditions(corner_name, 1.0, corner.vdd, corner.temp)
    bus_types = [bus.bus_type for bus in cell.buses]
    library = model.Library(f"ketline_pad_{corner_name}", kit_header(path, corner), conditions, [cell], bus_types=bus_types)
    return library, path, corner


@pytest.mark.parametrize("corner_name", sorted(PAD_FILES))
def test_kit_pad_header_copies_the_listed_fields(corner_name):
    corner = corners.corner(corner_name)
    path = pad_kit_file(corner_name)
    header = kit_header(path, corner)
    names = [name for name, _ in header]
    print(f"{corner_name} from {path.name}: {len(header)} fields")

    kit_statements = [statement for statement in read_header(path).statements if statement.name in COPIED]
    assert header == [(statement.name, statement.value) for statement in kit_statements]
    assert set(REQUIRED_FIELDS) <= set(names)
    for name in NOT_COPIED + ("define", "library_features", "bus_naming_style", "revision"):
        assert name not in names

    # Hold every supply to its own rail of the corner and every ground to zero
    maps = dict(value for name, value in header if name == "voltage_map")
    assert sorted(maps) == sorted(set(corner.supplies) | set(PAD_GROUNDS))
    for name, volts in maps.items():
        assert volts == (0.0 if name in PAD_GROUNDS else corner.supplies[name]), name


def test_kit_pad_header_at_another_corner_fails():
    with pytest.raises(LibertyError) as error:
        kit_header(pad_kit_file("tt_027"), corners.corner("ss_125"))
    print(error.value)
    assert "voltage_map VCCD is 1.8 V, more than 5 mV from the 1.6 V VCCD supply of corner ss_125" in str(error.value)


@pytest.mark.parametrize("name", ["VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH"])
def test_kit_pad_supply_of_the_tt_corner_fails_at_ss(tmp_path, name):
    tt, ss = corners.corner("tt_027"), corners.corner("ss_125")
    volts = tt.supplies[name]
    path = kit_copy(tmp_path, edit=pad_voltage("ss_125", name, f"{volts:.6f}"), source=pad_kit_file("ss_125"))
    with pytest.raises(LibertyError) as error:
        kit_header(path, ss)
    print(f"{name} at {volts} V: {error.value}")
    expected = f"voltage_map {name} is {volts} V, more than 5 mV from the {ss.supplies[name]} V {name} supply of corner ss_125"
    assert expected in str(error.value)
    assert re.search(re.escape(str(path)) + r":\d+:", str(error.value))


@pytest.mark.parametrize(
    "name, volts, passes",
    [("VDDIO", "3.0049", True), ("VDDIO", "3.0051", False), ("VSSD", "0.000000", True), ("VSSD", "0.001", False),
     ("VSSIO_Q", "3.0", False), ("VSSA", "-0.001", False)],
)
def test_kit_pad_voltage_map_limits(tmp_path, name, volts, passes):
    path = kit_copy(tmp_path, edit=pad_voltage("ss_125", name, volts), source=pad_kit_file("ss_125"))
    corner = corners.corner("ss_125")
    if passes:
        assert ("voltage_map", (name, float(volts))) in kit_header(path, corner)
        return
    with pytest.raises(LibertyError) as error:
        kit_header(path, corner)
    print(f"{name} at {volts} V: {error.value}")
    assert f"voltage_map {name} is {float(volts)} V" in str(error.value)


def test_grounds_by_name():
    for name in PAD_GROUNDS + ("VGND", "VNB"):
        assert is_ground(name), name
    for name in ("VCCD", "VCCHIB", "VDDIO", "VDDIO_Q", "VDDA", "VSWITCH", "VPWR", "VPB", "KAPWR"):
        assert not is_ground(name), name


@pytest.mark.parametrize("corner_name", sorted(PAD_FILES))
def test_written_pad_header_equals_the_kit(tmp_path, corner_name):
    library, path, corner = pad_library(corner_name)
    written = write_library(library, tmp_path / f"ketline_pad_{corner_name}.lib")
    print(f"wrote {written.name} with the header of {path.name}")

    kit_fields = [(s.name, s.value) for s in read_header(path).statements if s.name in COPIED]
    back = read_header(written)
    assert [(s.name, s.value) for s in back.statements if s.name in COPIED] == kit_fields
    assert header_differences(written, path, corner) == []
    assert back.attribute("nom_voltage") == corner.vccd
    assert [group.name for group in back.subgroups("type")] == ["sky130_fd_io__top_gpiov2_dm_bus"]


PAD_CHANGES = {
    "voltage_map VDDIO": ('voltage_map("VDDIO", 3.0);', 'voltage_map("VDDIO", 3.3);'),
    "voltage_map VSSIO_Q": ('    voltage_map("VSSIO_Q", 0.0);\n', ""),
    "voltage_map VCCHIB": ('voltage_map("VCCHIB", 1.6);', 'voltage_map("VCCHIB", 1.8);'),
    "capacitive_load_unit": ('capacitive_load_unit(1.0, "pf");', 'capacitive_load_unit(1.0, "ff");'),
    "leakage_power_unit": ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"'),
    "slew_lower_threshold_pct_rise": ("slew_lower_threshold_pct_rise : 20.0 ", "slew_lower_threshold_pct_rise : 10.0 "),
}


@pytest.mark.parametrize("field", sorted(PAD_CHANGES))
def test_changed_written_pad_field_is_caught(tmp_path, field):
    library, path, corner = pad_library("ss_125")
    written = write_library(library, tmp_path / "ketline_pad.lib")
    old, new = PAD_CHANGES[field]
    text = written.read_text()
    assert text.count(old) == 1
    written.write_text(text.replace(old, new))
    differences = header_differences(written, path, corner)
    print(f"{field}: {differences}")
    assert any(difference.startswith(field) for difference in differences)


PAD_GARBLES = {
    "voltage_map as text": (pad_voltage("tt_027", "VDDIO", '"3.3"'), 'voltage_map must be ("NAME", volts)'),
    "voltage_map with a unit": (pad_voltage("tt_027", "VCCD", "1.8V"), 'voltage_map must be ("NAME", volts)'),
    "voltage_map without volts": (replace_once('voltage_map("VDDA",3.300000);', 'voltage_map("VDDA");'), "voltage_map must be"),
    "voltage_map twice": (
        replace_once('voltage_map("VDDA",3.300000);', 'voltage_map("VDDA",3.300000);\n\tvoltage_map("VDDA",3.300000);'),
        "voltage_map VDDA appears twice",
    ),
    "unclosed output_voltage": (replace_once("vomin : -0.090; \n\t\t}\n", "vomin : -0.090; \n"), "unbalanced braces"),
    "unclosed type": (replace_once("downto    : true; \n\t } \n", "downto    : true; \n"), "unbalanced braces"),
    "broken define": (
        replace_once("define(clk_width,library,string);", "define(clk_width,library,string;"),
        "expected ',' or ')' in the arguments of define",
    ),
}


@pytest.mark.parametrize("garble", sorted(PAD_GARBLES))
def test_garbled_kit_pad_header_fails(tmp_path, garble):
    edit, message = PAD_GARBLES[garble]
    path = kit_copy(tmp_path, edit=edit, source=pad_kit_file("tt_027"))
    with pytest.raises(LibertyError) as error:
        kit_header(path, corners.corner("tt_027"))
    print(f"{garble}: {error.value}")
    assert message in str(error.value)
    assert re.search(re.escape(str(path)) + r":\d+:", str(error.value))


PAD_CUTS = {
    "inside a voltage_map": (lambda text: text.index('voltage_map("VDDIO"') + 15, "string is not closed"),
    "inside an input_voltage": (lambda text: text.index("input_voltage (GENERAL_CORE_VOLTAGE)") + 60, "file ends inside the input_voltage"),
    "inside the type": (lambda text: text.index("bit_width : 3 ; \n") + 17, "file ends inside the type group"),
    "before the cell": (lambda text: text.index(f'\tcell ("{PAD_CELL}")'), "file ends inside the library group"),
}


@pytest.mark.parametrize("cut", sorted(PAD_CUTS))
def test_truncated_kit_pad_file_fails(tmp_path, cut):
    text = pad_kit_file("tt_027").read_text()
    position, message = PAD_CUTS[cut]
    path = tmp_path / "cut.lib"
    path.write_text(text[: position(text)])
    with pytest.raises(LibertyError) as error:
        kit_header(path, corners.corner("tt_027"))
    print(f"cut {cut}: {error.value}")
    assert re.search(r"cut\.lib:\d+: " + message, str(error.value))


@pytest.mark.parametrize("corner_name", sorted(PAD_FILES))
def test_kit_pad_cell_pins(corner_name):
    path = pad_kit_file(corner_name)
    cell = kit_cell(path, PAD_CELL)
    members = [pin for bus in cell.buses for pin in bus.pins]
    print(f"{PAD_CELL}: area {cell.area}, {len(cell.pg_pins)} pg_pins, {len(cell.pins)} pins, bus bits {[pin.name for pin in members]}")

    # Count the pins of the kit's cell from its text
    text = pad_cell_text(path)
    pin_names = re.findall(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.MULTILINE)
    pg_pins = re.findall(r'^\s*pg_pin\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*voltage_name : "(\w+)";\s*pg_type : "(\w+)";', text, re.MULTILINE)
    assert len(pg_pins) == len(re.findall(r"^\s*pg_pin\s*\(", text, re.MULTILINE))
    assert [(pg.name, pg.voltage_name, pg.pg_type) for pg in cell.pg_pins] == pg_pins
    assert sorted(pin.name for pin in cell.pins + members) == sorted(pin_names)
    assert len(cell.pins) + len(members) == len(pin_names)

    # Check the bus and its type against the kit's type group
    bus_text = text[text.index("bus(DM)"):]
    bus_text = bus_text[: bus_text.index('pin ("PAD_A_NOESD_H")')]
    assert [bus.name for bus in cell.buses] == ["DM"]
    bus = cell.buses[0]
    assert [pin.name for pin in bus.pins] == re.findall(r'pin \("(DM\[\d\])"\)', bus_text) == ["DM[2]", "DM[1]", "DM[0]"]
    assert (bus.direction, bus.related_power_pin, bus.related_ground_pin) == ("input", "VCCD", "VSSD")
    head = path.read_text()
    type_text = head[head.index("type (sky130_fd_io__top_gpiov2_dm_bus)"):]
    fields = dict(re.findall(r"(bit_width|bit_from|bit_to)\s*:\s*(\d+)", type_text[: type_text.index("}")]))
    assert bus.bus_type == model.BusType(
        "sky130_fd_io__top_gpiov2_dm_bus", int(fields["bit_width"]), int(fields["bit_from"]), int(fields["bit_to"]), True
    )
    assert all(pin.direction == "input" and pin.related_power_pin == "VCCD" for pin in bus.pins)

    # Check the pad pin and the cell flags
    pad = next(pin for pin in cell.pins if pin.name == "PAD")
    assert (pad.direction, pad.function, pad.three_state, pad.is_pad) == ("inout", "(OUT)", "OE_N", True)
    assert [pin.name for pin in cell.pins if pin.is_pad] == ["PAD"]
    assert (cell.pad_cell, cell.dont_use, cell.dont_touch) == (True, True, True)

    # Keep no number but the area; the type's bit numbers are structure, not data
    assert all(pin.arcs == [] and pin.constraints == [] for pin in cell.pins + members)
    stripped = dataclasses.replace(cell, buses=[dataclasses.replace(bus, bus_type=None) for bus in cell.buses])
    assert numbers_in(stripped) == [cell.area]


def test_kit_hd_cell_has_no_bus_or_flags():
    cell = kit_cell(kit_file("tt_027"), "sky130_fd_sc_hd__ebufn_1")
    assert cell.buses == []
    assert (cell.pad_cell, cell.dont_use, cell.dont_touch) == (None, None, None)
    assert all(pin.is_pad is None for pin in cell.pins)


def pad_cell_copy(tmp_path, old, new):
    text = pad_kit_file("tt_027").read_text()
    assert text.count(old) == 1, f"the kit pad file no longer holds {old!r} once"
    path = tmp_path / "sky130_fd_io__edited.lib"
    path.write_text(text.replace(old, new))
    return path


PAD_CELL_FAULTS = {
    "bus of an undeclared type": (
        ("bus_type           : sky130_fd_io__top_gpiov2_dm_bus;", "bus_type           : nokit_bus;"),
        "bus DM of sky130_fd_io__top_gpiov2 has type 'nokit_bus', which the library does not declare",
    ),
    "member bit outside the type": (('pin ("DM[0]") {', 'pin ("DM[3]") {'), "member pin DM[3] lies outside bits 2..0"),
    "member bit repeated": (('pin ("DM[0]") {', 'pin ("DM[1]") {'), "bit 1 of bus DM appears twice"),
    "type wider than its bits": (("bit_width : 3 ;", "bit_width : 4 ;"), "has bit_width 4 but bits 2..0 make 3"),
    "type width not whole": (("bit_width : 3 ;", "bit_width : 2.5 ;"), "bit_width of type sky130_fd_io__top_gpiov2_dm_bus must be a whole number"),
    "type of integers": (("data_type : bit;", "data_type : integer;"), "must have data_type bit"),
    "is_pad garbled": (("is_pad : true;", "is_pad : yes;"), "is_pad of pin PAD must be true or false, found 'yes'"),
}


@pytest.mark.parametrize("fault", sorted(PAD_CELL_FAULTS))
def test_kit_pad_cell_faults(tmp_path, fault):
    (old, new), message = PAD_CELL_FAULTS[fault]
    path = pad_cell_copy(tmp_path, old, new)
    with pytest.raises(LibertyError) as error:
        kit_cell(path, PAD_CELL)
    print(f"{fault}: {error.value}")
    assert message in str(error.value)
    assert re.search(r"sky130_fd_io__edited\.lib:\d+: ", str(error.value))
