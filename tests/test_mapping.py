# Yosys mapping tests
import os
from pathlib import Path

import pytest

from ketline import mapping
from ketline.mapping import MappingError, map_all, map_design

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mapping"
DESIGN = CASES / "counter.v"
SMALL = CASES / "small_hd.lib"
HD_FLOP = "sky130_fd_sc_hd__dfrtp_4"
HD_INVERTER = "sky130_fd_sc_hd__inv_1"


def garbled(tmp_path, name, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1, f"{SMALL.name} no longer holds {old!r} once"
    path = tmp_path / f"{name}.lib"
    path.write_text(text.replace(old, new))
    return path


def without_cell(tmp_path, cell):
    text = SMALL.read_text()
    start = text.index(f'    cell ("{cell}")')
    end = text.index("    cell (", start + 1)
    path = tmp_path / f"without_{cell}.lib"
    path.write_text(text[:start] + text[end:])
    return path


# Written libraries
def _listed_misses():
    from ketline import pending

    rows = pending.read(ROOT / "signoff" / "pending")
    return {row.key.split(":", 2)[2]: row.reason for row in rows if row.key.startswith("ketline:mapping:")}


@pytest.mark.built
def test_counter_maps_onto_every_written_library(tmp_path):
    folder = ROOT / "build" / "liberty"
    libraries = sorted(folder.glob("ketline_hd__*.lib")) if folder.is_dir() else []
    if not libraries:
        pytest.fail(f"there is no ketline_hd__*.lib in {folder}; run ketline characterise first")
    print(f"mapping {DESIGN.name} onto {len(libraries)} libraries")

    # A library that cannot take the design stays a failure unless signoff/pending lists it as a miss
    listed = _listed_misses()
    problems = []
    for library in libraries:
        corner = library.stem.split("__", 1)[1]
        try:
            counts = map_design(library, DESIGN, tmp_path / corner)
        except MappingError as error:
            if corner in listed:
                print(f"listed miss: {corner}: {listed[corner]}")
            else:
                problems.append(f"{library.name}: {error}")
            continue
        if counts.get(HD_FLOP) != 4 or counts.get(HD_INVERTER, 0) < 1:
            problems.append(f"{library.name}: unexpected cells {counts}")
        elif corner in listed:
            problems.append(f"{library.name} maps, so its row ketline:mapping:{corner} must go from signoff/pending")
    assert not problems, "\n".join(problems)


# Small library
def test_counter_maps_onto_the_small_library(tmp_path):
    counts = map_design(SMALL, DESIGN, tmp_path)
    assert counts == {"small_dfrtp": 4, "small_inv": 4}
    assert (tmp_path / "small_hd.json").is_file()


def test_map_all_reads_every_library_in_a_folder(tmp_path):
    folder = tmp_path / "liberty"
    folder.mkdir()
    for corner in ("tt_027", "ss_n40"):
        (folder / f"ketline_hd__{corner}.lib").write_text(SMALL.read_text())
    (folder / "other.lib").write_text("garbage")

    results = map_all(folder, DESIGN, tmp_path / "work")
    assert sorted(results) == ["ketline_hd__ss_n40.lib", "ketline_hd__tt_027.lib"]
    assert all(counts == {"small_dfrtp": 4, "small_inv": 4} for counts in results.values())


# Garbled libraries
@pytest.mark.parametrize(
    "name, old, new",
    [
        ("inverter_function", 'function : "(!A)"', 'function : "(!A"'),
        ("inverter_unknown_pin", 'function : "(!A)"', 'function : "(!Z)"'),
        ("unused_nand_function", 'function : "(!(A&B))"', 'function : "(!(A&&B))"'),
        ("flop_next_state", 'next_state : "D"', 'next_state : "(D"'),
    ],
)
def test_broken_function_fails(tmp_path, name, old, new):
    library = garbled(tmp_path, name, old, new)
    with pytest.raises(MappingError) as raised:
        map_design(library, DESIGN, tmp_path / "work")
    print(f"{name}: {str(raised.value).splitlines()[0]}")


@pytest.mark.parametrize("keep", [0.5, 0.9, 0.999])
def test_truncated_library_fails(tmp_path, keep):
    text = SMALL.read_text()
    library = tmp_path / f"truncated_{int(keep * 1000)}.lib"
    library.write_text(text[: int(len(text) * keep)])
    with pytest.raises(MappingError) as raised:
        map_design(library, DESIGN, tmp_path / "work")
    print(f"{library.name}: {str(raised.value).splitlines()[0]}")


def test_library_rewritten_in_place_is_read_afresh(tmp_path):
    library = tmp_path / "ketline_hd__tt_027.lib"
    library.write_text(SMALL.read_text())
    assert map_design(library, DESIGN, tmp_path / "first") == {"small_dfrtp": 4, "small_inv": 4}

    # Rewrite it broken with the same file time
    stamp = library.stat()
    library.write_text(SMALL.read_text().replace('function : "(!A)"', 'function : "(!A"'))
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    with pytest.raises(MappingError):
        map_design(library, DESIGN, tmp_path / "second")


# Missing cells
def test_library_without_an_inverter_fails(tmp_path):
    library = without_cell(tmp_path, "small_inv")
    assert "small_inv\"" not in library.read_text()
    with pytest.raises(MappingError):
        map_design(library, DESIGN, tmp_path / "work")


def test_library_without_a_buffer_fails(tmp_path):
    # ABC maps nothing onto a library that holds no buffer, even a design that needs none
    library = without_cell(tmp_path, "small_buf")
    with pytest.raises(MappingError):
        map_design(library, DESIGN, tmp_path / "work")


def test_library_without_a_reset_flop_fails(tmp_path):
    library = garbled(tmp_path, "flop_without_clear", 'clear : "!RESET_B" ;', "")
    with pytest.raises(MappingError, match="cannot be legalized"):
        map_design(library, DESIGN, tmp_path / "work")


# Inputs and netlist checks
def test_cell_outside_the_library_fails(tmp_path):
    design = tmp_path / "counter.v"
    design.write_text(
        "(* blackbox *)\nmodule spare_cell (input A, output Y);\nendmodule\n\n"
        "module counter (input wire clk, input wire rst_n, output reg q, output wire y);\n"
        "    always @(posedge clk or negedge rst_n)\n"
        "        if (!rst_n) q <= 1'b0;\n"
        "        else q <= !q;\n"
        "    spare_cell spare (.A(q), .Y(y));\n"
        "endmodule\n"
    )
    with pytest.raises(MappingError, match="does not define: spare_cell"):
        map_design(SMALL, design, tmp_path / "work")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MappingError, match="library .* is missing"):
        map_design(tmp_path / "absent.lib", DESIGN, tmp_path / "work")
    with pytest.raises(MappingError, match="design .* is missing"):
        map_design(SMALL, tmp_path / "absent.v", tmp_path / "work")
    with pytest.raises(MappingError, match="there is no ketline_hd"):
        map_all(tmp_path, DESIGN, tmp_path / "work")
    with pytest.raises(MappingError, match="there is no ketline_hd"):
        map_all(tmp_path / "absent", DESIGN, tmp_path / "work")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(SMALL, DESIGN, tmp_path / "work")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT", 0.01)
    with pytest.raises(MappingError, match="yosys ran past"):
        map_design(SMALL, DESIGN, tmp_path / "work")
