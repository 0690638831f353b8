# The weak pull-up against the kit
import math
import re
import subprocess
from pathlib import Path

from .. import kit
from ..spice.deck import render
from ..spice.session import INIT_TEXT
from . import kitcheck

# Segments (W, L in um) of res_generic_po that carry the DM = 3'b010 pull-up's current in the
# extracted layout, from the pull-up's PMOS pair to PAD; the chain's other segments are strapped
SEGMENTS = ((0.8, 50.0), (0.8, 12.0), (0.8, 6.0), (2.0, 10.07))
PMOS_VOLTS = 0.05
# The kit's loads over which its tables' slope gives the pull-up's resistance, and the slew
SLOPE_FROM_PF = 3.0
SLOPE_SLEW_NS = 0.51


class WeakGapError(Exception):
    pass


def model_sets():
    """The kit's two ngspice model sets: the combined one that the project simulates, and the older one."""
    root = kit.kit_dir() / "libs.tech"
    return {"combined": root / "combined" / "sky130.lib.spice", "older ngspice": root / "ngspice" / "sky130.lib.spice"}


def kit_resistance(tables, slew=SLOPE_SLEW_NS, above=SLOPE_FROM_PF):
    """The resistance in ohm that the kit's weak rise implies: each slope of its 20 to 80 % slew
    over ln 4 and of its delay over ln 2 against the total load, between successive loads above
    `above` pF, at the index slew nearest `slew`."""
    rows = {}
    for quantity, share in (("rise_transition", math.log(4)), ("cell_rise", math.log(2))):
        if quantity not in tables:
            raise WeakGapError(f"the kit's weak arc has no {quantity}")
        slews, loads, values = tables[quantity]
        row = values[min(range(len(slews)), key=lambda index: abs(slews[index] - slew))]
        chosen = [index for index, load in enumerate(loads) if load >= above]
        if len(chosen) < 2:
            raise WeakGapError(f"the kit's {quantity} has fewer than two loads above {above:g} pF")
        slopes = []
        for first, second in zip(chosen, chosen[1:]):
            step = loads[second] - loads[first]
            rise = row[second] - row[first]
            if not (step > 0 and rise > 0):
                raise WeakGapError(f"the kit's {quantity} does not grow with the load from {loads[first]:g} to {loads[second]:g} pF")
            slopes.append({"from_pf": loads[first], "to_pf": loads[second], "ohm": rise / step / share * 1e3})
        rows[quantity] = slopes
    return rows


def _parts_deck(corner, variant, models):
    resistors, prints = [], []
    for number, (width, length) in enumerate(SEGMENTS):
        resistors += [f"va{number} a{number} 0 1", f"xr{number} a{number} b{number} sky130_fd_pr__res_generic_po w={width:g} l={length:g}", f"vb{number} b{number} 0 0"]
        prints.append(f"let r{number} = 1 / i(vb{number})")
    prints += [f"let pmos = {PMOS_VOLTS:g} / i(vdrain)", "print " + " ".join(f"r{number}" for number in range(len(SEGMENTS))) + " pmos"]
    values = {
        "corner": corner.name,
        "variant": variant,
        "models": str(models),
        "process": corner.process,
        "temp": f"{corner.temp:g}",
        "vddio": f"{corner.vddio:g}",
        "drain": f"{corner.vddio - PMOS_VOLTS:g}",
        "resistors": "\n".join(resistors),
        "prints": "\n".join(prints),
    }
    return render("weak_pullup", values, {"bench": "weak pull-up parts", "corner": corner.name})


def parts(corner, models, workdir, variant):
    """Each segment's resistance and the PMOS pair's at 50 mV, in ohm, under one model set."""
    deck = _parts_deck(corner, variant, models)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(INIT_TEXT)
    (workdir / "parts.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=workdir, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(r\d+|pmos)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    names = [f"r{number}" for number in range(len(SEGMENTS))] + ["pmos"]
    if done.returncode != 0 or sorted(found) != sorted(names):
        raise WeakGapError(f"the weak pull-up deck in {workdir} ({variant}) failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    values = {name: float(found[name]) for name in names}
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise WeakGapError(f"the weak pull-up deck in {workdir} ({variant}) gave no positive resistance for {', '.join(bad)}")
    return {"segments": [{"w_um": width, "l_um": length, "ohm": values[f"r{number}"]} for number, (width, length) in enumerate(SEGMENTS)], "pmos_ohm": values["pmos"]}


def probe(record, root, kit_path, log=print):
    """The pull-up's resistance from the pad's DC run, from its parts under both model sets and from
    the kit's tables, as a dict and a Markdown report."""
    from .. import corners as corner_table

    corner = corner_table.corner(record["corner"])
    weak = [mode for mode in record.get("modes", []) if mode.get("name") == "DM=010"]
    if len(weak) != 1 or "drive_ohm" not in weak[0]:
        raise WeakGapError(f"the pad record of {record.get('corner')} holds no DM=010 mode with its drive")
    measured = weak[0]["drive_ohm"]["rise"]
    slopes = kit_resistance(kitcheck.kit_tables(kit_path, when=kitcheck.WEAK_WHEN))
    sets = {variant: parts(corner, models, Path(root) / "build" / "kitgap" / "weak" / variant.split()[0], variant) for variant, models in model_sets().items()}
    kit_ohm = sum(row["ohm"] for row in slopes["rise_transition"]) / len(slopes["rise_transition"])
    result = {"corner": corner.name, "pad_dc_ohm": measured, "kit_slopes": slopes, "kit_ohm": kit_ohm, "parts": sets}

    lines = [
        f"# The weak pull-up against the kit at {corner.name}",
        "",
        f"The pad's DM = 3'b010 pull-up, V / I at half swing in the DC run of `ketline pad`: {measured:.0f} ohm. "
        f"The kit's table implies {kit_ohm:.0f} ohm, the mean slope of its rise_transition over ln 4 against the total load "
        f"({kit_ohm / measured - 1:+.1%} against the DC run).",
        "",
        "| kit slope | from (pF) | to (pF) | ohm |",
        "|---|---|---|---|",
    ]
    for quantity, rows in slopes.items():
        lines += [f"| {quantity} | {row['from_pf']:g} | {row['to_pf']:g} | {row['ohm']:.0f} |" for row in rows]
    lines += ["", "| part | " + " | ".join(sets) + " |", "|---|" + "---|" * len(sets)]
    for number, (width, length) in enumerate(SEGMENTS):
        lines.append(f"| res_generic_po w={width:g} l={length:g} | " + " | ".join(f"{found['segments'][number]['ohm']:.1f}" for found in sets.values()) + " |")
    lines.append(f"| PMOS pair at {PMOS_VOLTS * 1000:.0f} mV | " + " | ".join(f"{found['pmos_ohm']:.1f}" for found in sets.values()) + " |")
    lines.append("| sum | " + " | ".join(f"{sum(row['ohm'] for row in found['segments']) + found['pmos_ohm']:.0f}" for found in sets.values()) + " |")
    path = Path(root) / "build" / "report" / "pad" / f"weak_gap_{corner.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    for line in lines[2:3] + lines[-len(SEGMENTS) - 2 :]:
        log(line)
    return result, path
