# Pin capacitance bench against a known capacitor
from pathlib import Path

import pytest
from spawn import in_fresh_process

NETLIST = Path(__file__).parent / "cases" / "cells" / "capacitor.spice"
# The capacitor cell holds no device, so the kit's models, some 10 s to load, would go unused
MODELS = Path(__file__).parent / "cases" / "cells" / "no_devices.lib"


def measure(workdir, slew):
    from ketline import corners
    from ketline.characterise import cells, pincap
    from ketline.liberty import model
    from ketline.spice.cache import NoCache

    supplies = [
        model.PgPin("VPWR", "primary_power", "VPWR"),
        model.PgPin("VGND", "primary_ground", "VGND"),
        model.PgPin("VPB", "nwell", "VPB"),
        model.PgPin("VNB", "pwell", "VNB"),
    ]
    pins = [model.Pin("A", "input"), model.Pin("Y", "output", function="A")]
    view = cells.view("test_cap", NETLIST, model.Cell("test_cap", 1.0, pg_pins=supplies, pins=pins))
    cases = pincap.cases_for(view, cells.combinational_arcs(view))
    bench = pincap.PinCapBench(view, cases, corners.corner("tt_027"), MODELS, workdir, NoCache(), slew, 0.005)
    with bench:
        return bench.measure()


def test_a_known_capacitor_reads_back(tmp_path):
    print("simulating the pin capacitance bench on a 2 fF input")
    capacitance = in_fresh_process(measure, str(tmp_path), 0.1)
    print(f"A: rise {capacitance['A']['rise'] * 1e3:.4f} fF, fall {capacitance['A']['fall'] * 1e3:.4f} fF")
    # Hand value: 1.5 fF plus 0.5 fF, each charged through the full 1.8 V swing
    assert capacitance["A"]["rise"] == pytest.approx(0.002, rel=0.005)
    assert capacitance["A"]["fall"] == pytest.approx(0.002, rel=0.005)
