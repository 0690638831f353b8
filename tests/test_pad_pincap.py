# Pad input pin capacitance tests
from pathlib import Path

import pytest
from spawn import in_fresh_process

from ketline import corners
from ketline.pad import bench, pincap
from ketline.spice.cache import NoCache

ROOT = Path(__file__).resolve().parents[1]

# Ideal capacitors behind resistors: pin, held level, other level, farads, ohms
CAPACITORS = [("A", 0.0, 3.3, 20e-15, 2e3), ("B[1]", 1.8, 0.0, 50e-15, 2e3)]
# C settles with an R C of 2 ns, so some 9 % of its charge flows in the last nanosecond of its window
SLOW_CAPACITORS = [("A", 0.0, 3.3, 20e-15, 2e3), ("C", 0.0, 1.8, 20e-15, 100e3)]


def capacitor_swings(workdir, capacitors):
    from ketline.spice.deck import Deck
    from ketline.spice.session import Session

    swings, stop = pincap.schedule({pin: (held, other) for pin, held, other, _, _ in capacitors})
    lines = ["* pin capacitance arithmetic on ideal capacitors"]
    for (pin, held, _, farads, ohms), swing in zip(capacitors, swings):
        name = bench.node(pin)
        lines += [f"{swing.source} {name} 0 pwl(0 {held:g} 1 {held:g})", f"r{name} {name} c{name} {ohms:g}", f"c{name} c{name} 0 {farads:g}"]
    lines += [".save " + " ".join(f"i({swing.source})" for swing in swings), ".end"]
    with Session(Deck("ideal_pincap", "\n".join(lines)), workdir, NoCache()) as session:
        values = session.run(pincap.swing_point(swings, stop, "ideal swings"))
    return pincap.capacitances(swings, values)


# Charge over swing
def test_ideal_capacitors_read_back_their_value(tmp_path):
    print("swinging 20 fF and 50 fF through 2 kohm")
    found = in_fresh_process(capacitor_swings, str(tmp_path), CAPACITORS)
    for pin, _, _, farads, _ in CAPACITORS:
        print(f"{pin}: rise {found[pin]['rise'] * 1e3:.4f} fF, fall {found[pin]['fall'] * 1e3:.4f} fF against {farads * 1e15:g} fF")
        assert found[pin]["rise"] == pytest.approx(farads / pincap.PF, rel=0.01)
        assert found[pin]["fall"] == pytest.approx(farads / pincap.PF, rel=0.01)


def test_a_window_cut_short_fails_with_the_pin_named(tmp_path):
    print("swinging 20 fF through 2 kohm, then 20 fF through 100 kohm")
    with pytest.raises(pincap.PinCapError, match=r"pin C has not settled by the end of its rise window") as error:
        in_fresh_process(capacitor_swings, str(tmp_path), SLOW_CAPACITORS)
    print(error.value)


def test_a_pin_that_draws_no_charge_fails_with_the_pin_named():
    swings, _ = pincap.schedule({"HLD_OVR": (0.0, 1.8)})
    values = {"HLD_OVR rise": 1e-15, "HLD_OVR rise tail": 0.0, "HLD_OVR fall": 1e-15, "HLD_OVR fall tail": 0.0}
    with pytest.raises(pincap.PinCapError, match="pin HLD_OVR draws no charge on its rise") as error:
        pincap.capacitances(swings, values)
    print(error.value)


def test_each_swing_leaves_its_held_level_and_returns_before_the_next():
    swings, stop = pincap.schedule({"DM[1]": (1.8, 0.0), "OUT": (0.0, 1.8)})
    assert [edge for edge, _, _ in swings[0].windows()] == ["fall", "rise"]
    assert [edge for edge, _, _ in swings[1].windows()] == ["rise", "fall"]
    assert swings[1].start == pytest.approx(swings[0].end) and stop == pytest.approx(swings[1].end)
    for swing in swings:
        points = swing.corners(stop)
        print(f"{swing.pin}: {points}")
        assert points[0][1] == points[-1][1] == swing.held
        assert points[2][1] == swing.other and points[4][0] == pytest.approx(swing.windows()[1][1] + swing.ramp)


# PAD must follow OUT's last swing to within 2 % of VDDIO at the end of each of its windows
@pytest.mark.parametrize("short_pct, follows", [(1.9, True), (2.1, False)])
@pytest.mark.parametrize("edge", ["high", "low"])
def test_pad_follows_out_within_its_bound_and_not_just_past_it(short_pct, follows, edge):
    from ketline.spice.measure import MeasureError

    vddio = 3.3
    swings, stop = pincap.schedule({"DM[1]": (1.8, 0.0), "OUT": (0.0, 1.8)})
    checks = pincap.follow_checks(swings[-1], vddio)
    (_, _, turn), (_, _, end) = swings[-1].windows()
    short = short_pct / 100 * vddio
    high, low = (vddio - short, 0.0) if edge == "high" else (vddio, short)
    # PAD low, high from OUT's rise to its fall, then low again
    time = [0.0, swings[-1].start, turn, turn + 1e-9, stop]
    vectors = {"time": time, "pad": [0.0, high, high, low, low]}
    for check in checks:
        if follows:
            check.evaluate(vectors)
        elif check.name == f"pad {edge}":
            with pytest.raises(MeasureError, match=f"pad {edge}: pad is .* never reaches its final level") as error:
                check.evaluate(vectors)
            print(error.value)


def test_liberty_capacitance_is_the_mean_of_rise_and_fall():
    liberty = pincap.liberty_capacitance({"OUT": {"rise": 0.04, "fall": 0.03}})
    assert liberty == {"OUT": {"capacitance": pytest.approx(0.035), "rise_capacitance": 0.04, "fall_capacitance": 0.03}}


# Levels from the kit
def test_pins_held_low_take_their_rail_from_the_kit():
    corner = corners.corner("tt_027")
    pins = pincap.kit_pins()
    inputs = [pin for pin in bench.STRONG if pins[pin].direction == "input"]
    levels = pincap.levels(corner, {pin: pins[pin].rail for pin in inputs + ["OUT"]})
    print({pin: f"{held:g} to {other:g} V" for pin, (held, other) in levels.items()})
    assert set(inputs) == set(bench.STRONG)
    assert levels["OE_N"] == (0.0, corner.vccd) and levels["OUT"] == (0.0, corner.vccd)
    assert levels["ENABLE_INP_H"] == (0.0, corner.vddio)
    assert levels["ENABLE_H"] == (corner.vddio, 0.0) and levels["DM[2]"] == (corner.vccd, 0.0)


def test_a_pin_moved_to_another_rail_in_the_liberty_follows_it(tmp_path):
    path = tmp_path / "moved.lib"
    text = pincap.kit_path().read_text()
    rail = text.index("related_power_pin", text.index('pin ("ENABLE_INP_H")'))
    path.write_text(text[:rail] + text[rail:].replace('"VDDIO"', '"VCCD"', 1))
    pins = pincap.kit_pins(path)
    print(f"ENABLE_INP_H now relates to {pins['ENABLE_INP_H'].rail}")
    levels = pincap.levels(corners.corner("tt_027"), {"ENABLE_INP_H": pins["ENABLE_INP_H"].rail})
    assert levels["ENABLE_INP_H"] == (0.0, 1.8)


def test_a_pin_related_to_no_supply_is_refused():
    with pytest.raises(pincap.PinCapError, match="pin SLOW relates to VSSD"):
        pincap.levels(corners.corner("tt_027"), {"SLOW": "VSSD"})


def test_a_missing_netlist_or_liberty_fails_with_its_path(tmp_path):
    corner = corners.corner("tt_027")
    with pytest.raises(pincap.PinCapError, match="nokit.spice"):
        pincap.PadPinCapBench(corner, "* no models", tmp_path / "nokit.spice", tmp_path, NoCache())
    with pytest.raises(pincap.PinCapError, match="nokit.lib"):
        pincap.kit_pins(tmp_path / "nokit.lib")


# The pad's own run, read from what `ketline pad` wrote
@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt_027", "ss_125"])
def test_every_pad_input_has_a_small_positive_capacitance(corner_name):
    import json

    path = ROOT / "build" / "pad" / f"{corner_name}.json"
    assert path.is_file(), f"{path} is missing; `ketline pad` writes it"
    found = json.loads(path.read_text())["pin_capacitance_pf"]
    kit_pins = pincap.kit_pins()
    for pin, value in pincap.liberty_capacitance(found).items():
        print(f"{pin:17s} {value['capacitance']:.4f} pF, kit {kit_pins[pin].capacitance:.4f} pF")
    assert set(found) == set(bench.STRONG) | {"OUT"}
    for pin, value in found.items():
        assert 0 < value["rise"] < 1 and 0 < value["fall"] < 1, pin
