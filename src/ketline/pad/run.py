# Pad characterisation runs
import json
import time as clock
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, Task, available_cores, run_alone
from ..fit import sweep
from ..spice.cache import Cache, NoCache
from . import bench, kitcheck

# Slew index (ns) and the load index's top (pF); the loads run from PAD's own capacitance plus
# LOAD_MARGIN in equal ratios
SLEWS = (0.05, 0.3, 0.8, 1.5)
LOAD_MARGIN = 0.01
LOAD_TOP = 120.0
LOAD_COUNT = 8
KIT_CORNER = "tt_027"
KIT_LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"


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


def _common(corner, netlist, root, header_path, use_cache):
    """What every pad task of a corner carries."""
    return {
        "corner": corner.name,
        "netlist": str(Path(netlist).resolve()),
        "header": str(Path(header_path).resolve()) if header_path else None,
        "cache": str(Path(root) / "build" / "cache") if use_cache else "",
    }


def _setting(task):
    corner = corner_table.corner(task["corner"])
    header_text = sweep.header(corner, kit.model_library(), path=task.get("header"))
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    return corner, header_text, cache


def _capacitance_task(task):
    corner, header_text, cache = _setting(task)
    with bench.PadCapacitanceBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache) as capacitance_bench:
        return capacitance_bench.measure()


def _point_task(task):
    corner, header_text, cache = _setting(task)
    with bench.PadArcBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache) as arc_bench:
        return arc_bench.run(task["slew"], task["load"], task["pad_capacitance"])


def _run(tasks, jobs, log):
    outcomes = Pool(min(jobs or available_cores(), len(tasks))).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise PadRunError("the pad runs failed:\n" + "\n".join(failures))
    return {outcome.task.name: outcome for outcome in outcomes}


def characterise(corner, netlist, root, header_path=None, jobs=None, use_cache=True, log=print):
    """PAD's capacitance and the OUT to PAD table of the strongest mode at one corner."""
    started = clock.monotonic()
    root = Path(root).resolve()
    common = _common(corner, netlist, root, header_path, use_cache)
    workdir = root / "build" / "run" / corner.name / "pad"
    capacitance = run_alone(f"PAD capacitance {corner.name}", _capacitance_task, {**common, "workdir": str(workdir / "capacitance")}, log)
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    log(f"{corner.name}: PAD capacitance with the driver off {capacitance['rise']:.4f} pF rising, {capacitance['fall']:.4f} pF falling")

    loads = load_index(pad_capacitance)
    tasks = [
        Task(
            f"OUT to PAD {corner.name} slew {slew:g} ns load {load:g} pF",
            _point_task,
            {**common, "workdir": str(workdir / "arc"), "slew": slew, "load": load, "pad_capacitance": pad_capacitance},
            (corner.name, "pad arc"),
        )
        for slew in SLEWS
        for load in loads
    ]
    outcomes = _run(tasks, jobs, log)
    tables = {}
    for quantity in kitcheck.QUANTITIES:
        values = [[outcomes[f"OUT to PAD {corner.name} slew {slew:g} ns load {load:g} pF"].result[quantity] for load in loads] for slew in SLEWS]
        tables[quantity] = (list(SLEWS), loads, values)
    seconds = clock.monotonic() - started
    task_seconds = sum(outcome.seconds for outcome in outcomes.values())
    log(f"{corner.name}: the OUT to PAD table took {seconds:.0f} s, {task_seconds / 60:.1f} task-minutes for {len(tasks)} points")
    return {
        "corner": corner.name,
        "pad_capacitance_pf": capacitance,
        "slews_ns": list(SLEWS),
        "loads_pf": loads,
        "tables": {quantity: values for quantity, (_, _, values) in tables.items()},
        "seconds": seconds,
        "task_seconds": task_seconds,
    }


def tables_of(record):
    return {quantity: (record["slews_ns"], record["loads_pf"], values) for quantity, values in record["tables"].items()}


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
    corner, header_text, cache = _setting(task)
    with bench.PadTauBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache) as tau_bench:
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
        log(f"{corner.name} tau: {row['edge']} into {row['z0']:g} ohm {row['tau_ns']:.3f} ns, PAD {row['initial_v']:.3f} to {row['final_v']:.3f} V")
    return record, path
