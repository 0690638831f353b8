# A setup time against a second simulation
import json
import re
import subprocess
from pathlib import Path

import pytest
from spawn import plain_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfrtp_4"
MARGIN = 0.012
SLEW = 0.01


def setup_time(corner_name, path):
    """The first search of the flop and its value at SLEW on both pins, as `ketline characterise` wrote it.

    The table's first point is searched over the whole span with no neighbour to narrow it, as a
    search of that point alone would be.
    """
    from ketline import corners
    from ketline.characterise import cells, constraints
    from ketline.characterise.run import kit_view

    view = kit_view(CELL, corners.corner(corner_name), path)
    pins = constraints.FlopPins(*cells.flop_pins(view))
    search = constraints.searches(pins)[0]
    record = ROOT / "build" / "char" / corner_name / f"{CELL}.json"
    if not record.is_file():
        pytest.fail(f"{record} is missing; run `ketline characterise` first")
    (entry,) = [entry for entry in json.loads(record.read_text())["constraints"] if entry["order"] == 0]
    assert (entry["timing_type"], entry["table"], entry["constrained"]) == (search.timing_type, search.table, search.constrained)
    assert entry["index_1"][0] == SLEW and entry["index_2"][0] == SLEW
    return search.timing_type, search.table, entry["values"][0][0]


BODY = """vrb rb 0 pwl(0 0 0.1n 0 0.12n 1.8)
vclk clk 0 pwl(0 0 {clock} 0 {clock_end} 1.8)
{flops}
.tran 1p 6n 0 2p
.meas tran t_clk when v(clk)=0.9 rise=1
{measures}
.end
"""


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt_027"])
def test_setup_time_holds_in_a_plain_deck(tmp_path, corner_name):
    from ketline import kit

    # Read the netlist and the table that `ketline characterise` wrote, instead of searching again
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `ketline characterise` first")
    print(f"reading the setup time of dfrtp_4 at 10 ps slews from build/char/{corner_name}")
    timing_type, table, value = setup_time(corner_name, path)
    assert (timing_type, table) == ("setup_rising", "rise_constraint")

    # Flops whose D rises a little before and after the found setup time, and one far before
    ramp = SLEW / 0.6
    clock = 3.0
    offsets = {"early": value + MARGIN, "late": value - MARGIN, "reference": 1.6}
    flops, measures = [], []
    for name, offset in offsets.items():
        start = clock - offset - ramp / 2
        flops.append(f"vd_{name} d_{name} 0 pwl(0 0 {start:.6f}n 0 {start + ramp:.6f}n 1.8)")
        flops.append(f"x_{name} clk d_{name} rb vgnd vnb vpb vpwr q_{name} {CELL}")
        flops.append(f"c_{name} q_{name} 0 5f")
        measures.append(f".meas tran t_{name} when v(q_{name})=0.9 rise=1")
    values = {
        "clock": f"{clock - ramp / 2:.6f}n", "clock_end": f"{clock + ramp / 2:.6f}n",
        "flops": "\n".join(flops), "measures": "\n".join(measures),
    }
    deck = tmp_path / "second.sp"
    deck.write_text(plain_deck("second simulation of a dfrtp_4 setup time", kit.model_library(), path, BODY.format(**values)))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    print(f"setup time {value * 1000:.1f} ps; checking {MARGIN * 1000:.0f} ps either side in a plain deck")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(number) for name, number in re.findall(r"^(t_\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert done.returncode == 0 and {"t_clk", "t_early", "t_reference"} <= set(found), done.stdout[-2000:]
    reference = found["t_reference"] - found["t_clk"]
    early = found["t_early"] - found["t_clk"]
    print(f"CLK to Q: reference {reference * 1e12:.1f} ps, early {early * 1e12:.1f} ps, late {(found.get('t_late', float('nan')) - found['t_clk']) * 1e12:.1f} ps")

    # Works just above the setup time, with at most 10 % more delay; disturbed just below it
    assert early <= 1.1 * reference
    assert "t_late" not in found or found["t_late"] - found["t_clk"] > 1.1 * reference
