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
