# Constraint boundaries against the clock slew
import json
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .. import corners as corner_table
from .. import kit
from ..spice.cache import Cache, NoCache
from . import cells as cell_views
from . import constraints
from .pool import Pool, Task, available_cores
from .run import RunError, extract_netlists, kit_view


def _sweep_task(task):
    """Both boundaries of one constraint table at each clock slew, with the constrained pin at one slew."""
    corner = corner_table.corner(task["corner"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    view = kit_view(task["cell"], corner, Path(task["netlist"]))
    pins = constraints.FlopPins(*cell_views.flop_pins(view))
    search = next(s for s in constraints.searches(pins) if f"{s.timing_type}/{s.table}" == task["table"])
    rows = []
    with constraints.ConstraintBench(view, pins, corner, kit.model_library(), Path(task["workdir"]), cache, log=lambda message: None) as bench:
        for slew in task["slews"]:
            captured, works = bench.sweep(search, slew, task["constrained_slew"])
            print(f"[{corner.name} {task['table']}] clock slew {slew:g} ns: Q takes the new level from {captured * 1000:.1f} ps, meets the delay criterion from {works * 1000:.1f} ps", flush=True)
            rows.append({"corner": corner.name, "table": task["table"], "clock_slew": slew, "constrained_slew": task["constrained_slew"], "captured_ns": captured, "works_ns": works})
    return rows


def sweep(corner_names, cell_name, tables, slews, constrained_slew, root, use_cache=True, log=print):
    root = Path(root).resolve()
    started = time.monotonic()
    netlist = extract_netlists(root / "signoff" / "cells.toml", [cell_name], root)[cell_name]
    tasks = []
    for corner_name in corner_names:
        for table in tables:
            payload = {
                "corner": corner_name,
                "cell": cell_name,
                "netlist": str(netlist),
                "table": table,
                "slews": list(slews),
                "constrained_slew": constrained_slew,
                "workdir": str(root / "build" / "run" / "sweep" / corner_name / table.replace("/", "_")),
                "cache": str(root / "build" / "cache") if use_cache else "",
            }
            tasks.append(Task(f"{corner_name} {table}", _sweep_task, payload, (corner_name, cell_name, "constraints")))
    outcomes = Pool(min(len(tasks), available_cores())).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise RunError("the sweep failed:\n" + "\n".join(failures))
    rows = sorted((row for outcome in outcomes for row in outcome.result), key=lambda row: (row["corner"], row["table"], row["clock_slew"]))
    log(f"swept {len(tasks)} tables in {time.monotonic() - started:.0f} s")
    return rows


def write(rows, folder, cell_name):
    """The rows as JSON and a plot of both boundaries against the clock slew."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "constraint_sweep.json"
    path.write_text(json.dumps({"cell": cell_name, "rows": rows}, indent=1))

    groups = sorted({(row["corner"], row["table"]) for row in rows})
    figure, axes = plt.subplots(1, len({table for _, table in groups}), figsize=(10, 4), squeeze=False)
    for column, table in enumerate(sorted({table for _, table in groups})):
        axis = axes[0][column]
        for corner in sorted({corner for corner, name in groups if name == table}):
            mine = [row for row in rows if row["corner"] == corner and row["table"] == table]
            slews = [row["clock_slew"] for row in mine]
            line = axis.plot(slews, [row["works_ns"] * 1000 for row in mine], marker="o", label=f"{corner}, delay criterion")[0]
            axis.plot(slews, [row["captured_ns"] * 1000 for row in mine], marker="x", linestyle="--", color=line.get_color(), label=f"{corner}, Q takes the level")
        axis.set_xlabel("clock slew (ns)")
        axis.set_ylabel("constraint (ps)")
        axis.set_title(f"{cell_name.split('__')[-1]} {table}")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "constraint_sweep.png", dpi=100)
    plt.close(figure)
    return path
