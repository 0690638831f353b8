# Pad characterisation runs
import json
import time as clock
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, Task, available_cores
from ..fit import sweep
from ..spice.cache import Cache, NoCache
from . import bench, between, kitcheck, pincap

# Slew index (ns) and the load index's top (pF); the loads run from PAD's own capacitance plus
# LOAD_MARGIN in equal ratios
SLEWS = (0.05, 0.5, 1.5)
LOAD_MARGIN = 0.01
LOAD_TOP = 120.0
LOAD_COUNT = 7
KIT_CORNER = "tt_027"
KIT_LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"


# Transient setting of each bench: the cheapest that moved no value by more than 1 % at tt_027 and
# ss_125 (`ketline pad-settings`, doc/results.md). Twice the TMAX moved the slow-slew arcs at 60 pF
# and the 75 ohm rise's tau by up to 1.5 %, so those benches keep their TMAX.
BENCH_SETTINGS = {
    "capacitance": "relaxed",
    "drive": "reltol",
    "pincap": "relaxed",
    "arc": "reltol",
    "tau": "reltol",
}


class PadRunError(Exception):
    pass


def load_index(pad_capacitance, count=LOAD_COUNT, top=LOAD_TOP):
    """Total loads in pF from PAD's capacitance plus the margin to `top`, in equal ratios."""
    if not pad_capacitance > 0:
        raise PadRunError(f"a PAD capacitance of {pad_capacitance!r} pF gives no load index")
    first = pad_capacitance + LOAD_MARGIN
    if not top > first:
        raise PadRunError(f"the load index top {top:g} pF is not above its first point {first:g} pF")
    return [round(float(value), 4) for value in np.geomspace(first, top, count)]


def _common(corner, netlist, root, header_path, use_cache, settings=None):
    """What every pad task of a corner carries."""
    settings = dict(settings or BENCH_SETTINGS)
    unknown = sorted(name for name in settings.values() if name not in bench.SETTINGS)
    if unknown or set(settings) != set(BENCH_SETTINGS):
        raise PadRunError(f"pad settings {settings} name no setting for each of {', '.join(BENCH_SETTINGS)}, or an unknown one ({', '.join(unknown)})")
    return {
        "corner": corner.name,
        "netlist": str(Path(netlist).resolve()),
        "header": str(Path(header_path).resolve()) if header_path else None,
        "cache": str(Path(root) / "build" / "cache") if use_cache else "",
        "settings": settings,
    }


def _setting(task, kind):
    corner = corner_table.corner(task["corner"])
    header_text = sweep.header(corner, kit.model_library(), path=task.get("header"))
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    return corner, header_text, cache, bench.SETTINGS[task["settings"][kind]]


def _capacitance_task(task):
    corner, header_text, cache, setting = _setting(task, "capacitance")
    with bench.PadCapacitanceBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as capacitance_bench:
        return capacitance_bench.measure()


def _pincap_task(task):
    corner, header_text, cache, setting = _setting(task, "pincap")
    return pincap.measure(corner, task["netlist"], Path(task["workdir"]), header_text, cache, setting=setting)


def _drive_task(task):
    corner, header_text, cache, setting = _setting(task, "drive")
    with bench.PadDriveBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as drive_bench:
        return drive_bench.measure()


def _point_task(task):
    corner, header_text, cache, setting = _setting(task, "arc")
    with bench.PadArcBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as arc_bench:
        return arc_bench.run(task["slew"], task["load"], task["pad_capacitance"], task["drive_ohm"])


def _run(tasks, jobs, log):
    outcomes = Pool(min(jobs or available_cores(), len(tasks))).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise PadRunError("the pad runs failed:\n" + "\n".join(failures))
    return {outcome.task.name: outcome for outcome in outcomes}


def _point_name(corner, slew, load):
    return f"OUT to PAD {corner.name} slew {slew:g} ns load {load:g} pF"


def characterise(corner, netlist, root, header_path=None, jobs=None, use_cache=True, log=print):
    """PAD's capacitance and the OUT to PAD table of the strongest mode at one corner."""
    started = clock.monotonic()
    root = Path(root).resolve()
    common = _common(corner, netlist, root, header_path, use_cache)
    workdir = root / "build" / "run" / corner.name / "pad"

    # Measure PAD and the drive first, since the load index and the windows follow them
    first = [
        Task(f"PAD capacitance {corner.name}", _capacitance_task, {**common, "workdir": str(workdir / "capacitance")}, (corner.name, "pad capacitance")),
        Task(f"drive {corner.name}", _drive_task, {**common, "workdir": str(workdir / "drive")}, (corner.name, "pad drive")),
    ]
    outcomes = _run(first, jobs, log)
    capacitance, drive = (outcomes[task.name].result for task in first)
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    log(f"{corner.name}: PAD capacitance with the driver off {capacitance['rise']:.4f} pF rising, {capacitance['fall']:.4f} pF falling")
    log(f"{corner.name}: drive at half swing {drive['rise']:.1f} ohm pulling up, {drive['fall']:.1f} ohm pulling down")

    # Run the input pins, the grid and the off-grid points that check it
    loads = load_index(pad_capacitance)
    grid = [(slew, load) for slew in SLEWS for load in loads]
    off_grid = between.points(list(SLEWS), loads)
    payload = {**common, "workdir": str(workdir / "arc"), "pad_capacitance": pad_capacitance, "drive_ohm": drive}
    pin_task = Task(f"input pin capacitance {corner.name}", _pincap_task, {**common, "workdir": str(workdir / "pincap")}, (corner.name, "pad pins"))
    tasks = [pin_task] + [
        Task(_point_name(corner, slew, load), _point_task, {**payload, "slew": slew, "load": load}, (corner.name, "pad arc"))
        for slew, load in grid + off_grid
    ]
    outcomes = _run(tasks, jobs, log)
    pins = outcomes[pin_task.name].result
    log(f"{corner.name}: input pin capacitance of {len(pins)} pins, {min(value['rise'] for value in pins.values()):.4f} to {max(value['rise'] for value in pins.values()):.4f} pF rising")
    values = {(slew, load): outcomes[_point_name(corner, slew, load)].result for slew, load in grid + off_grid}
    tables = {quantity: [[values[(slew, load)][quantity] for load in loads] for slew in SLEWS] for quantity in kitcheck.QUANTITIES}
    measured = [{"slew_ns": slew, "load_pf": load, **values[(slew, load)]} for slew, load in off_grid]
    checked = between.compare({quantity: (list(SLEWS), loads, rows) for quantity, rows in tables.items()}, measured)
    worst = between.worst(checked)
    log(
        f"{corner.name}: between grid points the worst table entry is {worst['quantity']} at slew {worst['slew_ns']:g} ns, load {worst['load_pf']:g} pF, "
        f"{worst['error_pct']:+.2f}% ({worst['share_of_limit']:.2f} of the 5% or 2 ps bound)"
    )
    seconds = clock.monotonic() - started
    task_seconds = sum(outcome.seconds for outcome in outcomes.values())
    log(f"{corner.name}: the OUT to PAD table took {seconds:.0f} s, {task_seconds / 60:.1f} task-minutes for {len(tasks)} points")
    return {
        "corner": corner.name,
        "pad_capacitance_pf": capacitance,
        "drive_ohm": drive,
        "pin_capacitance_pf": pins,
        "slews_ns": list(SLEWS),
        "loads_pf": loads,
        "modes": [{"name": "DM=110", "when": kitcheck.STRONG_WHEN, "tables": tables, "between": checked}],
        "seconds": seconds,
        "task_seconds": task_seconds,
    }


def between_misses(record):
    """Each mode whose tables miss ngspice between grid points, with its worst entry."""
    return [(mode["name"], between.worst(mode["between"])) for mode in record["modes"] if between.worst(mode["between"])["share_of_limit"] > 1.0]


def tables_of(record, when=kitcheck.STRONG_WHEN):
    """One mode's tables as (slews, loads, values) for each quantity."""
    found = [mode for mode in record["modes"] if mode["when"] == when]
    if len(found) != 1:
        raise PadRunError(f"the pad record of {record['corner']} holds {len(found)} modes with when {when!r}, not one")
    return {quantity: (record["slews_ns"], record["loads_pf"], values) for quantity, values in found[0]["tables"].items()}


def kit_check(record, kit_path=None):
    """Our strong table against the kit's at every entry, and the median error in per cent."""
    kit_path = Path(kit_path or kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / KIT_LIBERTY)
    entries = kitcheck.compare(tables_of(record), kitcheck.kit_tables(kit_path))
    return entries, kitcheck.median_error(entries)


def write(record, root):
    path = Path(root) / "build" / "pad" / f"{record['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    return path


# OUT's slew for the tau bench, about what the design's buffer gives
TAU_SLEW = 0.1


def _tau_task(task):
    corner, header_text, cache, setting = _setting(task, "tau")
    with bench.PadTauBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as tau_bench:
        return tau_bench.run(TAU_SLEW, task["z0"], task["edge"])


def measure_tau(corner, netlist, root, header_path=None, jobs=None, use_cache=True, log=print):
    """tau for each Z0 and edge at one corner, written to build/tau/CORNER.json."""
    root = Path(root).resolve()
    common = {**_common(corner, netlist, root, header_path, use_cache), "workdir": str(root / "build" / "run" / corner.name / "pad" / "tau")}
    tasks = [
        Task(f"tau {corner.name} {edge} {z0:g} ohm", _tau_task, {**common, "z0": z0, "edge": edge}, (corner.name, "pad tau"))
        for z0 in bench.IMPEDANCES
        for edge in ("rise", "fall")
    ]
    outcomes = _run(tasks, jobs, log)
    rows = [{"z0": task.payload["z0"], "edge": task.payload["edge"], "slew_ns": TAU_SLEW, **outcomes[task.name].result} for task in tasks]
    record = {"corner": corner.name, "mode": "DM=110, SLOW=0", "rows": rows}
    path = root / "build" / "tau" / f"{corner.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    for row in rows:
        log(
            f"{corner.name} tau: {row['edge']} into {row['z0']:g} ohm {row['tau_ns']:.3f} ns, PAD {row['initial_v']:.3f} to {row['final_v']:.3f} V (DC), "
            f"{100 * row['share_at_10ns']:.1f} % of the step 10 ns after OUT"
        )
    return record, path
