# Pad characterisation runs
import json
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..characterise.pool import Task
from ..files import replace_text
from . import bench, between, kitcheck, reduce
from .settings import SettingsError, moves
from .tasks import (
    SLEWS,
    TAU_SLEW,
    PadRunError,
    capacitance_task,
    corner_payload,
    drive_task,
    load_index,
    motion_task,
    pincap_task,
    point_task,
    run_tasks,
    tau_task,
)

KIT_CORNER = "tt_027"
# Load index points at which the reduced netlist is held to the full extraction, at the middle slew
REDUCTION_SLEW = 0.5
REDUCTION_LOADS = {1: (3,), 3: (1, 3, 5)}
KIT_LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"


def _point_name(corner, slew, load):
    return f"OUT to PAD {corner.name} slew {slew:g} ns load {load:g} pF"


def reduced_path(root, corner):
    """The netlist that the OUT to PAD table and signoff's pad deck simulate at a corner."""
    return Path(root) / "build" / "netlists" / corner.name / f"{bench.CELL}.spice"


def reduction(corner, netlist, root, payload, check_loads, jobs, log):
    """The netlist reduced to the nets that move in the strongest mode at this corner, from full
    runs at the check points, written where signoff reads it; with the full runs' values."""
    names = {load: _point_name(corner, REDUCTION_SLEW, load) + " on the full netlist" for load in check_loads}
    tasks = [
        Task(name, motion_task, {**payload, "workdir": str(Path(payload["workdir"]) / "full"), "netlist": str(netlist), "slew": REDUCTION_SLEW, "load": load}, (corner.name, "pad motion"))
        for load, name in names.items()
    ]
    outcomes = run_tasks(tasks, jobs, log)

    # Tie the nets that every run left at a rail
    spans = reduce.merge_spans(outcome.result["spans"] for outcome in outcomes.values())
    held = set(bench.SUPPLIES) | set(bench.STRONG)
    reduce.held_still(spans, held, corner.vccd)
    written = reduce.read(netlist)
    tied = reduce.ties(spans, corner.vccd, corner.vddio, set(written.ports))
    reduced, summary = reduce.reduce(written, tied, held)
    comment = [f"reduced by ketline pad at {corner.name} from {Path(netlist).name}: {summary.describe()}"]
    path = replace_text(reduced_path(root, corner), reduce.render(reduced, comment))
    full = {load: {quantity: outcomes[name].result[quantity] for quantity in kitcheck.QUANTITIES} for load, name in names.items()}
    return path, summary, full


def _held(corner, full, values):
    """The reduced netlist's table values against the full extraction's at the check points."""
    def key(load, quantity):
        return ("arc", f"slew {REDUCTION_SLEW:g} ns load {load:g} pF", quantity)

    reference = {key(load, quantity): value for load, found in full.items() for quantity, value in found.items()}
    candidate = {key(load, quantity): values[(REDUCTION_SLEW, load)][quantity] for load in full for quantity in kitcheck.QUANTITIES}
    try:
        return moves(reference, candidate)
    except SettingsError as error:
        raise PadRunError(f"{corner.name}: the reduced netlist cannot be held to the full extraction: {error}") from None


def _table(corner, netlist, root, common, workdir, check_loads, jobs, log):
    """PAD's capacitance, the drive and the OUT to PAD points on the reduced netlist, or on the full
    extraction where the reduction misses."""
    # Measure PAD and the drive first, since the load index and the windows follow them
    first = [
        Task(f"PAD capacitance {corner.name}", capacitance_task, {**common, "workdir": str(workdir / "capacitance")}, (corner.name, "pad capacitance")),
        Task(f"drive {corner.name}", drive_task, {**common, "workdir": str(workdir / "drive")}, (corner.name, "pad drive")),
    ]
    outcomes = run_tasks(first, jobs, log)
    capacitance, drive = (outcomes[task.name].result for task in first)
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    log(f"{corner.name}: PAD capacitance with the driver off {capacitance['rise']:.4f} pF rising, {capacitance['fall']:.4f} pF falling")
    log(f"{corner.name}: drive at half swing {drive['rise']:.1f} ohm pulling up, {drive['fall']:.1f} ohm pulling down")

    # Reduce the netlist to the nets that the full runs at the check points move
    loads = load_index(pad_capacitance)
    payload = {**common, "workdir": str(workdir / "arc"), "pad_capacitance": pad_capacitance, "drive_ohm": drive}
    check = [loads[index] for index in REDUCTION_LOADS[check_loads]]
    reduced, summary, full = reduction(corner, netlist, root, payload, check, jobs, log)
    log(f"{corner.name}: wrote {reduced.relative_to(root)}, {summary.describe()}")

    # Run the grid and its off-grid points on the reduced netlist
    grid = [(slew, load) for slew in SLEWS for load in loads]
    off_grid = between.points(list(SLEWS), loads)

    def table(path):
        points = {**payload, "netlist": str(path)}
        tasks = [
            Task(_point_name(corner, slew, load), point_task, {**points, "slew": slew, "load": load}, (corner.name, "pad arc", str(path)))
            for slew, load in grid + off_grid
        ]
        return run_tasks(tasks, jobs, log)

    outcomes = table(reduced)
    values = {(slew, load): outcomes[_point_name(corner, slew, load)].result for slew, load in grid + off_grid}
    held = _held(corner, full, values)
    furthest = max(held, key=lambda row: abs(row["move_pct"]))
    log(
        f"{corner.name}: the reduced netlist against the full extraction at {len(check)} loads, slew {REDUCTION_SLEW:g} ns: worst {furthest['quantity']} "
        f"at {furthest['item']}, {furthest['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
    )
    reduction_record = {"file": str(reduced.relative_to(root)), "summary": vars(summary), "check": held, "limit_pct": reduce.LIMIT_PCT, "reduced": True}

    # Run the table on the full extraction where the reduction misses, and let signoff simulate it too
    if abs(furthest["move_pct"]) > reduce.LIMIT_PCT:
        log(f"{corner.name}: MISS: the reduced netlist is {furthest['move_pct']:+.3f}% from the full extraction, so the table runs on the full extraction")
        replace_text(reduced, Path(netlist).read_text())
        outcomes = table(netlist)
        values = {(slew, load): outcomes[_point_name(corner, slew, load)].result for slew, load in grid + off_grid}
        reduction_record["reduced"] = False
    return capacitance, drive, loads, off_grid, values, reduction_record, outcomes


def characterise(corner, netlist, root, header_path=None, jobs=None, use_cache=True, log=print, check_loads=1):
    """PAD's capacitance and the OUT to PAD table of the strongest mode at one corner, the table on
    the netlist reduced at the corner where it holds to the full extraction at `check_loads` loads."""
    started = clock.monotonic()
    root = Path(root).resolve()
    common = corner_payload(corner, netlist, root, header_path, use_cache)
    workdir = root / "build" / "run" / corner.name / "pad"
    if check_loads not in REDUCTION_LOADS:
        raise PadRunError(f"the reduction is checked at {' or '.join(map(str, REDUCTION_LOADS))} loads, not {check_loads!r}")

    # Run the input pins beside the rest: one long transient of the full netlist that needs nothing else
    pin_task = Task(f"input pin capacitance {corner.name}", pincap_task, {**common, "workdir": str(workdir / "pincap")}, (corner.name, "pad pins"))
    with ThreadPoolExecutor(1) as side:
        pin_run = side.submit(run_tasks, [pin_task], 1, log)
        table = _table(corner, netlist, root, common, workdir, check_loads, jobs, log)
        pin_outcome = pin_run.result()[pin_task.name]
    capacitance, drive, loads, off_grid, values, reduction_record, outcomes = table
    pins = pin_outcome.result
    log(f"{corner.name}: input pin capacitance of {len(pins)} pins, {min(value['rise'] for value in pins.values()):.4f} to {max(value['rise'] for value in pins.values()):.4f} pF rising")
    tables = {quantity: [[values[(slew, load)][quantity] for load in loads] for slew in SLEWS] for quantity in kitcheck.QUANTITIES}
    measured = [{"slew_ns": slew, "load_pf": load, **values[(slew, load)]} for slew, load in off_grid]
    checked = between.compare({quantity: (list(SLEWS), loads, rows) for quantity, rows in tables.items()}, measured)
    worst_entry = between.worst(checked)
    log(
        f"{corner.name}: between grid points the worst table entry is {worst_entry['quantity']} at slew {worst_entry['slew_ns']:g} ns, load {worst_entry['load_pf']:g} pF, "
        f"{worst_entry['error_pct']:+.2f}% ({worst_entry['share_of_limit']:.2f} of the 5% or 2 ps bound)"
    )
    seconds = clock.monotonic() - started
    task_seconds = sum(outcome.seconds for outcome in outcomes.values()) + pin_outcome.seconds
    log(f"{corner.name}: the OUT to PAD table took {seconds:.0f} s, {task_seconds / 60:.1f} task-minutes for {len(outcomes)} points and the input pins")
    return {
        "corner": corner.name,
        "pad_capacitance_pf": capacitance,
        "drive_ohm": drive,
        "pin_capacitance_pf": pins,
        "slews_ns": list(SLEWS),
        "loads_pf": loads,
        "netlist": reduction_record,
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
    # Written whole, since the built tests may read it while `ketline pad --tau` writes it again
    return replace_text(Path(root) / "build" / "pad" / f"{record['corner']}.json", json.dumps(record, indent=1))


# Z0 at which tau on the reduced netlist is held to the full extraction, both edges: the middle
# one where the table is held at one load, all three where it is held at three
TAU_CHECKS = {1: (50.0,), 3: bench.IMPEDANCES}


def held_tau(corner, full, reduced):
    """tau of the reduced netlist against the full extraction's at each (z0, edge) of `full`, with
    the furthest row and whether it lies within the reduction's limit."""
    def key(z0, edge):
        return ("tau", f"{edge} into {z0:g} ohm", "tau_ns")

    missing = sorted(point for point in full if point not in reduced)
    if not full or missing:
        raise PadRunError(f"{corner.name}: tau on the reduced netlist has no value to hold at {missing or 'any point'}")
    try:
        rows = moves({key(*point): full[point]["tau_ns"] for point in full}, {key(*point): reduced[point]["tau_ns"] for point in full})
    except (SettingsError, KeyError, TypeError) as error:
        raise PadRunError(f"{corner.name}: tau on the reduced netlist cannot be held to the full extraction: {error}") from None
    furthest = max(rows, key=lambda row: abs(row["move_pct"]))
    return rows, furthest, abs(furthest["move_pct"]) <= reduce.LIMIT_PCT


def measure_tau(corner, netlist, root, header_path=None, jobs=None, use_cache=True, log=print, full=None, check_loads=1):
    """tau for each Z0 and edge at one corner, written to build/tau/CORNER.json. With `full`, the
    `netlist` is the reduced one, held to the full extraction at the Z0 of TAU_CHECKS, and tau runs
    on the full extraction where it misses."""
    root = Path(root).resolve()
    if check_loads not in TAU_CHECKS:
        raise PadRunError(f"tau is held to the full extraction at {' or '.join(map(str, TAU_CHECKS))} loads' Z0, not {check_loads!r}")
    workdir = root / "build" / "run" / corner.name / "pad" / "tau"

    def tasks_on(path, impedances, kind):
        common = {**corner_payload(corner, path, root, header_path, use_cache), "workdir": str(workdir / kind)}
        return [
            Task(f"tau {corner.name} {edge} {z0:g} ohm on the {kind} netlist", tau_task, {**common, "z0": z0, "edge": edge}, (corner.name, "pad tau", kind))
            for z0 in impedances
            for edge in ("rise", "fall")
        ]

    def rows_of(tasks, outcomes):
        return {(task.payload["z0"], task.payload["edge"]): outcomes[task.name].result for task in tasks}

    # Run the reduced netlist's points and the full extraction's checks side by side
    tasks = tasks_on(netlist, bench.IMPEDANCES, "reduced" if full else "full")
    checks = tasks_on(full, TAU_CHECKS[check_loads], "full") if full else []
    outcomes = run_tasks(tasks + checks, jobs, log)
    values = rows_of(tasks, outcomes)
    netlist_record = {"file": str(netlist), "reduced": False}
    if full:
        held, furthest, within = held_tau(corner, rows_of(checks, outcomes), values)
        log(
            f"{corner.name}: tau on the reduced netlist against the full extraction at {len(held)} points: worst {furthest['item']}, "
            f"{furthest['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
        )
        netlist_record = {"file": str(netlist), "reduced": True, "check": held, "limit_pct": reduce.LIMIT_PCT}
        if not within:
            log(f"{corner.name}: MISS: tau on the reduced netlist is {furthest['move_pct']:+.3f}% from the full extraction, so tau runs on the full extraction")
            tasks = tasks_on(full, bench.IMPEDANCES, "full")
            values = rows_of(tasks, run_tasks(tasks, jobs, log))
            netlist_record.update(file=str(full), reduced=False)

    rows = [{"z0": z0, "edge": edge, "slew_ns": TAU_SLEW, **values[(z0, edge)]} for z0 in bench.IMPEDANCES for edge in ("rise", "fall")]
    record = {"corner": corner.name, "mode": "DM=110, SLOW=0", "netlist": netlist_record, "rows": rows}
    path = replace_text(root / "build" / "tau" / f"{corner.name}.json", json.dumps(record, indent=1))
    for row in rows:
        log(
            f"{corner.name} tau: {row['edge']} into {row['z0']:g} ohm {row['tau_ns']:.3f} ns, PAD {row['initial_v']:.3f} to {row['final_v']:.3f} V (DC), "
            f"{100 * row['share_at_10ns']:.1f} % of the step 10 ns after OUT"
        )
    return record, path
