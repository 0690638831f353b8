# Characterisation runs
import json
import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import corners as corner_table
from .. import kit
from ..liberty import header as kit_liberty
from ..spice.cache import Cache, NoCache
from . import cells as cell_views
from . import constraints
from .arcs import ArcBench, characterise_arc
from .pincap import PinCapBench, cases_for
from .pool import Pool, Task, available_cores

# Cells of the hd family that the design and the mapping test use
HD_CELLS = (
    "sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__a2bb2o_1",
    "sky130_fd_sc_hd__ebufn_2",
    "sky130_fd_sc_hd__conb_1",
)


# Side states are compared at one mid slew, in ns
SIDE_PROBE_SLEW = 0.122

# Pin capacitance is charge over a full swing, which hardly moves with slew and load
CAPACITANCE_SLEW = 0.1
CAPACITANCE_LOAD = 0.005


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


def _arc_entry(result, spec, timing, side_states):
    return {
        "related": spec.related,
        "output": spec.output,
        "timing_type": spec.timing_type,
        "side": spec.side,
        "sense": spec.sense,
        "index_1": result.index_1,
        "index_2": result.index_2,
        "tables": result.tables,
        "worst": {q: list(w) for q, w in result.worst.items()},
        "misses": [list(m) for m in result.misses],
        "rounds": result.rounds,
        "transients": result.transients,
        "side_states": side_states,
        "timing": timing,
    }


def slowest_side(bench, spec, log):
    """Runs every side state of an arc at one point and keeps the slowest, with the spread for the report."""
    if not spec.alternatives:
        return spec, []
    rows = []
    for side in spec.states:
        candidate = spec.with_side(side)
        bench.select(candidate)
        bench.drive_resistance()
        index = bench.load_index()
        slew, load = SIDE_PROBE_SLEW, index[len(index) // 2]
        bench.simulate([slew], [load])
        entry = bench.results[(slew, load)]
        rows.append((side, {table: entry[table] for table in entry if table.startswith("cell_")}))
    # Take the state whose slower edge is slowest
    side, delays = max(rows, key=lambda row: max(row[1].values()))
    spread = []
    for other, other_delays in rows:
        for table, value in other_delays.items():
            spread.append({"side": other, "table": table, "delay_ns": value, "vs_slowest_pct": (value - delays[table]) / abs(delays[table]) * 100})
    shown = "; ".join(f"{row['side']} {row['table']} {row['vs_slowest_pct']:+.1f}%" for row in spread if row["side"] != side)
    log(f"{spec.related}->{spec.output}: slowest side state {side} at slew {SIDE_PROBE_SLEW} ns; the others {shown}")
    return spec.with_side(side), spread



def _timing(session, started):
    # Wall time against the time inside ngspice, for the report
    return {
        "wall_seconds": time.monotonic() - started,
        "load_seconds": session.load_seconds,
        "transient_seconds": session.run_seconds,
        "simulated": session.simulated,
        "peak_point_share": session.peak_share,
    }


def _logger(corner, cell):
    def log(message):
        print(f"[{corner.name} {cell}] {message}", flush=True)

    return log


def _prepare(task):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    corner = corner_table.corner(task["corner"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    return corner, cache, _logger(corner, task["cell"]), kit_view(task["cell"], corner, Path(task["netlist"]))


def _arc_task(task):
    """One table arc of one cell at one corner, in a process with its own libngspice."""
    started = time.monotonic()
    corner, cache, log, view = _prepare(task)
    spec = cell_views.table_arcs(view)[task["arc"]]
    workdir = Path(task["workdir"]) / f"arc{task['arc']}"
    with ArcBench(view, spec.output, corner, kit.model_library(), workdir, cache, log=log) as bench:
        chosen, spread = slowest_side(bench, spec, log)
        result = characterise_arc(bench.select(chosen), log)
        timing = _timing(bench.session, started)
    log(f"{chosen.label} done in {timing['wall_seconds']:.1f} s")
    entry = _arc_entry(result, chosen, timing, spread)
    entry["order"] = task["arc"]
    return {"kind": "arc", "cell": view.name, "corner": corner.name, "arc": entry, "seconds": timing["wall_seconds"]}


def _capacitance_task(task):
    """Every input's capacitance, and a three-state output's with its driver off."""
    started = time.monotonic()
    corner, cache, log, view = _prepare(task)
    cases = cases_for(view, cell_views.table_arcs(view))
    capacitance = {}
    if cases:
        bench = PinCapBench(view, cases, corner, kit.model_library(), Path(task["workdir"]) / "pincap", cache, CAPACITANCE_SLEW, CAPACITANCE_LOAD)
        with bench:
            capacitance = bench.measure()
        shown = ", ".join(f"{pin} {value['rise'] * 1000:.3f}/{value['fall'] * 1000:.3f} fF" for pin, value in capacitance.items())
        log(f"pin capacitance {shown}")
    return {"kind": "capacitance", "cell": view.name, "corner": corner.name, "capacitance": capacitance, "netlist": task["netlist"], "seconds": time.monotonic() - started}


def _constraint_task(task):
    """One constraint table of one flip-flop at one corner."""
    started = time.monotonic()
    corner, cache, log, view = _prepare(task)
    pins = constraints.FlopPins(*cell_views.flop_pins(view))
    search = constraints.searches(pins)[task["table"]]
    with constraints.ConstraintBench(view, pins, corner, kit.model_library(), Path(task["workdir"]) / "constraints", cache, log=log) as bench:
        result = bench.table(search, log)
        timing = _timing(bench.session, started)
    table = {
        "order": task["table"],
        "timing_type": search.timing_type,
        "related": search.related,
        "constrained": search.constrained,
        "table": search.table,
        "index_1": result.index_1,
        "index_2": result.index_2,
        "values": result.values,
        "notes": result.notes,
        "transients": result.transients,
        "timing": timing,
    }
    log(f"{search.timing_type} {search.table} of {search.constrained} done in {timing['wall_seconds']:.1f} s")
    return {"kind": "constraint", "cell": view.name, "corner": corner.name, "constraint": table, "seconds": timing["wall_seconds"]}


def _merge(parts):
    """One record a cell corner from its arc, capacitance and constraint tasks."""
    merged = {}
    for part in parts:
        key = (part["corner"], part["cell"])
        record = merged.setdefault(key, {"cell": part["cell"], "corner": part["corner"], "arcs": [], "capacitance": {}, "constraints": [], "seconds": 0.0})
        record["seconds"] += part["seconds"]
        if part["kind"] == "arc":
            record["arcs"].append(part["arc"])
        elif part["kind"] == "capacitance":
            record.update({"capacitance": part["capacitance"], "netlist": part["netlist"]})
        else:
            record["constraints"].append(part["constraint"])
    for record in merged.values():
        record["arcs"].sort(key=lambda entry: entry["order"])
        record["constraints"].sort(key=lambda entry: entry["order"])
    return [merged[key] for key in sorted(merged)]


def characterise(corner_names, cell_names, root, jobs=None, use_cache=True, log=print):
    root = Path(root).resolve()
    build = root / "build"
    config = root / "signoff" / "cells.toml"
    started = time.monotonic()

    log(f"extracting {len(cell_names)} netlists with signoff extract")
    netlists = extract_netlists(config, cell_names, root)

    # Constraint searches and flip-flop arcs take longest, so they go to the workers first
    slow, fast = [], []
    for corner_name in corner_names:
        corner = corner_table.corner(corner_name)
        for cell_name in cell_names:
            task = {
                "cell": cell_name,
                "corner": corner_name,
                "netlist": str(netlists[cell_name]),
                "workdir": str(build / "run" / corner_name / cell_name),
                "cache": str(build / "cache") if use_cache else "",
            }
            view = kit_view(cell_name, corner, netlists[cell_name])
            flop = cell_views.flop_pins(view)
            queue = slow if flop else fast

            # Give a flip-flop's arcs a circuit each and start them first: its clear and clock arcs
            # are the longest tasks (9 and 6 minutes at tt_027), and on one circuit they ran in turn
            for number, spec in enumerate(cell_views.table_arcs(view)):
                circuit = (corner_name, cell_name, "arc", spec.output) + ((spec.related,) if flop else ())
                queue.append(Task(f"arc {spec.label}", _arc_task, dict(task, arc=number), circuit))
            if flop:
                for number, search in enumerate(constraints.searches(constraints.FlopPins(*flop))):
                    label = f"{search.timing_type} {search.table} of {search.constrained}"
                    queue.append(Task(label, _constraint_task, dict(task, table=number), (corner_name, cell_name, "constraints")))
            fast.append(Task("capacitance", _capacitance_task, task, (corner_name, cell_name, "capacitance")))
    tasks = slow + fast
    jobs = jobs or available_cores()
    log(f"characterising {len(cell_names)} cells at {len(corner_names)} corners in {len(tasks)} tasks on {min(jobs, len(tasks))} workers")
    if not tasks:
        raise RunError("there is nothing to characterise")

    pool = Pool(jobs)
    outcomes = pool.run(tasks, log)
    failures = [f"{o.task.payload['corner']} {o.task.payload['cell']} {o.task.name}: {o.error}" for o in outcomes if o.error]
    for failure in failures:
        log(f"FAILED {failure}")
    memory = ", ".join(f"{value:.0f}" for _, value in sorted(pool.peak_memory_mb.items()))
    log(f"peak memory of each worker slot (MB): {memory}; {pool.replaced} workers replaced to change circuit")
    if failures:
        raise RunError("characterisation failed:\n" + "\n".join(failures))
    parts = [outcome.result for outcome in outcomes]

    results = _merge(parts)
    for result in results:
        out = build / "char" / result["corner"] / f"{result['cell']}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1))
    return results
