# Parallel finger merge
import re

import pytest
from spawn import in_fresh_process

from ketline import kit
from ketline.pad import fingers, netlist, reduce
from ketline.pad.fingers import FingerError
from ketline.pad.netlist import Element, NetlistError

CELL = netlist.CELL
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
# The review's two fingers (design review E3): the second listed with drain and source the other way round
FIRST = f"X1 n1 g 0 0 {NFET} ad=3.875 pd=6.55 as=0.7 ps=5.28 w=5 l=0.6"
SECOND = f"X2 0 g n1 0 {NFET} ad=1.325 pd=10.53 as=0.9 ps=7 w=5 l=0.6"


def devices(*lines):
    return [netlist.element(line.split(), line, "made-up") for line in lines]


def junctions(device, net):
    """Area and perimeter that one device puts on `net`, times its m."""
    values = {word.split("=")[0]: float(word.split("=")[1]) for word in device.rest}
    count = values.get("m", 1.0)
    area = perimeter = 0.0
    if device.nodes[0] == net:
        area, perimeter = area + values["ad"], perimeter + values["pd"]
    if device.nodes[2] == net:
        area, perimeter = area + values["as"], perimeter + values["ps"]
    return area * count, perimeter * count


# Grouping
def test_two_fingers_one_reversed_become_one_device_with_their_junctions():
    merged, summary = fingers.merge(devices(FIRST, SECOND))
    print(merged[0].line())
    assert len(merged) == 1 and summary.mos == 2 and summary.mos_kept == 1 and summary.groups == 1
    device = merged[0]
    assert device.name == "X1" and device.nodes == ["n1", "g", "0", "0"] and device.model == NFET
    assert "m=2" in device.rest and "mult=2" in device.rest
    assert "w=5" in device.rest and "l=0.6" in device.rest

    # n1 holds X1's drain (3.875, 6.55) and X2's source (0.9, 7); ground X1's source and X2's drain
    assert junctions(device, "n1") == pytest.approx((3.875 + 0.9, 6.55 + 7.0))
    assert junctions(device, "0") == pytest.approx((0.7 + 1.325, 5.28 + 10.53))
    assert re.findall(r"\b(ad|as|pd|ps)=(\S+)", device.line()) == [("ad", "2.3875"), ("pd", "6.775"), ("as", "1.0125"), ("ps", "7.905")]


DIFFERENT = {
    "model": SECOND.replace(NFET, "sky130_fd_pr__nfet_01v8"),
    "width": SECOND.replace("w=5", "w=3"),
    "length": SECOND.replace("l=0.6", "l=0.5"),
    "gate": SECOND.replace(" g n1 ", " g2 n1 "),
    "bulk": SECOND.replace(" n1 0 ", " n1 vb "),
}


@pytest.mark.parametrize("difference", sorted(DIFFERENT))
def test_fingers_that_differ_stay_apart(difference):
    merged, summary = fingers.merge(devices(FIRST, DIFFERENT[difference]))
    assert [device.line() for device in merged] == [FIRST, DIFFERENT[difference]]
    assert summary.groups == 0 and summary.mos_kept == 2


def test_a_finger_with_drain_and_source_on_one_net_keeps_its_whole_area_there():
    lines = [f"X1 n1 g n1 0 {PFET} ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.6", f"X2 n1 g n1 0 {PFET} ad=0.75 pd=4 as=1.5 ps=6 w=1 l=0.6"]
    (device,), _ = fingers.merge(devices(*lines))
    print(device.line())
    area, perimeter = junctions(device, "n1")
    assert area == pytest.approx(0.5 + 0.25 + 0.75 + 1.5) and perimeter == pytest.approx(3 + 2 + 4 + 6)


def test_other_devices_keep_their_place_and_a_group_stands_where_its_first_finger_stood():
    resistor = "R0 n1 n2 sky130_fd_pr__res_generic_m1 w=0.23 l=0.025"
    third = FIRST.replace("X1 ", "X3 ").replace(" g ", " g2 ")
    merged, summary = fingers.merge(devices(FIRST, resistor, third, SECOND))
    assert [device.name for device in merged] == ["X1", "R0", "X3"] and summary.others == 1
    assert merged[1].line() == resistor and merged[2].line() == third


@pytest.mark.parametrize("word", ["m=2", "mult=2", "M=3"])
def test_a_device_that_already_carries_a_count_fails_with_its_name(word):
    with pytest.raises(FingerError, match=f"X2 .*{re.escape(word)}"):
        fingers.merge(devices(FIRST, SECOND + " " + word))


@pytest.mark.parametrize("line", [SECOND.replace("ps=7", "ps="), SECOND.replace("ps=7", "=7"), SECOND + " l"])
def test_a_parameter_without_a_value_fails_with_the_device_named(line):
    with pytest.raises((FingerError, NetlistError), match="X2 .*without a value") as error:
        fingers.merge(devices(FIRST, line))
    print(error.value)


def test_a_mos_device_without_four_terminals_fails():
    with pytest.raises(FingerError, match="X2 .*3 terminals"):
        fingers.merge([Element("X2", ["0", "g", "n1"], NFET, ["w=5", "l=0.6"])])


def test_a_parameter_given_twice_fails():
    with pytest.raises(FingerError, match="X2 .*w twice"):
        fingers.merge([Element("X2", ["0", "g", "n1", "0"], NFET, ["w=5", "l=0.6", "w=5"])])


# Device counts
def test_the_count_takes_each_device_m_times_and_refuses_mult_alone(tmp_path):
    path = tmp_path / "pad.spice"
    body = [FIRST + " m=3 mult=3", SECOND, "R0 n1 n2 sky130_fd_pr__res_generic_m1 w=0.23 l=0.025", "C0 n1 0 1e-15"]
    path.write_text("\n".join([f".subckt {CELL} n1 g", *body, f".ends {CELL}", ""]))
    assert netlist.device_counts(path) == {NFET: 4, "sky130_fd_pr__res_generic_m1": 1}
    faults = {"mult=3": "mult without m", "m=1.5 mult=1.5": "no whole number", "m=2 mult=3": "must be equal", "m=0 mult=0": "no whole number"}
    for words, message in faults.items():
        path.write_text("\n".join([f".subckt {CELL} n1 g", f"{FIRST} {words}", f".ends {CELL}", ""]))
        with pytest.raises(NetlistError, match=f"X1 .*{message}"):
            netlist.device_counts(path)


# The written netlist
NETLIST = f"""* made-up pad for the merge tests
.subckt nokit_esd d g s b
.ends nokit_esd
.subckt {CELL}
+ VSSD VDDIO PAD g
X1 PAD g VSSD VSSD {NFET} ad=3.875 pd=6.55 as=0.7 ps=5.28 w=5 l=0.6
X4 PAD g VDDIO VDDIO {PFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.6
X2 VSSD g PAD VSSD {NFET} ad=1.325 pd=10.53 as=0.9 ps=7 w=5 l=0.6
X5 VDDIO g PAD VDDIO {PFET} ad=2.5 pd=7 as=1.5 ps=5 w=5 l=0.6
R0 PAD VSSD sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
C0 PAD VSSD 1.5e-15
C1 g PAD 2.5e-16
.ends {CELL}
"""


def test_the_merged_netlist_keeps_its_ports_capacitors_and_device_counts(tmp_path):
    full = tmp_path / "full.spice"
    full.write_text(NETLIST)
    lines = []
    path, summary = fingers.write(full, tmp_path / "merged" / "pad.spice", log=lines.append)
    print("\n".join(lines))
    assert summary.mos == 4 and summary.mos_kept == 2 and any("4 MOS devices become 2" in line for line in lines)
    before, after = reduce.read(full), reduce.read(path)
    assert after.ports == before.ports and after.capacitors == before.capacitors and after.head[:3] == before.head[:3]
    assert netlist.device_counts(path) == netlist.device_counts(full)
    assert [device.name for device in after.devices] == ["X1", "X4", "R0"]
    assert "parallel fingers merged by ketline pad from full.spice" in path.read_text()


def test_a_garbled_netlist_fails_with_its_path(tmp_path):
    full = tmp_path / "full.spice"
    full.write_text(NETLIST.replace(f".ends {CELL}", ""))
    with pytest.raises(FingerError, match=re.escape(str(full))):
        fingers.write(full, tmp_path / "merged.spice")


# Second simulation: the fingers against their merged form, and a doubled or halved m
LOAD = "100f"
PULL_UP = "10k"


def variants():
    """Each variant's device lines, with DRAIN and GATE to be filled in."""
    merged = fingers.merge(devices(FIRST, SECOND))[0][0].line()
    return {
        "fingers": [FIRST, SECOND],
        "merged": [merged],
        "doubled": [merged.replace("m=2 mult=2", "m=4 mult=4")],
        "halved": [merged.replace("m=2 mult=2", "m=1 mult=1")],
    }


def finger_runs(workdir):
    from ketline.spice.cache import NoCache
    from ketline.spice.deck import Deck
    from ketline.spice.measure import Delay, Value
    from ketline.spice.session import Point, Session, tran

    lines = [
        "* two fingers against their merged form",
        f'.lib "{kit.model_library()}" tt',
        ".temp 27",
        ".option method=gear reltol=1e-4",
        "vdd vdd 0 3.3",
        "von on 0 3.3",
        "vg g 0 pwl(0 0 1n 0 1.05n 3.3)",
    ]
    measures = []
    for name, lines_of in variants().items():
        # Drain held at half swing with the gate on, for the operating point
        lines.append(f"vd_{name} d_{name} 0 1.65")
        lines += [re.sub(r"^X(\d+) (\S+) g (\S+) ", lambda m: f"Xop{m.group(1)}_{name} {m.group(2).replace('n1', f'd_{name}')} on {m.group(3).replace('n1', f'd_{name}')} ", line) for line in lines_of]
        # The same device discharging a capacitor held up through a resistor
        lines += [f"r_{name} t_{name} vdd {PULL_UP}", f"c_{name} t_{name} 0 {LOAD}"]
        lines += [re.sub(r"^X(\d+) (\S+) g (\S+) ", lambda m: f"Xtr{m.group(1)}_{name} {m.group(2).replace('n1', f't_{name}')} g {m.group(3).replace('n1', f't_{name}')} ", line) for line in lines_of]
        measures.append(Delay(name, "g", "rise", f"t_{name}", "fall", 3.3, 0.5e-9, 3e-9))
    lines.append(".end")
    deck = Deck("fingers", "\n".join(lines))
    with Session(deck, workdir, NoCache()) as session:
        currents = session.run(Point("op", "op", 10, [Value(name, f"vd_{name}#branch") for name in variants()]))
        delays = session.run(Point("gate rise", tran(1e-13, 3e-9, 1e-12), 200000, measures))
    return currents, delays


@pytest.mark.spice
def test_the_merged_fingers_draw_the_same_current_and_delay_and_a_wrong_m_does_not(tmp_path):
    currents, delays = in_fresh_process(finger_runs, str(tmp_path))
    for name in variants():
        print(f"{name}: {-currents[name] * 1e3:.6f} mA at V_DS 1.65 V, fall delay {delays[name] * 1e12:.4f} ps into {LOAD}F")
    assert -currents["fingers"] > 1e-3
    assert currents["merged"] == pytest.approx(currents["fingers"], rel=1e-4)
    assert delays["merged"] == pytest.approx(delays["fingers"], rel=1e-4)
    for wrong in ("doubled", "halved"):
        assert abs(currents[wrong] / currents["fingers"] - 1) > 0.2
        assert abs(delays[wrong] / delays["fingers"] - 1) > 0.2
