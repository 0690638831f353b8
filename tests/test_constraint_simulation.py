# A setup time against a second simulation
import re
import subprocess
from pathlib import Path

from spawn import in_fresh_process, plain_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfrtp_4"
MARGIN = 0.012


def setup_time(workdir, path):
    from ketline import corners, kit
    from ketline.characterise import cells, constraints
    from ketline.characterise.run import kit_view
    from ketline.spice.cache import NoCache

    corner = corners.corner("tt_027")
    view = kit_view(CELL, corner, Path(path))
    pins = constraints.FlopPins(*cells.flop_pins(view))
    search = constraints.searches(pins)[0]
    with constraints.ConstraintBench(view, pins, corner, kit.model_library(), workdir, NoCache()) as bench:
        value, _ = bench.search(search, 0.01, 0.01)
    return search.timing_type, search.table, value


BODY = """vrb rb 0 pwl(0 0 0.1n 0 0.12n 1.8)
vclk clk 0 pwl(0 0 {clock} 0 {clock_end} 1.8)
{flops}
.tran 1p 6n 0 2p
.meas tran t_clk when v(clk)=0.9 rise=1
{measures}
.end
"""


def test_setup_time_holds_in_a_plain_deck(tmp_path):
    from ketline import kit
    from ketline.characterise.run import extract_netlists

    path = extract_netlists(ROOT / "signoff" / "cells.toml", [CELL], tmp_path)[CELL]
    print("searching the setup time of dfrtp_4 at 10 ps slews")
    timing_type, table, value = in_fresh_process(setup_time, str(tmp_path / "run"), str(path))
    assert (timing_type, table) == ("setup_rising", "rise_constraint")

    # Flops whose D rises a little before and after the found setup time, and one far before
    ramp = 0.01 / 0.6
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
