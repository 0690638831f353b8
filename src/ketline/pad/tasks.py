# Pad tasks for the worker pool
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, available_cores
from ..fit import sweep
from ..spice.cache import Cache, NoCache
from . import bench, pincap, reduce

# Slew index (ns) and the load index's top (pF); the loads run from PAD's own capacitance plus
# LOAD_MARGIN in equal ratios
SLEWS = (0.05, 0.5, 1.5)
LOAD_MARGIN = 0.01
LOAD_TOP = 120.0
LOAD_COUNT = 7
# The weak mode's index stops at 60 pF, so that its rise runs for about 2 us at the top (6 R C of
# the 5 kOhm pull-up) and the nets of a pad in that mode stay within it
WEAK_LOAD_TOP = 60.0
# OUT's slew for the tau bench, about what the design's buffer gives
TAU_SLEW = 0.1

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


def corner_payload(corner, netlist, root, header_path, use_cache, settings=None):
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


def bench_setting(task, kind):
    corner = corner_table.corner(task["corner"])
    header_text = sweep.header(corner, kit.model_library(), path=task.get("header"))
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    return corner, header_text, cache, bench.SETTINGS[task["settings"][kind]]


def capacitance_task(task):
    corner, header_text, cache, setting = bench_setting(task, "capacitance")
    with bench.PadCapacitanceBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as capacitance_bench:
        return capacitance_bench.measure()


def pincap_task(task):
    corner, header_text, cache, setting = bench_setting(task, "pincap")
    return pincap.measure(corner, task["netlist"], Path(task["workdir"]), header_text, cache, setting=setting)


def drive_task(task):
    corner, header_text, cache, setting = bench_setting(task, "drive")
    static = bench.WEAK if task.get("mode") == "DM=010" else bench.STRONG
    with bench.PadDriveBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, static=static, setting=setting) as drive_bench:
        return drive_bench.measure()


def point_task(task):
    corner, header_text, cache, setting = bench_setting(task, "arc")
    with bench.PadArcBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting) as arc_bench:
        return arc_bench.run(task["slew"], task["load"], task["pad_capacitance"], task["drive_ohm"])


def _watched(netlist):
    """Every net of a netlist by its vector, and the .save lines that keep them with OUT and PAD."""
    watch = reduce.vectors(reduce.read(netlist), bench.node)
    names = sorted(set(watch.values()) | {"out", "pad"})
    saves = "\n+ ".join(" ".join(f"v({vector})" for vector in names[start : start + 8]) for start in range(0, len(names), 8))
    return watch, saves


def motion_task(task):
    """An OUT to PAD point that also watches every net of its netlist."""
    corner, header_text, cache, setting = bench_setting(task, "arc")
    watch, saves = _watched(task["netlist"])
    with bench.PadArcBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, setting=setting, saves=saves) as arc_bench:
        return arc_bench.run(task["slew"], task["load"], task["pad_capacitance"], task["drive_ohm"], watch=watch)


def weak_point_task(task):
    """One edge of an OUT to PAD point in DM = 3'b010; with "watch", also every net's span."""
    corner, header_text, cache, setting = bench_setting(task, "arc")
    watch, saves = _watched(task["netlist"]) if task.get("watch") else (None, "v(out) v(pad)")
    with bench.PadWeakBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, saves=saves, setting=setting) as weak_bench:
        return weak_bench.run(task["slew"], task["load"], task["pad_capacitance"], task["drive_ohm"], task["edge"], watch=watch)


def run_tasks(tasks, jobs, log):
    outcomes = Pool(min(jobs or available_cores(), len(tasks))).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise PadRunError("the pad runs failed:\n" + "\n".join(failures))
    return {outcome.task.name: outcome for outcome in outcomes}


def tau_task(task):
    corner, header_text, cache, setting = bench_setting(task, "tau")
    weak = task.get("mode") == "DM=010"
    static = bench.WEAK if weak else bench.STRONG
    timing = (bench.WEAK_RISE_TAU_WINDOW, bench.WEAK_RISE_TAU_TMAX) if weak and task["edge"] == "rise" else (bench.TAU_WINDOW, bench.TAU_TMAX)
    with bench.PadTauBench(corner, header_text, task["netlist"], Path(task["workdir"]), cache, static=static, setting=setting) as tau_bench:
        return tau_bench.run(TAU_SLEW, task["z0"], task["edge"], *timing)
