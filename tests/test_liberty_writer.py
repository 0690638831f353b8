# Liberty writer tests
import dataclasses
import itertools
import math
import os
import shutil
import subprocess

import pytest

from ketline import corners, kit
from ketline.liberty import model
from ketline.liberty.header import kit_cell, kit_header
from ketline.liberty.parse import LibertyError, read_library, table_values
from ketline.liberty.writer import write_library

HEADER = [
    ("technology", ("cmos",)),
    ("delay_model", "table_lookup"),
    ("time_unit", "1ns"),
    ("voltage_unit", "1V"),
    ("leakage_power_unit", "1nW"),
    ("current_unit", "1mA"),
    ("pulling_resistance_unit", "1kohm"),
    ("capacitive_load_unit", (1.0, "pf")),
    ("default_max_transition", 1.5),
    ("voltage_map", ("VGND", 0.0)),
    ("voltage_map", ("VPWR", 1.8)),
    ("input_threshold_pct_fall", 50.0),
    ("input_threshold_pct_rise", 50.0),
    ("output_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0),
    ("slew_derate_from_library", 1.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_upper_threshold_pct_fall", 80.0),
    ("slew_upper_threshold_pct_rise", 80.0),
]
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def tables(counter, rows, columns):
    # Give every entry of every table its own value
    index_1 = [round(0.01 * 3.1**row, 6) for row in range(rows)]
    index_2 = [round(0.0005 * 2.7**column, 7) for column in range(columns)]
    result = {}
    for kind in TABLE_KINDS:
        values = [
            [round(0.004 + 0.0137 * next(counter) + 1.3e-7 * row * column, 9) for column in range(columns)]
            for row in range(rows)
        ]
        result[kind] = model.Table(list(index_1), list(index_2), values)
    return result


def supplies():
    return [model.PgPin("VGND", "primary_ground", "VGND"), model.PgPin("VPWR", "primary_power", "VPWR")]


def supplied(name, direction, **fields):
    return model.Pin(name, direction, related_power_pin="VPWR", related_ground_pin="VGND", **fields)


def two_cells():
    counter = itertools.count(1)
    inverter = model.Cell(
        "ketline_test_inv",
        3.7536,
        pg_pins=supplies(),
        pins=[
            supplied("A", "input", capacitance=0.0023, rise_capacitance=0.0024, fall_capacitance=0.0022),
            supplied("Y", "output", function="!A", arcs=[model.Arc("A", "negative_unate", tables=tables(counter, 3, 4))]),
        ],
    )
    enabled = model.Cell(
        "ketline_test_ebuf",
        10.0096,
        pg_pins=supplies(),
        pins=[
            supplied("A", "input", capacitance=0.0018),
            supplied("TE_B", "input", capacitance=0.0031),
            supplied(
                "Z",
                "output",
                function="A",
                three_state="TE_B",
                arcs=[
                    model.Arc("A", "positive_unate", when="!TE_B", sdf_cond="TE_B == 1'b0", tables=tables(counter, 5, 2)),
                    model.Arc("TE_B", "negative_unate", "three_state_enable", tables=tables(counter, 5, 2)),
                    model.Arc("TE_B", "positive_unate", "three_state_disable", tables=tables(counter, 5, 2)),
                ],
            ),
        ],
    )
    return [inverter, enabled]


def constraint_tables(counter, kinds, rows=3, columns=3):
    # Give every entry its own value, negative in the first row, as setup and hold often are
    index_1 = [round(0.01 + 0.45 * row**1.5, 6) for row in range(rows)]
    index_2 = [round(0.015 + 0.4 * column**1.5, 6) for column in range(columns)]
    result = {}
    for kind in kinds:
        values = [
            [round(0.0113 * next(counter) - (0.4 if row == 0 else 0.0), 9) for column in range(columns)]
            for row in range(rows)
        ]
        result[kind] = model.Table(list(index_1), list(index_2), values)
    return result


def pulse_tables(counter, kinds, points=3):
    index_1 = [round(0.01 + 0.5 * point**1.4, 6) for point in range(points)]
    return {
        kind: model.Table(list(index_1), None, [round(0.15 + 0.0171 * next(counter), 9) for _ in range(points)])
        for kind in kinds
    }


def both_edges(counter, rows, columns, kinds=TABLE_KINDS):
    every = tables(counter, rows, columns)
    return {kind: every[kind] for kind in kinds}


def flop_cell(counter):
    setup_hold = ("rise_constraint", "fall_constraint")
    return model.Cell(
        "ketline_test_dfrtp",
        25.024,
        pg_pins=supplies(),
        pins=[
            supplied(
                "CLK",
                "input",
                clock=True,
                capacitance=0.0018,
                constraints=[
                    model.Constraint("CLK", "min_pulse_width", pulse_tables(counter, setup_hold), related_output_pin="Q"),
                ],
            ),
            supplied(
                "D",
                "input",
                clock=False,
                capacitance=0.0019,
                constraints=[
                    model.Constraint("CLK", "setup_rising", constraint_tables(counter, setup_hold)),
                    model.Constraint("CLK", "hold_rising", constraint_tables(counter, setup_hold)),
                ],
            ),
            supplied(
                "RESET_B",
                "input",
                capacitance=0.0035,
                constraints=[
                    model.Constraint("CLK", "recovery_rising", constraint_tables(counter, ("rise_constraint",))),
                    model.Constraint("CLK", "removal_rising", constraint_tables(counter, ("rise_constraint",))),
                    model.Constraint(
                        "RESET_B", "min_pulse_width", pulse_tables(counter, ("fall_constraint",)), related_output_pin="Q"
                    ),
                ],
            ),
            supplied(
                "Q",
                "output",
                function="IQ",
                arcs=[
                    model.Arc("CLK", "non_unate", "rising_edge", tables=tables(counter, 4, 3)),
                    model.Arc(
                        "RESET_B", "positive_unate", "clear",
                        tables=both_edges(counter, 4, 3, ("cell_fall", "fall_transition")),
                    ),
                ],
            ),
        ],
        ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
    )


def three_state_cell(counter):
    return model.Cell(
        "ketline_test_ebufn",
        10.0096,
        pg_pins=supplies(),
        pins=[
            supplied("A", "input", capacitance=0.0018),
            supplied("TE_B", "input", capacitance=0.0041),
            supplied(
                "Z",
                "output",
                function="A",
                three_state="TE_B",
                capacitance=0.0027,
                arcs=[
                    model.Arc("A", "positive_unate", tables=tables(counter, 4, 3)),
                    model.Arc("TE_B", "negative_unate", "three_state_enable", tables=tables(counter, 4, 3)),
                    model.Arc("TE_B", "positive_unate", "three_state_disable", tables=tables(counter, 4, 3)),
                ],
            ),
        ],
    )


def tie_cell():
    return model.Cell(
        "ketline_test_conb",
        3.7536,
        pg_pins=supplies(),
        pins=[supplied("HI", "output", function="1"), supplied("LO", "output", function="0")],
    )


def sequential_cells():
    counter = itertools.count(1)
    return [flop_cell(counter), three_state_cell(counter), tie_cell()]


def small_library(cells=None):
    conditions = model.OperatingConditions("tt_027", 1.0, 1.8, 27.0)
    return model.Library(
        "ketline_test", list(HEADER), conditions, two_cells() if cells is None else cells,
        comment="Generated by ketline from test tables",
    )


def arc(library, cell=0, pin=1, index=0):
    return library.cells[cell].pins[pin].arcs[index]


def table(library, kind, cell=0, pin=1, index=0):
    return arc(library, cell, pin, index).tables[kind]


def run_sta(path, tmp_path, extra=""):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {{{path}}}\nforeach cell [get_lib_cells */*] {{ puts "cell [get_name $cell]" }}\n{extra}')
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    print(output.strip())
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    cells = sorted(line.split()[1] for line in output.splitlines() if line.startswith("cell "))
    return result.returncode, complaints, cells


def run_yosys(path):
    if shutil.which("yosys") is None:
        pytest.fail("Yosys is not on PATH")
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# Round trip
def test_round_trip_keeps_every_number(tmp_path):
    library = small_library()
    path = write_library(library, tmp_path / "ketline_test.lib")
    back = read_library(path)
    print(f"wrote {path.name}: {path.stat().st_size} bytes, {len(back.subgroups('cell'))} cells")

    # Check that the test tables really differ everywhere
    every_value = [
        value
        for cell in library.cells
        for pin in cell.pins
        for arc in pin.arcs
        for table in arc.tables.values()
        for row in table.values
        for value in row
    ]
    assert len(set(every_value)) == len(every_value)

    assert back.name == "ketline_test"
    nominal = ("nom_process", "nom_temperature", "nom_voltage")
    assert [(s.name, s.value) for s in back.statements if s.name not in nominal + ("default_operating_conditions",)] == HEADER
    assert [back.attribute(name) for name in nominal] == [1.0, 27.0, 1.8]
    assert back.attribute("default_operating_conditions") == "tt_027"
    assert back.subgroup("operating_conditions", "tt_027").attribute("temperature") == 27.0
    assert sorted(group.name for group in back.subgroups("lu_table_template")) == ["delay_template_3x4", "delay_template_5x2"]

    for cell in library.cells:
        group = back.subgroup("cell", cell.name)
        assert group.attribute("area") == cell.area
        assert [(g.name, g.attribute("pg_type"), g.attribute("voltage_name")) for g in group.subgroups("pg_pin")] == [
            (pg.name, pg.pg_type, pg.voltage_name) for pg in cell.pg_pins
        ]
        for pin in cell.pins:
            pin_group = group.subgroup("pin", pin.name)
            for name in ("direction", "function", "capacitance", "rise_capacitance", "fall_capacitance",
                         "related_power_pin", "related_ground_pin", "three_state"):
                assert pin_group.attribute(name) == getattr(pin, name), f"{cell.name} {pin.name} {name}"
            timings = pin_group.subgroups("timing")
            assert len(timings) == len(pin.arcs)
            for arc, timing in zip(pin.arcs, timings):
                for name in ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond"):
                    assert timing.attribute(name) == getattr(arc, name)
                assert [table.kind for table in timing.groups] == [kind for kind in TABLE_KINDS if kind in arc.tables]
                for table_group in timing.groups:
                    table = arc.tables[table_group.kind]
                    assert table_values(table_group) == (table.index_1, table.index_2, table.values)


def test_comment_follows_the_opening_line(tmp_path):
    path = write_library(small_library(), tmp_path / "ketline_test.lib")
    lines = path.read_text().splitlines()
    assert lines[0] == 'library ("ketline_test") {'
    assert lines[1] == "    /* Generated by ketline from test tables */"

    # Write a comment of several lines as one block
    library = small_library()
    library.comment = "Generated by ketline\nfrom runs 1 and 2"
    lines = write_library(library, tmp_path / "ketline_test.lib").read_text().splitlines()
    assert lines[1:5] == ["    /*", "     * Generated by ketline", "     * from runs 1 and 2", "     */"]


def test_numbers_keep_ten_digits(tmp_path):
    library = small_library()
    grid = table(library, "cell_rise")
    grid.values[0][0] = 0.123456789012345
    grid.values[0][1] = 1.234567890123e-5
    back = read_library(write_library(library, tmp_path / "ketline_test.lib"))
    timing = back.subgroup("cell", "ketline_test_inv").subgroup("pin", "Y").subgroups("timing")[0]
    values = table_values(timing.subgroup("cell_rise", "delay_template_3x4"))[2]
    assert math.isclose(values[0][0], 0.123456789012345, rel_tol=1e-9)
    assert math.isclose(values[0][1], 1.234567890123e-5, rel_tol=1e-9)


def test_limits_that_pass(tmp_path):
    # Allow a zero transition, a zero index, a negative delay and index steps that ten digits still show
    library = small_library()
    table(library, "rise_transition").values[0][0] = 0.0
    table(library, "cell_rise").values[0][0] = -0.001
    for grid in arc(library).tables.values():
        grid.index_1[0] = 0.0
        grid.index_2[0] = 0.0
        grid.index_1[2] = grid.index_1[1] * (1 + 1e-8)
    back = read_library(write_library(library, tmp_path / "ketline_test.lib"))
    timing = back.subgroup("cell", "ketline_test_inv").subgroup("pin", "Y").subgroups("timing")[0]
    index_1, index_2, values = table_values(timing.subgroup("cell_rise", "delay_template_3x4"))
    assert index_1[0] == index_2[0] == 0.0 and index_1[2] > index_1[1]
    assert values[0][0] == -0.001


# Readers downstream
def test_opensta_reads_without_warning(tmp_path):
    path = write_library(small_library(), tmp_path / "ketline_test.lib")
    code, complaints, cells = run_sta(path, tmp_path)
    assert code == 0
    assert complaints == []
    assert cells == ["ketline_test_ebuf", "ketline_test_inv"]


def test_opensta_check_catches_a_warning(tmp_path):
    path = write_library(small_library(), tmp_path / "ketline_test.lib")
    text = path.read_text()
    path.write_text(text.replace('related_pin : "A" ;', 'related_pin : "Q" ;', 1))
    code, complaints, _ = run_sta(path, tmp_path)
    assert complaints, "OpenSTA gave no warning for an arc from an unknown pin"


def test_yosys_reads(tmp_path):
    path = write_library(small_library(), tmp_path / "ketline_test.lib")
    code, output = run_yosys(path)
    print(output.strip().splitlines()[-1])
    assert code == 0
    assert "Imported 2 cell types from liberty file." in output


def test_kit_header_and_pins_read_cleanly(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; this test needs the sky130A hd Liberty files")
    corner = corners.corner("tt_027")
    source = kit.nearest_hd_liberty(corner)[0]
    counter = itertools.count(1)
    cells = []
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__ebufn_1"):
        cell = kit_cell(source, name)
        inputs = [pin for pin in cell.pins if pin.direction == "input"]
        for pin in inputs:
            pin.capacitance = 0.002
        for pin in cell.pins:
            if pin.direction == "output":
                pin.arcs = [model.Arc(related.name, "non_unate", tables=tables(counter, 7, 7)) for related in inputs]
        cells.append(cell)
    conditions = model.OperatingConditions("tt_027", 1.0, corner.vdd, corner.temp)
    library = model.Library("ketline_tt_027", kit_header(source, corner), conditions, cells)
    path = write_library(library, tmp_path / "ketline_tt_027.lib")

    code, complaints, names = run_sta(path, tmp_path)
    assert code == 0 and complaints == []
    assert names == sorted(cell.name for cell in cells)
    code, output = run_yosys(path)
    assert code == 0 and "Imported 3 cell types from liberty file." in output


# Flip-flop, three-state and tie cells
def kit_tt_header():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; this test needs the sky130A hd Liberty files")
    corner = corners.corner("tt_027")
    return kit_header(kit.nearest_hd_liberty(corner)[0], corner), corner


def sequential_library(header=None, cells=None):
    conditions = model.OperatingConditions("tt_027", 1.0, 1.8, 27.0)
    cells = sequential_cells() if cells is None else cells
    return model.Library("ketline_sequential", list(HEADER) if header is None else header, conditions, cells)


def flop_pin(library, name):
    return next(pin for pin in library.cells[0].pins if pin.name == name)


def every_table(library):
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.arcs + pin.constraints:
                yield from timing.tables.values()


def expected_values(table):
    # A one-dimensional table reads back as one row with an empty index_2
    if not table.index_2:
        return (table.index_1, [], [table.values])
    return (table.index_1, table.index_2, table.values)


def test_sequential_cells_round_trip(tmp_path):
    header, _ = kit_tt_header()
    library = sequential_library(header)
    path = write_library(library, tmp_path / "ketline_sequential.lib")
    back = read_library(path)
    print(f"wrote {path.name}: {path.stat().st_size} bytes, {len(back.subgroups('cell'))} cells")

    # Check that the test tables really differ everywhere
    every_value = [value for table in every_table(library) for row in expected_values(table)[2] for value in row]
    assert len(set(every_value)) == len(every_value)
    assert min(every_value) < 0

    templates = {group.name: group for group in back.subgroups("lu_table_template")}
    assert sorted(templates) == ["constraint_template_3", "constraint_template_3x3", "delay_template_4x3"]
    assert [s.value for s in templates["constraint_template_3"].statements if s.name.startswith("variable")] == [
        "related_pin_transition"
    ]
    assert [s.value for s in templates["constraint_template_3x3"].statements if s.name.startswith("variable")] == [
        "related_pin_transition",
        "constrained_pin_transition",
    ]

    for cell in library.cells:
        group = back.subgroup("cell", cell.name)
        assert group.attribute("area") == cell.area

        # Compare the ff group and the state names it lets functions use
        ff_groups = group.subgroups("ff")
        if cell.ff is None:
            assert ff_groups == []
        else:
            assert len(ff_groups) == 1 and ff_groups[0].args == cell.ff["names"]
            assert {s.name: s.value for s in ff_groups[0].statements} == {
                key: value for key, value in cell.ff.items() if key != "names"
            }
            assert group.groups.index(ff_groups[0]) < group.groups.index(group.subgroups("pin")[0])

        assert [pin.name for pin in group.subgroups("pin")] == [pin.name for pin in cell.pins]
        for pin in cell.pins:
            pin_group = group.subgroup("pin", pin.name)
            for name in ("direction", "function", "capacitance", "three_state"):
                assert pin_group.attribute(name) == getattr(pin, name), f"{cell.name} {pin.name} {name}"
            assert pin_group.attribute("clock") == {True: "true", False: "false", None: None}[pin.clock]

            # Compare every arc and constraint, table by table
            timings = pin_group.subgroups("timing")
            assert len(timings) == len(pin.arcs) + len(pin.constraints)
            for timing, written in zip(timings, pin.arcs + pin.constraints):
                assert timing.attribute("related_pin") == written.related_pin
                assert timing.attribute("timing_type") == written.timing_type
                if isinstance(written, model.Constraint):
                    assert timing.attribute("related_output_pin") == written.related_output_pin
                    assert timing.attribute("timing_sense") is None
                else:
                    assert timing.attribute("timing_sense") == written.timing_sense
                assert sorted(table.kind for table in timing.groups) == sorted(written.tables)
                for table_group in timing.groups:
                    assert table_values(table_group) == expected_values(written.tables[table_group.kind])
                    assert table_values(table_group, back) == expected_values(written.tables[table_group.kind])


REPORTED = {
    "ketline_test_dfrtp": ["CLK -> CLK", "width", "setup", "hold", "recovery", "removal", "Reg Clk to Q", "Reg Set/Clr",
                           "RESET_B -> RESET_B", "Q output function=IQ"],
    "ketline_test_ebufn": ["Z tristate enable=!TE_B function=A", "tristate enable", "tristate disable"],
    "ketline_test_conb": ["HI output function=1", "LO output function=0"],
}


def test_opensta_reads_the_sequential_cells(tmp_path):
    header, _ = kit_tt_header()
    path = write_library(sequential_library(header), tmp_path / "ketline_sequential.lib")
    report = tmp_path / "report.txt"
    commands = "".join(f"report_lib_cell ketline_sequential/{name} >> {{{report}}}\n" for name in REPORTED)
    code, complaints, cells = run_sta(path, tmp_path, commands)
    assert code == 0
    assert complaints == []
    assert cells == sorted(REPORTED)

    # Look for each cell's arcs in its report
    if not report.is_file():
        pytest.fail("OpenSTA wrote no report_lib_cell output")
    sections = report.read_text().split("Cell ")[1:]
    print(f"report_lib_cell gave {len(sections)} sections")
    assert [section.split()[0] for section in sections] == list(REPORTED)
    for section in sections:
        for text in REPORTED[section.split()[0]]:
            assert text in section, f"{section.split()[0]} report lacks {text!r}"


def test_opensta_warns_about_a_state_name_without_the_ff_group(tmp_path):
    header, _ = kit_tt_header()
    path = write_library(sequential_library(header), tmp_path / "ketline_sequential.lib")
    text = path.read_text()
    start = text.index('        ff ("IQ", "IQ_N") {')
    end = text.index("        }\n", start) + len("        }\n")
    path.write_text(text[:start] + text[end:])
    code, complaints, _ = run_sta(path, tmp_path)
    assert complaints, "OpenSTA gave no warning for a function naming IQ with no ff group"


def test_yosys_reads_the_sequential_cells(tmp_path):
    header, _ = kit_tt_header()
    path = write_library(sequential_library(header), tmp_path / "ketline_sequential.lib")
    code, output = run_yosys(path)
    print(output.strip().splitlines()[-1])
    assert code == 0
    assert "Imported 3 cell types from liberty file." in output


def test_kit_sequential_definitions_read_cleanly(tmp_path):
    header, corner = kit_tt_header()
    source = kit.nearest_hd_liberty(corner)[0]
    counter = itertools.count(1)
    cells = []
    for name in ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__conb_1"):
        cells.append(kit_cell(source, name))
    flop, buffer, tie = cells

    # Put made-up numbers on the kit's pin definitions
    pins = {pin.name: pin for pin in flop.pins}
    for pin in flop.pins + buffer.pins:
        if pin.direction == "input":
            pin.capacitance = 0.002
    pins["D"].constraints = [
        model.Constraint("CLK", kind, constraint_tables(counter, ("rise_constraint", "fall_constraint")))
        for kind in ("setup_rising", "hold_rising")
    ]
    pins["RESET_B"].constraints = [
        model.Constraint("CLK", kind, constraint_tables(counter, ("rise_constraint",)))
        for kind in ("recovery_rising", "removal_rising")
    ]
    pins["CLK"].constraints = [
        model.Constraint("CLK", "min_pulse_width", pulse_tables(counter, ("rise_constraint", "fall_constraint")))
    ]
    pins["Q"].arcs = [
        model.Arc("CLK", "non_unate", "rising_edge", tables=tables(counter, 7, 7)),
        model.Arc("RESET_B", "positive_unate", "clear", tables=both_edges(counter, 7, 7, ("cell_fall", "fall_transition"))),
    ]
    output = next(pin for pin in buffer.pins if pin.name == "Z")
    output.arcs = [
        model.Arc("A", "positive_unate", tables=tables(counter, 7, 7)),
        model.Arc("TE_B", "negative_unate", "three_state_enable", tables=tables(counter, 7, 7)),
        model.Arc("TE_B", "positive_unate", "three_state_disable", tables=tables(counter, 7, 7)),
    ]
    conditions = model.OperatingConditions("tt_027", 1.0, corner.vdd, corner.temp)
    path = write_library(model.Library("ketline_tt_027", header, conditions, cells), tmp_path / "ketline_tt_027.lib")

    code, complaints, names = run_sta(path, tmp_path)
    assert code == 0 and complaints == []
    assert names == sorted(cell.name for cell in cells)
    code, output = run_yosys(path)
    assert code == 0 and "Imported 3 cell types from liberty file." in output
    assert 'clock : false ;' in path.read_text()


def test_sequential_limits_that_pass(tmp_path):
    library = sequential_library()
    flop = library.cells[0]

    # Allow a zero and a negative check, a tiny pulse width and a zero slew point
    setup = flop_pin(library, "D").constraints[0].tables["rise_constraint"]
    setup.values[1][1] = 0.0
    setup.values[2][2] = -1e-9
    setup.index_1[0] = 0.0
    setup.index_2[0] = 0.0
    pulse = flop_pin(library, "CLK").constraints[0].tables["fall_constraint"]
    pulse.values[1] = 1e-9
    pulse.index_2 = []

    # Allow an enable flop's next_state, a preset with its rise pair and falling-edge checks
    flop.pins.insert(1, supplied("DE", "input", capacitance=0.0017))
    flop.pins.insert(1, supplied("SET_B", "input", capacitance=0.0021))
    flop.ff = {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)",
               "clear": "!RESET_B", "preset": "!SET_B"}
    counter = itertools.count(500)
    flop_pin(library, "Q").arcs.append(
        model.Arc("SET_B", "negative_unate", "preset", tables=both_edges(counter, 4, 3, ("cell_rise", "rise_transition")))
    )
    flop_pin(library, "DE").constraints = [
        model.Constraint("CLK", kind, constraint_tables(counter, ("rise_constraint", "fall_constraint")))
        for kind in ("setup_falling", "hold_falling")
    ]
    path = write_library(library, tmp_path / "ketline_sequential.lib")

    back = read_library(path).subgroup("cell", "ketline_test_dfrtp")
    timing = back.subgroup("pin", "D").subgroups("timing")[0]
    values = table_values(timing.subgroup("rise_constraint", "constraint_template_3x3"))
    assert values[0][0] == values[1][0] == 0.0
    assert values[2][1][1] == 0.0 and values[2][2][2] == -1e-9
    timing = back.subgroup("pin", "CLK").subgroups("timing")[0]
    assert table_values(timing.subgroup("fall_constraint", "constraint_template_3"))[2][0][1] == 1e-9
    assert back.subgroups("ff")[0].attribute("preset") == "!SET_B"

    code, complaints, cells = run_sta(path, tmp_path)
    assert code == 0 and complaints == []
    assert "ketline_test_dfrtp" in cells


def set_flop_ff(library, **fields):
    library.cells[0].ff = {**library.cells[0].ff, **fields}


def constraint(library, pin, index=0):
    return flop_pin(library, pin).constraints[index]


def clear_arc(library):
    return flop_pin(library, "Q").arcs[1]


def disable_arc(library):
    return library.cells[1].pins[2].arcs[2]


def add_table(tables, kind, source):
    tables[kind] = model.Table(list(source.index_1), list(source.index_2), [list(row) for row in source.values])


def preset_arc(library):
    arc = clear_arc(library)
    arc.timing_type = "preset"
    arc.tables = {"cell_rise": arc.tables.pop("cell_fall"), "rise_transition": arc.tables.pop("fall_transition")}


INVALID_SEQUENTIAL = {
    "ff clocked_on names the output": ("clocked_on 'Q' names Q, which", lambda lib: set_flop_ff(lib, clocked_on="Q")),
    "ff next_state names the output": ("next_state 'D & Q' names Q, which", lambda lib: set_flop_ff(lib, next_state="D & Q")),
    "ff next_state names an unknown pin": ("next_state 'DATA' names DATA", lambda lib: set_flop_ff(lib, next_state="DATA")),
    "ff clear names a supply": ("clear '!VPWR' names VPWR", lambda lib: set_flop_ff(lib, clear="!VPWR")),
    "ff preset names a state": ("preset 'IQ_N' names IQ_N", lambda lib: set_flop_ff(lib, preset="IQ_N")),
    "ff clear names the other state": ("clear 'IQ' names IQ", lambda lib: set_flop_ff(lib, clear="IQ")),
    "ff without clocked_on": ("ff has no clocked_on", lambda lib: lib.cells[0].ff.pop("clocked_on")),
    "ff without next_state": ("ff has no next_state", lambda lib: set_flop_ff(lib, next_state=None)),
    "ff with an unknown field": ("unknown ff fields ['clear_preset_var1']", lambda lib: set_flop_ff(lib, clear_preset_var1="L")),
    "ff state named as a pin": ("state name D is also a pin", lambda lib: set_flop_ff(lib, names=("D", "IQ_N"))),
    "ff with one state name": ("names must be two state names", lambda lib: set_flop_ff(lib, names=("IQ",))),
    "ff states alike": ("both IQ", lambda lib: set_flop_ff(lib, names=("IQ", "IQ"))),
    "ff state with a space": ("is not a Liberty identifier", lambda lib: set_flop_ff(lib, names=("I Q", "IQ_N"))),
    "function of the state without ff": ("names IQ, which", lambda lib: setattr(lib.cells[0], "ff", None)),
    "function of a state of another name": ("names QS, which", lambda lib: setattr(flop_pin(lib, "Q"), "function", "QS")),
    "clock on an output": ("clock on a pin that is not an input", lambda lib: setattr(flop_pin(lib, "Q"), "clock", True)),
    "clock as text": ("clock must be True, False or None", lambda lib: setattr(flop_pin(lib, "CLK"), "clock", "true")),
    "nan setup": (
        "setup_rising from CLK rise_constraint: a value is not a finite number",
        lambda lib: set_value(constraint(lib, "D").tables["rise_constraint"], 1, 2, math.nan),
    ),
    "infinite hold": (
        "hold_rising from CLK fall_constraint: a value is not a finite number",
        lambda lib: set_value(constraint(lib, "D", 1).tables["fall_constraint"], 2, 0, -math.inf),
    ),
    "infinite pulse width": (
        "min_pulse_width from CLK rise_constraint: a value is not a finite number",
        lambda lib: constraint(lib, "CLK").tables["rise_constraint"].values.__setitem__(0, math.inf),
    ),
    "zero pulse width": (
        "a pulse width must be positive, found 0.0",
        lambda lib: constraint(lib, "CLK").tables["fall_constraint"].values.__setitem__(2, 0.0),
    ),
    "negative pulse width": (
        "a pulse width must be positive, found -1e-12",
        lambda lib: constraint(lib, "RESET_B", 2).tables["fall_constraint"].values.__setitem__(0, -1e-12),
    ),
    "pulse width with an index_2": (
        "a one-dimensional table has no index_2",
        lambda lib: setattr(constraint(lib, "CLK").tables["rise_constraint"], "index_2", [0.01, 0.1, 1.0]),
    ),
    "pulse width with rows": (
        "values of a one-dimensional table must be a flat list",
        lambda lib: setattr(constraint(lib, "CLK").tables["rise_constraint"], "values", [[0.2, 0.3, 0.4]]),
    ),
    "pulse width one value short": (
        "values shape does not match the 3 points of index_1: 2 values",
        lambda lib: constraint(lib, "CLK").tables["rise_constraint"].values.pop(),
    ),
    "setup with flat values": (
        "values must be a list of rows",
        lambda lib: setattr(constraint(lib, "D").tables["rise_constraint"], "values", [0.1, 0.2, 0.3]),
    ),
    "setup without index_2": (
        "index_2 must be a list of numbers",
        lambda lib: setattr(constraint(lib, "D").tables["rise_constraint"], "index_2", None),
    ),
    "setup short row": ("values shape does not match the 3x3", lambda lib: constraint(lib, "D").tables["fall_constraint"].values[1].pop()),
    "setup clock slew below zero": (
        "index_1 starts below zero",
        lambda lib: set_index(constraint(lib, "D").tables["rise_constraint"], "index_1", 0, -1e-12),
    ),
    "recovery data slews not increasing": (
        "index_2 is not strictly increasing",
        lambda lib: constraint(lib, "RESET_B").tables["rise_constraint"].index_2.reverse(),
    ),
    "unknown constraint type": ("'skew_rising' is not a constraint", lambda lib: setattr(constraint(lib, "D"), "timing_type", "skew_rising")),
    "delay type as a constraint": ("'rising_edge' is not a constraint", lambda lib: setattr(constraint(lib, "D"), "timing_type", "rising_edge")),
    "constraint type as an arc": ("'setup_rising' is not a delay arc", lambda lib: setattr(clear_arc(lib), "timing_type", "setup_rising")),
    "unknown constraint table": (
        "unknown constraint tables ['rise_transition']",
        lambda lib: constraint(lib, "D").tables.update(rise_transition=constraint(lib, "D").tables["rise_constraint"]),
    ),
    "constraint without tables": ("no rise_constraint or fall_constraint", lambda lib: constraint(lib, "D").tables.clear()),
    "constraint on an output": (
        "constraints on a pin of direction output",
        lambda lib: flop_pin(lib, "Q").constraints.append(constraint(lib, "D")),
    ),
    "setup related to an output": ("related_pin 'Q' is not an input", lambda lib: setattr(constraint(lib, "D"), "related_pin", "Q")),
    "setup related to itself": ("relates D to itself", lambda lib: setattr(constraint(lib, "D"), "related_pin", "D")),
    "pulse width related to another pin": (
        "must relate to its own pin RESET_B, not CLK",
        lambda lib: setattr(constraint(lib, "RESET_B", 2), "related_pin", "CLK"),
    ),
    "related_output_pin an input": (
        "related_output_pin 'D' is not an output",
        lambda lib: setattr(constraint(lib, "CLK"), "related_output_pin", "D"),
    ),
    "clear arc with cell_rise": (
        "a clear arc carries only cell_fall and fall_transition, not cell_rise",
        lambda lib: add_table(clear_arc(lib).tables, "cell_rise", clear_arc(lib).tables["cell_fall"]),
    ),
    "clear arc with rise_transition": (
        "not rise_transition",
        lambda lib: add_table(clear_arc(lib).tables, "rise_transition", clear_arc(lib).tables["fall_transition"]),
    ),
    "clear arc without cell_fall": ("a clear arc needs cell_fall", lambda lib: clear_arc(lib).tables.pop("cell_fall")),
    "clear arc without fall_transition": (
        "no fall_transition beside the delay tables",
        lambda lib: clear_arc(lib).tables.pop("fall_transition"),
    ),
    "clear arc without a clear": ("needs an ff group with a clear", lambda lib: lib.cells[0].ff.pop("clear")),
    "preset arc without a preset": ("needs an ff group with a preset", lambda lib: preset_arc(lib)),
    "preset arc with cell_fall": (
        "a preset arc carries only cell_rise and rise_transition, not cell_fall",
        lambda lib: (set_flop_ff(lib, preset="!RESET_B"), setattr(clear_arc(lib), "timing_type", "preset")),
    ),
    "three_state_disable without transitions": (
        "no rise_transition, fall_transition beside",
        lambda lib: [disable_arc(lib).tables.pop(kind) for kind in ("rise_transition", "fall_transition")],
    ),
    "three_state_disable without fall_transition": (
        "no fall_transition beside",
        lambda lib: disable_arc(lib).tables.pop("fall_transition"),
    ),
    "three_state_disable without cell_fall": ("no cell_fall", lambda lib: disable_arc(lib).tables.pop("cell_fall")),
}


@pytest.mark.parametrize("case", sorted(INVALID_SEQUENTIAL))
def test_invalid_sequential_library_writes_nothing(tmp_path, case):
    expected, change = INVALID_SEQUENTIAL[case]
    library = sequential_library()
    change(library)
    with pytest.raises(LibertyError) as error:
        write_library(library, tmp_path / "ketline_sequential.lib")
    print(f"{case}: {error.value}")
    assert expected in str(error.value)
    assert sorted(os.listdir(tmp_path)) == []


@pytest.mark.parametrize("values", [[0.2, -0.05, 0.0], [0.0, -0.05, 0.2], [-0.05, 0.2, 0.0]])
def test_pulse_width_error_names_the_least(tmp_path, values):
    library = sequential_library()
    constraint(library, "CLK").tables["rise_constraint"].values = list(values)
    with pytest.raises(LibertyError, match=r"a pulse width must be positive, found -0\.05\Z"):
        write_library(library, tmp_path / "ketline_sequential.lib")
    assert sorted(os.listdir(tmp_path)) == []


# Refused inputs
def set_value(target, row, column, value):
    target.values[row][column] = value


def set_index(target, name, position, value):
    getattr(target, name)[position] = value


INVALID = {
    "short row": ("values shape does not match", lambda lib: table(lib, "cell_rise").values[1].pop()),
    "missing row": ("values shape does not match", lambda lib: table(lib, "cell_fall").values.pop()),
    "extra column": ("values shape does not match", lambda lib: table(lib, "fall_transition").values[2].append(0.5)),
    "index_1 repeats": (
        "index_1 is not strictly increasing",
        lambda lib: set_index(table(lib, "cell_rise"), "index_1", 1, table(lib, "cell_rise").index_1[0]),
    ),
    "index_1 falls by a hair": (
        "index_1 is not strictly increasing",
        lambda lib: set_index(table(lib, "cell_fall"), "index_1", 2, table(lib, "cell_fall").index_1[1] - 1e-12),
    ),
    "index_1 rises below ten digits": (
        "index_1 is not strictly increasing",
        lambda lib: set_index(table(lib, "cell_fall"), "index_1", 2, table(lib, "cell_fall").index_1[1] * (1 + 1e-12)),
    ),
    "index_2 falls": ("index_2 is not strictly increasing", lambda lib: table(lib, "cell_rise").index_2.reverse()),
    "empty index_2": ("index_2 is empty", lambda lib: setattr(table(lib, "cell_rise"), "index_2", [])),
    "nan value": ("not a finite number", lambda lib: set_value(table(lib, "cell_rise"), 0, 0, float("nan"))),
    "infinite value": ("not a finite number", lambda lib: set_value(table(lib, "cell_fall"), 1, 1, float("inf"))),
    "infinite index": ("index_2 is not a finite", lambda lib: set_index(table(lib, "cell_rise"), "index_2", -1, math.inf)),
    "text value": ("not a number", lambda lib: set_value(table(lib, "cell_rise"), 0, 0, "fast")),
    "negative rise transition": (
        "rise_transition: negative transition",
        lambda lib: set_value(table(lib, "rise_transition"), 0, 0, -1e-12),
    ),
    "negative fall transition": (
        "fall_transition: negative transition",
        lambda lib: set_value(table(lib, "fall_transition"), 2, 3, -0.001),
    ),
    "negative input transition": ("index_1 starts below zero", lambda lib: set_index(table(lib, "cell_rise"), "index_1", 0, -1e-12)),
    "negative load": ("index_2 starts below zero", lambda lib: set_index(table(lib, "cell_fall"), "index_2", 0, -1e-12)),
    "related_pin is the output": ("related_pin 'Y' is not an input pin", lambda lib: setattr(arc(lib), "related_pin", "Y")),
    "related_pin unknown": ("related_pin 'Q' is not an input pin", lambda lib: setattr(arc(lib), "related_pin", "Q")),
    "related_pin is a supply": ("related_pin 'VPWR' is not an input pin", lambda lib: setattr(arc(lib), "related_pin", "VPWR")),
    "no cell_fall": ("no cell_fall", lambda lib: arc(lib).tables.pop("cell_fall")),
    "no cell_rise": ("no cell_rise", lambda lib: arc(lib, 1, 2, 2).tables.pop("cell_rise")),
    "no rise_transition": ("no rise_transition", lambda lib: arc(lib, 1, 2, 1).tables.pop("rise_transition")),
    "no fall_transition": ("no fall_transition", lambda lib: arc(lib).tables.pop("fall_transition")),
    "unknown table": ("unknown tables", lambda lib: arc(lib).tables.update(rise_power=table(lib, "cell_rise"))),
    "unknown timing_sense": ("unknown timing_sense", lambda lib: setattr(arc(lib), "timing_sense", "positive")),
    "arc on an input pin": ("timing arcs on a pin of direction input", lambda lib: lib.cells[0].pins[0].arcs.append(arc(lib))),
    "negative capacitance": ("capacitance is negative", lambda lib: setattr(lib.cells[0].pins[0], "capacitance", -1e-6)),
    "nan area": ("area is not a finite number", lambda lib: setattr(lib.cells[1], "area", math.nan)),
    "cell twice": ("appears twice", lambda lib: lib.cells.append(lib.cells[0])),
    "pin twice": ("appears twice", lambda lib: lib.cells[0].pins.append(lib.cells[0].pins[0])),
    "voltage_name without a map": ("has no voltage_map", lambda lib: setattr(lib.cells[0].pg_pins[0], "voltage_name", "VSS")),
    "related_power_pin not a pg_pin": ("is not a pg_pin", lambda lib: setattr(lib.cells[0].pins[0], "related_power_pin", "VDD")),
    "default_fanout_load in the header": ("must not carry default_fanout_load", lambda lib: lib.header.append(("default_fanout_load", 1.0))),
    "nom_voltage in the header": ("must not carry nom_voltage", lambda lib: lib.header.append(("nom_voltage", 1.8))),
    "quote in a function": ("function must be", lambda lib: setattr(lib.cells[0].pins[1], "function", 'A"')),
    "function of a flop state": ("names IQ, which are not input pins", lambda lib: setattr(lib.cells[0].pins[1], "function", "IQ")),
    "function of the output": ("names Y, which are not input pins", lambda lib: setattr(lib.cells[0].pins[1], "function", "!Y")),
    "three_state of an unknown pin": ("names EN, which", lambda lib: setattr(lib.cells[1].pins[2], "three_state", "!EN")),
    "when of an unknown pin": ("names OE, which", lambda lib: setattr(arc(lib, 1, 2, 0), "when", "!TE_B & OE")),
    "comment closes early": ("comment must be", lambda lib: setattr(lib, "comment", "runs */ library")),
    "no operating conditions": ("no operating conditions", lambda lib: setattr(lib, "operating_conditions", None)),
}


@pytest.mark.parametrize("case", sorted(INVALID))
def test_invalid_library_writes_nothing(tmp_path, case):
    expected, change = INVALID[case]
    library = small_library()
    change(library)
    target = tmp_path / "ketline_test.lib"
    with pytest.raises(LibertyError) as error:
        write_library(library, target)
    print(f"{case}: {error.value}")
    assert expected in str(error.value)
    assert sorted(os.listdir(tmp_path)) == []


def test_failed_write_keeps_the_old_file(tmp_path):
    target = write_library(small_library(), tmp_path / "ketline_test.lib")
    before = target.read_bytes()
    library = small_library()
    arc(library).tables.pop("cell_fall")
    with pytest.raises(LibertyError, match="cell_rise/cell_fall pair"):
        write_library(library, target)
    assert target.read_bytes() == before
    assert sorted(os.listdir(tmp_path)) == ["ketline_test.lib"]


# Pad cell with a bus
PAD_HEADER = [entry for entry in HEADER if entry[0] != "voltage_map"] + [
    ("voltage_map", ("VCCD", 1.8)),
    ("voltage_map", ("VDDIO", 3.3)),
    ("voltage_map", ("VSSD", 0.0)),
    ("voltage_map", ("VSSIO", 0.0)),
]
DM_TYPE = model.BusType("ketline_test_dm_bus", 3, 2, 0, True)
DRIVE_MODE = "DM[2] & DM[1] & !DM[0]"


def core(name, direction, **fields):
    return model.Pin(name, direction, related_power_pin="VCCD", related_ground_pin="VSSD", **fields)


def pad_cell(counter):
    members = [core(f"DM[{bit}]", "input", capacitance=round(0.0062 + 0.0001 * bit, 6)) for bit in (2, 1, 0)]
    pad = model.Pin(
        "PAD",
        "inout",
        function="(OUT)",
        three_state="OE_N",
        is_pad=True,
        capacitance=1.117,
        related_power_pin="VDDIO",
        related_ground_pin="VSSIO",
        arcs=[
            model.Arc("OUT", "positive_unate", when=DRIVE_MODE, tables=tables(counter, 3, 3)),
            model.Arc("OE_N", "negative_unate", "three_state_enable", when=DRIVE_MODE, tables=tables(counter, 3, 3)),
        ],
    )
    return model.Cell(
        "ketline_test_gpio",
        15000.0,
        pg_pins=[
            model.PgPin("VCCD", "primary_power", "VCCD"),
            model.PgPin("VDDIO", "primary_power", "VDDIO"),
            model.PgPin("VSSD", "primary_ground", "VSSD"),
            model.PgPin("VSSIO", "primary_ground", "VSSIO"),
        ],
        buses=[model.Bus("DM", DM_TYPE, "input", "VCCD", "VSSD", pins=members)],
        pins=[
            core("OUT", "input", capacitance=0.0368),
            core("OE_N", "input", capacitance=0.0112),
            core("INP_DIS", "input", capacitance=0.0097),
            pad,
            core("IN", "output", function="(PAD&!INP_DIS)"),
        ],
        pad_cell=True,
        dont_use=True,
        dont_touch=True,
    )


def pad_library():
    conditions = model.OperatingConditions("tt_027", 1.0, 1.8, 27.0)
    cells = [pad_cell(itertools.count(1))]
    return model.Library("ketline_pad_test", list(PAD_HEADER), conditions, cells, bus_types=[DM_TYPE])


def pad_pin(library, name):
    return next(pin for pin in library.cells[0].pins if pin.name == name)


def dm_bus(library):
    return library.cells[0].buses[0]


def test_pad_library_round_trip(tmp_path):
    library = pad_library()
    path = write_library(library, tmp_path / "ketline_pad_test.lib")
    back = read_library(path)
    print(f"wrote {path.name}: {path.stat().st_size} bytes")

    # Check the type group
    types = back.subgroups("type")
    assert [group.name for group in types] == ["ketline_test_dm_bus"]
    assert [(s.name, s.value) for s in types[0].statements] == [
        ("base_type", "array"), ("data_type", "bit"), ("bit_width", 3.0), ("bit_from", 2.0), ("bit_to", 0.0), ("downto", "true"),
    ]
    assert back.groups.index(types[0]) < back.groups.index(back.subgroups("cell")[0])

    # Check the cell flags and the bus with its members
    cell = library.cells[0]
    group = back.subgroup("cell", cell.name)
    assert [group.attribute(name) for name in ("pad_cell", "dont_use", "dont_touch")] == ["true"] * 3
    buses = group.subgroups("bus")
    assert [bus.name for bus in buses] == ["DM"]
    assert buses[0].attribute("bus_type") == "ketline_test_dm_bus"
    assert [buses[0].attribute(name) for name in ("direction", "related_power_pin", "related_ground_pin")] == [
        "input", "VCCD", "VSSD",
    ]
    assert [pin.name for pin in buses[0].subgroups("pin")] == ["DM[2]", "DM[1]", "DM[0]"]
    for member in dm_bus(library).pins:
        assert buses[0].subgroup("pin", member.name).attribute("capacitance") == member.capacitance
    assert group.subgroup("pin", "DM[2]") is None

    # Check the pad pin and its arcs under a drive mode
    pad = group.subgroup("pin", "PAD")
    assert [pad.attribute(name) for name in ("direction", "function", "is_pad", "three_state")] == [
        "inout", "(OUT)", "true", "OE_N",
    ]
    timings = pad.subgroups("timing")
    assert [(t.attribute("related_pin"), t.attribute("when")) for t in timings] == [("OUT", DRIVE_MODE), ("OE_N", DRIVE_MODE)]
    for written, timing in zip(pad_pin(library, "PAD").arcs, timings):
        for table_group in timing.groups:
            table = written.tables[table_group.kind]
            assert table_values(table_group) == (table.index_1, table.index_2, table.values)
    assert group.subgroup("pin", "OUT").attribute("is_pad") is None


def test_opensta_reads_the_pad_library(tmp_path):
    path = write_library(pad_library(), tmp_path / "ketline_pad_test.lib")
    report = tmp_path / "report.txt"
    code, complaints, cells = run_sta(path, tmp_path, f"report_lib_cell ketline_pad_test/ketline_test_gpio > {{{report}}}\n")
    assert code == 0
    assert complaints == []
    assert cells == ["ketline_test_gpio"]

    # Look for the bus bits, the pad and the drive-mode condition in the report
    if not report.is_file():
        pytest.fail("OpenSTA wrote no report_lib_cell output")
    text = report.read_text()
    print(text.strip())
    for line in ("DM[2:0] input", "DM[2] input", "DM[0] input", "PAD bidirect enable=!OE_N function=OUT", "IN output function=PAD*!INP_DIS"):
        assert line in text, f"report lacks {line!r}"
    assert text.count("when (DM[2]*DM[1])*!DM[0]") == 2


def test_opensta_reads_member_bits_in_function_and_three_state(tmp_path):
    # Turn the driver off in drive mode 000 too, as the kit pad does
    library = pad_library()
    pad_pin(library, "PAD").three_state = "OE_N | (!DM[2] & !DM[1] & !DM[0])"
    pad_pin(library, "IN").function = "(PAD&!INP_DIS&DM[0])"
    path = write_library(library, tmp_path / "ketline_pad_test.lib")
    report = tmp_path / "report.txt"
    code, complaints, _ = run_sta(path, tmp_path, f"report_lib_cell ketline_pad_test/ketline_test_gpio > {{{report}}}\n")
    assert code == 0 and complaints == []
    text = report.read_text()
    print(text.strip())
    assert "DM[2]" in text.split("PAD bidirect enable=")[1].splitlines()[0]
    assert "IN output function=(PAD*!INP_DIS)*DM[0]" in text


def test_yosys_reads_the_pad_library(tmp_path):
    path = write_library(pad_library(), tmp_path / "ketline_pad_test.lib")
    code, output = run_yosys(path)
    print(output.strip().splitlines()[-1])
    assert code == 0
    assert "Imported 1 cell types from liberty file." in output

    # Check that Yosys makes one three-bit port of the bus
    blackbox = tmp_path / "blackbox.v"
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_liberty -lib {path}; write_verilog -blackboxes {blackbox}"],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    ports = [line.strip() for line in blackbox.read_text().splitlines() if line.strip().startswith(("input", "output", "inout"))]
    print(f"yosys ports: {ports}")
    assert "input [2:0] DM;" in ports
    assert "inout PAD;" in ports


def test_cell_without_bus_or_flags_writes_neither(tmp_path):
    text = write_library(small_library(), tmp_path / "ketline_test.lib").read_text()
    for word in ("type (", "bus (", "pad_cell", "dont_use", "dont_touch", "is_pad"):
        assert word not in text


def add_member(library, name):
    member = dataclasses.replace(dm_bus(library).pins[0], name=name)
    dm_bus(library).pins.append(member)


def drop_member(library, position):
    dm_bus(library).pins.pop(position)


INVALID_PAD = {
    "bus type not declared": ("type ketline_test_dm_bus is not declared in the library", lambda lib: lib.bus_types.clear()),
    "bus type named as text": ("bus_type must be a model.BusType", lambda lib: setattr(dm_bus(lib), "bus_type", "ketline_test_dm_bus")),
    "bus type differs from the declared one": (
        "type ketline_test_dm_bus differs from the library's",
        lambda lib: setattr(dm_bus(lib), "bus_type", model.BusType("ketline_test_dm_bus", 3, 0, 2, False)),
    ),
    "bus type declared twice": ("type appears twice", lambda lib: lib.bus_types.append(DM_TYPE)),
    "member bit above the range": (
        "member pin DM[3] lies outside bits 2..0 of type ketline_test_dm_bus",
        lambda lib: setattr(dm_bus(lib).pins[0], "name", "DM[3]"),
    ),
    "member bit added above the range": ("member pin DM[3] lies outside", lambda lib: add_member(lib, "DM[3]")),
    "member bit repeated": ("bit 1 of bus DM appears twice", lambda lib: setattr(dm_bus(lib).pins[2], "name", "DM[1]")),
    "member of another bus": ("member pin OE[1] of bus DM is not named DM[bit]", lambda lib: setattr(dm_bus(lib).pins[1], "name", "OE[1]")),
    "bus one bit short": (
        "bus DM has 2 member pins but type ketline_test_dm_bus is 3 wide; no bit 0",
        lambda lib: drop_member(lib, 2),
    ),
    "type width against its range": (
        "has bit_width 4 but bits 2..0 make 3",
        lambda lib: (lib.bus_types.__setitem__(0, model.BusType("ketline_test_dm_bus", 4, 2, 0)),
                     setattr(dm_bus(lib), "bus_type", lib.bus_types[0])),
    ),
    "type upward with downto": (
        "runs from 0 to 2 but has downto True",
        lambda lib: lib.bus_types.__setitem__(0, model.BusType("ketline_test_dm_bus", 3, 0, 2, True)),
    ),
    "type width as a float": (
        "must give bit_width, bit_from and bit_to as whole numbers",
        lambda lib: lib.bus_types.__setitem__(0, model.BusType("ketline_test_dm_bus", 3.0, 2, 0)),
    ),
    "member direction differs": (
        "direction output differs from the bus's input",
        lambda lib: setattr(dm_bus(lib).pins[0], "direction", "output"),
    ),
    "bus named as a pin": ("pin name appears twice", lambda lib: setattr(pad_pin(lib, "OUT"), "name", "DM")),
    "member bit also a pin": ("pin name appears twice", lambda lib: setattr(pad_pin(lib, "OUT"), "name", "DM[0]")),
    "bus power not a pg_pin": (
        "bus DM: related_power_pin 'VCCHIB' is not a pg_pin",
        lambda lib: setattr(dm_bus(lib), "related_power_pin", "VCCHIB"),
    ),
    "when names a bit outside the bus": (
        "when 'DM[3] & DM[1]' names DM[3], which",
        lambda lib: setattr(pad_pin(lib, "PAD").arcs[0], "when", "DM[3] & DM[1]"),
    ),
    "when names the whole bus": ("names DM, which", lambda lib: setattr(pad_pin(lib, "PAD").arcs[0], "when", "DM")),
    "is_pad as text": ("is_pad must be True, False or None", lambda lib: setattr(pad_pin(lib, "PAD"), "is_pad", "true")),
    "pad_cell as a number": ("pad_cell must be True, False or None", lambda lib: setattr(lib.cells[0], "pad_cell", 1)),
    "type in the header": ("header must not carry type", lambda lib: lib.header.append(("type", "ketline_test_dm_bus"))),
}


@pytest.mark.parametrize("case", sorted(INVALID_PAD))
def test_invalid_pad_library_writes_nothing(tmp_path, case):
    expected, change = INVALID_PAD[case]
    library = pad_library()
    change(library)
    with pytest.raises(LibertyError) as error:
        write_library(library, tmp_path / "ketline_pad_test.lib")
    print(f"{case}: {error.value}")
    assert expected in str(error.value)
    assert sorted(os.listdir(tmp_path)) == []


@pytest.mark.parametrize(
    "corner_name, file_name",
    [
        ("tt_027", "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"),
        ("ss_125", "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib"),
    ],
)
def test_kit_pad_header_and_cell_read_cleanly(tmp_path, corner_name, file_name):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; this test needs the sky130A sky130_fd_io Liberty files")
    corner = corners.corner(corner_name)
    source = kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / file_name
    cell = kit_cell(source, "sky130_fd_io__top_gpiov2")

    # Give the inputs a load and the pad one arc in drive mode 110
    counter = itertools.count(1)
    members = [pin for bus in cell.buses for pin in bus.pins]
    for pin in cell.pins + members:
        if pin.direction in ("input", "inout"):
            pin.capacitance = 0.01
    pad = next(pin for pin in cell.pins if pin.is_pad)
    pad.arcs = [model.Arc("OUT", "positive_unate", when=DRIVE_MODE, tables=tables(counter, 7, 7))]
    conditions = model.OperatingConditions(corner_name, 1.0, corner.vdd, corner.temp)
    bus_types = [bus.bus_type for bus in cell.buses]
    library = model.Library(f"ketline_pad_{corner_name}", kit_header(source, corner), conditions, [cell], bus_types=bus_types)
    path = write_library(library, tmp_path / f"ketline_pad_{corner_name}.lib")

    report = tmp_path / "report.txt"
    code, complaints, names = run_sta(path, tmp_path, f"report_lib_cell {library.name}/{cell.name} > {{{report}}}\n")
    assert code == 0 and complaints == []
    assert names == [cell.name]
    text = report.read_text()
    assert "DM[2:0] input" in text and "PAD bidirect enable=!OE_N function=OUT" in text
    assert "when (DM[2]*DM[1])*!DM[0]" in text
    code, output = run_yosys(path)
    assert code == 0 and "Imported 1 cell types from liberty file." in output
