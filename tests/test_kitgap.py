# Kit gap probe
import subprocess
import sys
from pathlib import Path

import pytest

from ketline import corners, kit, kitgap, kitref
from ketline.characterise.table import bilinear

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__inv_1"


def test_delays_are_read_in_ns(tmp_path):
    # A deck that prints two known delays in seconds, as the probe deck's measurements do
    deck = "* known delays\nr1 a 0 1k\nv1 a 0 0\n.op\n.control\nrun\necho d_rise = 1.25e-10\necho d_fall = 4e-11\n.endc\n.end\n"
    assert kitgap._delays(deck, tmp_path / "run") == pytest.approx({"d_rise": 0.125, "d_fall": 0.04})


def test_a_probe_deck_that_measures_nothing_fails(tmp_path):
    deck = "* no measurement\nr1 a 0 1k\nv1 a 0 0\n.op\n.end\n"
    with pytest.raises(kitgap.RunError, match="failed"):
        kitgap._delays(deck, tmp_path / "run")


def test_each_parasitics_extracts_into_its_own_folder(tmp_path):
    netlists = {parasitics: kitgap._netlists(tmp_path, [CELL], parasitics)[CELL] for parasitics in ("c", "rc")}
    assert netlists["c"] != netlists["rc"]
    resistors = {key: [line for line in path.read_text().splitlines() if line[:1] in "Rr"] for key, path in netlists.items()}
    print(f"resistors: {len(resistors['c'])} in the C-only netlist, {len(resistors['rc'])} in the RC one")
    assert not resistors["c"] and resistors["rc"]


@pytest.mark.spice
def test_the_probe_gives_each_variant_beside_the_kit(tmp_path):
    corner = corners.corner("tt_027")
    print(f"probing {CELL} at {corner.name} with four netlist and model variants")
    rows = kitgap.probe(corner, [CELL], tmp_path, slew=0.1, load=0.02)
    assert [row["variant"] for row in rows] == [
        "extracted C, combined models",
        "extracted RC, combined models",
        "extracted C, libs.tech/ngspice models",
        "schematic, combined models",
    ]

    # Each variant's netlist sits under the probe's own folder, apart from the characterised ones
    for parasitics in ("c", "rc"):
        assert (tmp_path / "build" / "kitgap" / parasitics / "build" / "extracted" / f"{CELL}.spice").is_file()

    # The kit's value is its table at the point
    kit_path = kit.nearest_hd_liberty(corner)[0]
    tables = kitref.kit_arcs(kit_path, CELL)[("A", "Y", "combinational")]
    for quantity in ("cell_rise", "cell_fall"):
        index_1, index_2, values = tables[quantity]
        assert rows[0][f"kit_{quantity[5:]}"] == pytest.approx(bilinear(index_1, index_2, values, 0.1, 0.02))

    # An inverter's output rises on the input's fall; every delay is in ns and near the kit's,
    # so a unit slip or a swapped edge shows
    for row in rows:
        for edge in ("rise", "fall"):
            assert 0.6 < row[f"cell_{edge}"] / row[f"kit_{edge}"] < 1.6, row
    assert rows[0]["cell_rise"] > rows[0]["cell_fall"]
    assert rows[0]["kit_rise"] > rows[0]["kit_fall"]


def test_the_command_names_a_bad_corner():
    command = [sys.executable, "-c", "import sys; from ketline.cli import main; sys.exit(main(sys.argv[1:]))", "kit-gap", "--corners", "nokit_027"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "unknown corner 'nokit_027'" in done.stderr
