# Three-state measurements against a second simulation
import json
import re
import subprocess
from pathlib import Path

import pytest
from spawn import in_fresh_process, plain_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__ebufn_2"


def netlist(folder):
    import shutil

    from ketline.characterise.run import extract_netlists

    # signoff reads the configuration's include from the folder it runs in, so that folder gets signoff/
    shutil.copytree(ROOT / "signoff", Path(folder) / "signoff")
    return extract_netlists(Path(folder) / "signoff" / "cells.toml", [CELL], folder)[CELL]


def built(*parts):
    path = ROOT.joinpath("build", *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `ketline characterise` first")
    return path


def z_capacitance_on(workdir, path, corner_name):
    """The case that characterisation takes for Z, and Z measured with the driver on at its slew and load."""
    from ketline import corners, kit
    from ketline.characterise import cells, pincap
    from ketline.characterise.run import CAPACITANCE_LOAD, CAPACITANCE_SLEW, kit_view
    from ketline.spice.cache import NoCache

    corner = corners.corner(corner_name)
    view = kit_view(CELL, corner, Path(path))
    chosen = [case for case in pincap.cases_for(view, cells.table_arcs(view)) if case[0] == "Z"]
    on = [("Z", {"A": 0, "TE_B": 0})]
    with pincap.PinCapBench(view, on, corner, kit.model_library(), workdir, NoCache(), CAPACITANCE_SLEW, CAPACITANCE_LOAD) as bench:
        (measured,) = bench.measure_all(strict=False)
    return chosen, measured


def disable_delays(workdir, path):
    from ketline import corners, kit
    from ketline.characterise import cells
    from ketline.characterise.arcs import ArcBench
    from ketline.characterise.run import kit_view
    from ketline.spice.cache import NoCache

    corner = corners.corner("tt_027")
    view = kit_view(CELL, corner, Path(path))
    (spec,) = [arc for arc in cells.table_arcs(view) if arc.timing_type == "three_state_disable"]
    with ArcBench(view, "Z", corner, kit.model_library(), workdir, NoCache(), copies=1) as bench:
        bench.select(spec)
        bench.simulate([0.1], [0.005])
    return bench.results[(0.1, 0.005)]


# Enabling level, disabling edge and sense
@pytest.mark.parametrize("enabling_level, edge, sense", [(0, "rise", "positive_unate"), (1, "fall", "negative_unate")], ids=["TE_B", "TE"])
def test_the_disable_sense_follows_the_disabling_edge(enabling_level, edge, sense):
    from ketline.characterise import stimulus

    # An active-low enable such as TE_B of ebufn_2 disables on its rise, so its disable arc is positive unate
    print(f"disable arc of an enable that is on at level {enabling_level}")
    disable = stimulus.three_state_disable("TE", "Z", "A", enabling_level)
    assert disable.phases[0].related_edge == edge and disable.sense == sense


@pytest.mark.parametrize("output_edge, data, rail", [("rise", 1, 0), ("fall", 0, 1)])
def test_each_enable_edge_starts_from_its_output_held_since_the_operating_point(output_edge, data, rail):
    from ketline.characterise import stimulus

    enable = stimulus.three_state_enable("TE_B", "Z", "A", 0)
    assert enable.tables == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    (part,) = [part for part in enable.parts if part.phases[0].output_edge == output_edge]
    print(f"enable part for Z {output_edge}: A at {data}, Z held at rail {rail}")
    assert part.initial == {"TE_B": 1, "A": data} and len(part.phases) == 1
    line = stimulus.timeline(part, 0.1, 1e-9, 1.8)
    (phase, edge, _), = line.windows
    held = line.pulls[rail]
    # On at the operating point, let go 50 ps before the edge, and the other rail never pulls
    assert held[0] == (0.0, stimulus.PULL_SIEMENS)
    assert held[-2] == pytest.approx((edge - stimulus.PULL_RELEASE, 0.0))
    assert all(level == 0.0 for _, level in line.pulls[1 - rail])


def test_a_later_phase_s_pull_engages_at_its_own_start():
    from ketline.characterise import stimulus

    clear = stimulus.clear("RESET_B", 0, "Q", "CLK", "D", 0)
    line = stimulus.timeline(clear, 0.1, 1e-9, 1.8)
    held = line.pulls[1]
    first_end = line.windows[0][2]
    assert held[0] == (0.0, 0.0)
    assert held[1] == pytest.approx((first_end, 0.0)) and held[2][1] == stimulus.PULL_SIEMENS


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt_027"])
def test_z_capacitance_is_taken_with_the_driver_off(tmp_path, corner_name):
    # Read Z as `ketline characterise` measured it, and measure it here with the driver on
    path = built("extracted", f"{CELL}.spice")
    record = built("char", corner_name, f"{CELL}.json")
    print(f"reading Z of ebufn_2 from build/char/{corner_name}, measuring it with the driver on")
    chosen, on = in_fresh_process(z_capacitance_on, str(tmp_path / "run"), str(path), corner_name)
    assert chosen == [("Z", {"A": 0, "TE_B": 1})]
    off = json.loads(record.read_text())["capacitance"]["Z"]
    print(f"Z: off {off['rise'] * 1e3:.3f}/{off['fall'] * 1e3:.3f} fF, on {on['rise'] * 1e3:.1f}/{on['fall'] * 1e3:.1f} fF rising/falling")
    # Off, Z is a few fF of junction and wiring; on, the driver fights the source and the charge is far larger
    assert 0.001 < off["rise"] < 0.02 and 0.001 < off["fall"] < 0.02
    assert on["rise"] > 10 * off["rise"]


BODY = """va a 0 pwl(0 0 {a_up} 0 {a_up_end} 1.8)
vte te_b 0 pwl(0 0 {off1} 0 {off1_end} 1.8 {on2} 1.8 {on2_end} 0 {off2} 0 {off2_end} 1.8)
vz z 0 0.9
x1 a te_b vgnd vnb vpb vpwr z {cell}
.control
tran 1p {stop} 0 1p
meas tran i_low find i(vz) at={before1}
let share_low = 0.1 * i_low
meas tran t_low when i(vz)=$&share_low cross=last from={off1} to={a_up}
meas tran te_1 when v(te_b)=0.9 rise=1
meas tran i_high find i(vz) at={before2}
let share_high = 0.1 * i_high
meas tran t_high when i(vz)=$&share_high cross=last from={off2} to={stop}
meas tran te_2 when v(te_b)=0.9 rise=2
.endc
.end
"""


def test_disable_delays_agree_with_a_second_simulation(tmp_path):
    from ketline import kit

    path = netlist(tmp_path)
    print("turn-off of ebufn_2 through the arc bench")
    ours = in_fresh_process(disable_delays, str(tmp_path / "run"), str(path))

    # The same definition in a plain deck with ngspice's own measurements
    ramp = 0.1 / 0.6
    off1, on2, off2 = 2.0, 4.0, 6.0
    values = {
        "cell": CELL,
        "a_up": "3n", "a_up_end": "3.02n",
        "off1": f"{off1 - ramp / 2}n", "off1_end": f"{off1 + ramp / 2}n",
        "on2": f"{on2 - ramp / 2}n", "on2_end": f"{on2 + ramp / 2}n",
        "off2": f"{off2 - ramp / 2}n", "off2_end": f"{off2 + ramp / 2}n",
        "before1": f"{off1 - ramp / 2 - 0.01}n", "before2": f"{off2 - ramp / 2 - 0.01}n", "stop": "8n",
    }
    deck = tmp_path / "second.sp"
    deck.write_text(plain_deck("second simulation of the ebufn_2 turn-off", kit.model_library(), path, BODY.format(**values)))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    print("turn-off of ebufn_2 in a plain ngspice deck")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert done.returncode == 0 and {"t_low", "te_1", "t_high", "te_2"} <= set(found), done.stdout[-2000:]
    second_rise = (float(found["t_low"]) - float(found["te_1"])) * 1e9
    second_fall = (float(found["t_high"]) - float(found["te_2"])) * 1e9

    print(f"bench {ours['cell_rise'] * 1000:.2f}/{ours['cell_fall'] * 1000:.2f} ps, plain deck {second_rise * 1000:.2f}/{second_fall * 1000:.2f} ps")

    # Output low to Z is cell_rise and high to Z is cell_fall; the two differ, so a swap shows
    assert ours["cell_rise"] == pytest.approx(second_rise, rel=0.02, abs=0.001)
    assert ours["cell_fall"] == pytest.approx(second_fall, rel=0.02, abs=0.001)
    assert abs(second_rise - second_fall) > 0.1 * min(second_rise, second_fall)


HELD = """* ebufn_2 enabled from Z held at the other rail
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-4
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 {a_level}
vte te_b 0 pwl(0 {vdd} {edge} {vdd} {edge_end} 0)
vg g 0 pwl(0 0.01 {release} 0.01 {released} 0)
bpull z 0 i = v(g) * (v(z) - {rail})
cload z 0 {load}p
x1 a te_b vgnd vnb vpb vpwr z {cell}
.control
tran 1p {stop} 0 1p
meas tran delay trig v(te_b) val={half} fall=1 targ v(z) val={half} {edge_name}=1
meas tran transition trig v(z) val={first} {edge_name}=1 targ v(z) val={second} {edge_name}=1
.endc
.end
"""


def held_run(workdir, netlist, corner_name, output_edge, slew, load):
    """TE_B to Z delay and 20 to 80 % transition (ns) of ebufn_2 in a plain deck, Z held at the other rail
    through 100 Ohm from the operating point until 50 ps before TE_B falls."""
    from ketline import corners, kit

    corner = corners.corner(corner_name)
    ramp = slew / 0.6
    edge = 2.0
    values = {
        "models": kit.model_library(), "process": corner.process, "netlist": netlist, "temp": corner.temp, "vdd": corner.vdd,
        "a_level": corner.vdd if output_edge == "rise" else 0, "rail": 0 if output_edge == "rise" else corner.vdd,
        "edge": f"{edge}n", "edge_end": f"{edge + ramp:.6g}n", "release": f"{edge - 0.07}n", "released": f"{edge - 0.05}n",
        "load": f"{load:.6g}", "cell": CELL, "stop": f"{edge + 3 + 2 * ramp:.6g}n", "half": corner.vdd / 2, "edge_name": output_edge,
        "first": (0.2 if output_edge == "rise" else 0.8) * corner.vdd, "second": (0.8 if output_edge == "rise" else 0.2) * corner.vdd,
    }
    deck = Path(workdir) / f"held_{output_edge}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(HELD.format(**values))
    (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    if done.returncode != 0 or not {"delay", "transition"} <= set(found):
        pytest.fail(f"the held-output deck did not measure a delay and a transition:\n{done.stdout[-2000:]}{done.stderr[-1000:]}")
    return float(found["delay"]) * 1e9, float(found["transition"]) * 1e9


# (output edge, slew in ns, load in pF): the smallest slew at a light load, the rise's worst light-load point
# of the earlier floating start, and the three points where signoff's arcs check, which starts from a
# floating output, disagrees (tt_027 rise transition, ss_125 fall transition and rise delay)
HELD_POINTS = [
    ("rise", 0.01655, 0.001027),
    ("rise", 0.08755, 0.000647),
    ("fall", 0.01655, 0.001027),
    ("rise", 0.651, 0.00319),
    ("fall", 1.244, 0.002357),
    ("rise", 0.010, 0.00286),
]


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt_027", "ss_n40", "ss_125"])
@pytest.mark.parametrize("output_edge, slew, load", HELD_POINTS)
def test_the_enable_tables_meet_a_run_from_a_held_output(tmp_path, corner_name, output_edge, slew, load):
    from ketline.characterise.table import allowed, bilinear
    from ketline.liberty.parse import read_library, table_values

    path = built("liberty", f"ketline_hd__{corner_name}.lib")
    netlist = built("extracted", f"{CELL}.spice")
    parsed = read_library(path)
    (timing,) = [
        group for group in parsed.subgroup("cell", CELL).subgroup("pin", "Z").subgroups("timing")
        if group.attribute("timing_type") == "three_state_enable"
    ]
    print(f"{corner_name} TE_B->Z enable, Z {output_edge}, slew {slew} ns, {load * 1000:.3f} fF: running the held-output deck")
    measured = dict(zip(("cell", "transition"), held_run(tmp_path, str(netlist), corner_name, output_edge, slew, load)))
    errors = {}
    for kind, table_name in (("cell", f"cell_{output_edge}"), ("transition", f"{output_edge}_transition")):
        table = bilinear(*table_values(timing.subgroups(table_name)[0], parsed), slew, load)
        errors[kind] = table - measured[kind]
        print(f"{table_name}: table {table * 1000:.2f} ps, ngspice {measured[kind] * 1000:.2f} ps, error {errors[kind] * 1000:+.2f} ps against {allowed(measured[kind]) * 1000:.2f} ps")
    assert all(abs(errors[kind]) <= allowed(measured[kind]) for kind in errors)
