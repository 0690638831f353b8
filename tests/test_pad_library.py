# Pad Liberty: the kit's pins and header with our numbers
import shutil
import subprocess

import pytest

from ketline import corners, kit
from ketline.liberty.header import header_differences, kit_cell
from ketline.liberty.parse import read_cell
from ketline.pad import kitcheck, library

SLEWS = [0.05, 0.5, 1.5]
LOADS = [2.0, 20.0, 120.0]


def record(corner_name, pins):
    # Tables whose entries all differ, so a swapped index or table shows
    tables = {
        quantity: [[1.0 + position + 0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]
        for position, quantity in enumerate(kitcheck.QUANTITIES)
    }
    return {
        "corner": corner_name,
        "slews_ns": SLEWS,
        "loads_pf": LOADS,
        "pad_capacitance_pf": {"rise": 1.96, "fall": 1.94},
        "pin_capacitance_pf": {pin: {"rise": 0.01 + 0.001 * k, "fall": 0.012 + 0.001 * k} for k, pin in enumerate(pins)},
        "modes": [{"name": "DM=110", "when": kitcheck.STRONG_WHEN, "tables": tables}],
    }


def input_pins(corner):
    cell = kit_cell(kit.nearest_pad_liberty(corner)[0], library.CELL)
    return [pin.name for pin in cell.pins if pin.direction == "input"] + [pin.name for bus in cell.buses for pin in bus.pins]


@pytest.mark.parametrize("corner_name", ["tt_027", "ss_125"])
def test_the_written_pad_library_carries_the_kit_header_and_every_pin(tmp_path, corner_name):
    corner = corners.corner(corner_name)
    kit_path = kit.nearest_pad_liberty(corner)[0]
    path = library.write(record(corner_name, input_pins(corner)), corner, tmp_path)
    print(f"wrote {path.name} against {kit_path.name}")
    assert header_differences(path, kit_path, corner) == []

    # Every pin of the kit's cell is in ours, with the same direction
    ours, theirs = read_cell(path, library.CELL), read_cell(kit_path, library.CELL)

    def pins(cell):
        found = {str(group.name): group.attribute("direction") for group in cell.subgroups("pin")}
        for bus in cell.subgroups("bus"):
            found.update({str(group.name): group.attribute("direction") or bus.attribute("direction") for group in bus.subgroups("pin")})
        return found

    assert pins(ours) == pins(theirs)

    # PAD carries its own capacitance and the strong mode's arc
    pad = [group for group in ours.subgroups("pin") if str(group.name) == "PAD"][0]
    assert pad.attribute("capacitance") == pytest.approx(1.95)
    timing = pad.subgroups("timing")
    assert len(timing) == 1 and str(timing[0].attribute("when")) == kitcheck.STRONG_WHEN


def test_each_mode_is_written_as_its_own_arc_with_its_when_and_load_index(tmp_path):
    corner = corners.corner("tt_027")
    both = record("tt_027", input_pins(corner))
    strong = both["modes"][0]["tables"]
    weak = {quantity: [[10 * value for value in row] for row in rows] for quantity, rows in strong.items()}
    both["modes"].append({"name": "DM=010", "when": kitcheck.WEAK_WHEN, "loads_pf": [2.0, 10.0, 60.0], "tables": weak})
    path = library.write(both, corner, tmp_path)
    pad = [group for group in read_cell(path, library.CELL).subgroups("pin") if str(group.name) == "PAD"][0]
    found = {str(timing.attribute("when")): timing for timing in pad.subgroups("timing")}
    assert set(found) == {kitcheck.STRONG_WHEN, kitcheck.WEAK_WHEN}

    # The written tables read back as the record's, the weak one on its own loads and not swapped
    for when, loads, tables in ((kitcheck.STRONG_WHEN, LOADS, strong), (kitcheck.WEAK_WHEN, [2.0, 10.0, 60.0], weak)):
        written = kitcheck.kit_tables(path, when=when)
        for quantity in kitcheck.QUANTITIES:
            slews, index, values = written[quantity]
            assert index == pytest.approx(loads) and [value for row in values for value in row] == pytest.approx([value for row in tables[quantity] for value in row])


def test_the_header_comparison_catches_a_changed_field(tmp_path):
    corner = corners.corner("tt_027")
    kit_path = kit.nearest_pad_liberty(corner)[0]
    path = library.write(record("tt_027", input_pins(corner)), corner, tmp_path)
    text = path.read_text()
    assert "slew_upper_threshold_pct_rise : 80.0 ;" in text
    path.write_text(text.replace("slew_upper_threshold_pct_rise : 80.0 ;", "slew_upper_threshold_pct_rise : 90.0 ;"))
    differences = header_differences(path, kit_path, corner)
    print(differences)
    assert len(differences) == 1 and "slew_upper_threshold_pct_rise" in differences[0]


def test_a_garbled_kit_pad_library_fails(tmp_path):
    corner = corners.corner("tt_027")
    garbled = tmp_path / "nokit_pad.lib"
    garbled.write_text(kit.nearest_pad_liberty(corner)[0].read_text().replace('voltage_map("VDDIO",3.300000);', 'voltage_map("VDDIO",three);'))
    with pytest.raises(Exception, match="VDDIO|voltage_map"):
        library.build_library(record("tt_027", input_pins(corner)), corner, kit_path=garbled)


def test_a_pin_without_a_measured_capacitance_fails_with_its_name():
    corner = corners.corner("tt_027")
    pins = [pin for pin in input_pins(corner) if pin != "OE_N"]
    with pytest.raises(library.PadLibraryError, match="OE_N"):
        library.build_library(record("tt_027", pins), corner)


def test_a_record_of_another_corner_is_refused():
    corner = corners.corner("ss_125")
    with pytest.raises(library.PadLibraryError, match="tt_027"):
        library.build_library(record("tt_027", input_pins(corner)), corner)


def test_opensta_reads_the_pad_library_without_a_warning(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    corner = corners.corner("tt_027")
    path = library.write(record("tt_027", input_pins(corner)), corner, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs [get_full_name [get_lib_cells */{library.CELL}]]\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "Warning" not in result.stdout + result.stderr and "Error" not in result.stdout + result.stderr
    assert library.CELL in result.stdout


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt_027", "ss_125"])
def test_the_built_pad_library_carries_the_kit_header(corner_name):
    from pathlib import Path

    corner = corners.corner(corner_name)
    path = Path(__file__).resolve().parents[1] / "build" / "liberty" / f"{library.library_name(corner)}.lib"
    assert path.is_file(), f"{path} is missing; `ketline pad` writes it"
    kit_path = kit.nearest_pad_liberty(corner)[0]
    print(f"{path.name} against {kit_path.name}")
    assert header_differences(path, kit_path, corner) == []
