# Cell view tests
from pathlib import Path

import pytest

from ketline.characterise import cells
from ketline.characterise.arcs import ArcBench
from ketline.liberty import model

NETLIST = Path(__file__).parent / "cases" / "cells" / "two_cells.spice"
SUPPLIES = [
    model.PgPin("VPWR", "primary_power", "VPWR"),
    model.PgPin("VGND", "primary_ground", "VGND"),
    model.PgPin("VPB", "nwell", "VPB"),
    model.PgPin("VNB", "pwell", "VNB"),
]


def kit_cell(name, pins):
    return model.Cell(name, 3.75, pg_pins=list(SUPPLIES), pins=pins)


def test_ports_follow_the_netlist_order_across_continuation_lines():
    assert cells.subckt_ports(NETLIST, "test_ao") == ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X"]
    with pytest.raises(cells.CellError):
        cells.subckt_ports(NETLIST, "test_missing")


def test_instance_connects_supplies_by_type():
    view = cells.view("test_inv", NETLIST, kit_cell("test_inv", [model.Pin("A", "input"), model.Pin("Y", "output", function="!A")]))
    assert view.instance("3", {"A": "drv", "Y": "y3"}) == "x3 drv vgnd vnb vpb vpwr y3 test_inv"
    with pytest.raises(cells.CellError):
        view.instance("3", {"A": "drv"})


def test_a_kit_pin_missing_from_the_netlist_fails():
    pins = [model.Pin("A", "input"), model.Pin("B", "input"), model.Pin("Y", "output", function="!(A&B)")]
    with pytest.raises(cells.CellError):
        cells.view("test_inv", NETLIST, kit_cell("test_inv", pins))


def test_senses_come_from_the_function():
    inverter = cells.view("test_inv", NETLIST, kit_cell("test_inv", [model.Pin("A", "input"), model.Pin("Y", "output", function="!A")]))
    (arc,) = cells.combinational_arcs(inverter)
    assert (arc.related, arc.output, arc.sense, arc.side) == ("A", "Y", "negative_unate", {})

    pins = [model.Pin(name, "input") for name in ("A1_N", "A2_N", "B1", "B2")]
    pins.append(model.Pin("X", "output", function="(!A1_N&!A2_N) | (B1&B2)"))
    gate = cells.view("test_ao", NETLIST, kit_cell("test_ao", pins))
    arcs = {arc.related: arc for arc in cells.combinational_arcs(gate)}
    assert arcs["B1"].sense == "positive_unate"
    assert arcs["A1_N"].sense == "negative_unate"
    # B1 passes only with B2 high and the A pair not both low: three side states
    assert arcs["B1"].side["B2"] == 1
    assert len(arcs["B1"].alternatives) == 2


def test_an_input_that_never_reaches_the_output_fails():
    pins = [model.Pin("A", "input"), model.Pin("Y", "output", function="A & !A")]
    view = cells.view("test_inv", NETLIST, kit_cell("test_inv", pins))
    with pytest.raises(cells.CellError):
        cells.combinational_arcs(view)


class FakeSession:
    def __init__(self, currents):
        self.currents = currents
        self.points = []

    def run(self, point):
        self.points.append(point)
        return {measure.name: current for measure, current in zip(point.measures, self.currents)}


def drive_bench(currents):
    bench = object.__new__(ArcBench)
    bench.session = FakeSession(currents)
    bench.vdd = 1.8
    bench.copies = 2
    bench.pulled = False
    bench.cell = cells.CellView("test_inv", NETLIST, [], 1.0, [], ["A"], {"Y": "!A"}, {})
    bench.output = "Y"
    bench.select(cells.ArcSpec("A", "Y", {}, "negative_unate"))
    return bench


@pytest.mark.parametrize("currents", [(1e-4, -4e-4), (-4e-4, 1e-4)])
def test_drive_resistance_takes_the_weaker_side_in_either_order(currents):
    bench = drive_bench(currents)
    assert bench.drive_resistance() == pytest.approx(0.9 / 1e-4)
    # The current is sampled once each measured edge has settled, at the end of its window
    (point,) = bench.session.points
    assert [measure.name for measure in point.measures] == ["ir", "if"]
    assert point.measures[0].at < point.measures[1].at


def test_no_drive_current_fails():
    with pytest.raises(RuntimeError):
        drive_bench((0.0, 1e-4)).drive_resistance()
