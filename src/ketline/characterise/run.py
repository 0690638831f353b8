# Characterisation runs
import json
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict
from pathlib import Path

from .. import corners as corner_table
from .. import kit
from ..liberty import header as kit_liberty
from ..spice.cache import Cache, NoCache
from . import cells as cell_views
from .combinational import ArcBench, characterise_arc
from .pincap import PinCapBench

# Cells of the hd family that the design and the mapping test use, as built so far
HD_CELLS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1")


class RunError(Exception):
    pass


def extract_netlists(config, cell_names, root):
    """Writes build/extracted/CELL.spice, the netlists that signoff simulates."""
    if shutil.which("signoff") is None:
        raise RunError("signoff is not on PATH; it extracts the netlists that are characterised")
    command = ["signoff", "extract", str(config), *cell_names]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    paths = {name: Path(root) / "build" / "extracted" / f"{name}.spice" for name in cell_names}
    for name, path in paths.items():
        if not path.is_file():
            raise RunError(f"signoff extract wrote no netlist for {name} ({path})")
    return paths


def kit_view(cell_name, corner, netlist):
    path = kit.nearest_hd_liberty(corner)[0]
    return cell_views.view(cell_name, netlist, kit_liberty.kit_cell(path, cell_name))


def _cell_task(task):
    """One cell at one corner, in a process of its own with its own libngspice."""
    corner = corner_table.corner(task["corner"])
    workdir = Path(task["workdir"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    lines = []
    started = time.monotonic()

    def log(message):
        line = f"[{corner.name} {task['cell']}] {message}"
        lines.append(line)
        print(line, flush=True)

    os.environ.setdefault("OMP_NUM_THREADS", "1")
    view = kit_view(task["cell"], corner, Path(task["netlist"]))
    arcs = cell_views.combinational_arcs(view)
    models = kit.model_library()

    results = []
    timing = []
    for number, spec in enumerate(arcs):
        arc_started = time.monotonic()
        with ArcBench(view, spec, corner, models, workdir / f"arc{number}", cache, log=log) as bench:
            result = characterise_arc(bench, log)
            results.append(result)
            timing.append(
                {
                    "arc": spec.label,
                    "wall_seconds": time.monotonic() - arc_started,
                    "load_seconds": bench.session.load_seconds,
                    "transient_seconds": bench.session.run_seconds,
                    "simulated": bench.session.simulated,
                    "peak_point_share": bench.session.peak_share,
                }
            )

    # Pin capacitance at the middle of the first arc's grid
    first = results[0]
    slew = first.index_1[len(first.index_1) // 2]
    load = first.index_2[len(first.index_2) // 2]
    with PinCapBench(view, arcs, corner, models, workdir / "pincap", cache, slew, load) as bench:
        capacitance = bench.measure()
    shown = ", ".join(f"{pin} {value['rise'] * 1000:.3f}/{value['fall'] * 1000:.3f} fF" for pin, value in capacitance.items())
    log(f"pin capacitance {shown}")

    elapsed = time.monotonic() - started
    log(f"done in {elapsed:.1f} s")
    return {
        "cell": view.name,
        "corner": corner.name,
        "netlist": str(task["netlist"]),
        "arcs": [
            {
                "related": result.spec.related,
                "output": result.spec.output,
                "side": result.spec.side,
                "sense": result.spec.sense,
                "index_1": result.index_1,
                "index_2": result.index_2,
                "tables": result.tables,
                "worst": {q: list(w) for q, w in result.worst.items()},
                "misses": [list(m) for m in result.misses],
                "rounds": result.rounds,
                "transients": result.transients,
            }
            for result in results
        ],
        "capacitance": capacitance,
        "seconds": elapsed,
        "timing": timing,
    }


def characterise(corner_names, cell_names, root, jobs=None, use_cache=True, log=print):
    root = Path(root).resolve()
    build = root / "build"
    config = root / "signoff" / "cells.toml"
    started = time.monotonic()

    log(f"extracting {len(cell_names)} netlists with signoff extract")
    netlists = extract_netlists(config, cell_names, root)

    tasks = []
    for corner_name in corner_names:
        corner_table.corner(corner_name)
        for cell_name in cell_names:
            tasks.append(
                {
                    "cell": cell_name,
                    "corner": corner_name,
                    "netlist": str(netlists[cell_name]),
                    "workdir": str(build / "run" / corner_name / cell_name),
                    "cache": str(build / "cache") if use_cache else "",
                }
            )
    jobs = jobs or os.cpu_count() or 1
    log(f"characterising {len(tasks)} cell corners on {min(jobs, len(tasks))} workers")

    results = []
    failures = []
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks)), mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(_cell_task, task): task for task in tasks}
        for future in as_completed(futures):
            task = futures[future]
            try:
                result = future.result()
            except Exception as error:
                failures.append(f"{task['corner']} {task['cell']}: {error}")
                log(f"FAILED {task['corner']} {task['cell']}: {error}")
                continue
            out = build / "char" / task["corner"] / f"{task['cell']}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(result, indent=1))
            results.append(result)
            log(f"{len(results) + len(failures)} of {len(tasks)} done, {time.monotonic() - started:.0f} s")
    if failures:
        raise RunError("characterisation failed:\n" + "\n".join(failures))
    return results
