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


def reduction(corner, netlist, merged, root, payload, check_loads, jobs, log):
    """The merged netlist reduced to the nets that move in the strongest mode at this corner, written
    where signoff reads it. The merged netlist's own runs at the check points name the nets that
    move; the unmerged full extraction's runs at the same points, which the reduced netlist and the
    merged one are held to, run beside them. With `merged` the same file as `netlist`, its watched
    runs are the reference too."""
    def tasks_on(path, function, kind):
        names = {load: f"{_point_name(corner, REDUCTION_SLEW, load)} on the {kind}" for load in check_loads}
        points = {**payload, "workdir": str(Path(payload["workdir"]) / kind.split()[0]), "netlist": str(path), "slew": REDUCTION_SLEW}
        return names, [Task(name, function, {**points, "load": load}, (corner.name, "pad", kind)) for load, name in names.items()]

    unmerged = Path(merged) == Path(netlist)
    watched, watch_tasks = tasks_on(merged, motion_task, "full extraction" if unmerged else "merged netlist")
    reference, reference_tasks = (watched, []) if unmerged else tasks_on(netlist, point_task, "full extraction")
    outcomes = run_tasks(watch_tasks + reference_tasks, jobs, log)

    # Tie the nets that every run left at a rail
    spans = reduce.merge_spans(outcomes[name].result["spans"] for name in watched.values())
    held = set(bench.SUPPLIES) | set(bench.STRONG)
    reduce.held_still(spans, held, corner.vccd)
    written = reduce.read(merged)
    tied = reduce.ties(spans, corner.vccd, corner.vddio, set(written.ports))
    reduced, summary = reduce.reduce(written, tied, held)
    comment = [f"reduced by ketline pad at {corner.name} from {Path(merged).name}{'' if unmerged else ' with its fingers merged'}: {summary.describe()}"]
    path = replace_text(reduced_path(root, corner), reduce.render(reduced, comment))

    def values(names):
        return {load: {quantity: outcomes[name].result[quantity] for quantity in kitcheck.QUANTITIES} for load, name in names.items()}

    seconds = {f"watched {'full extraction' if unmerged else 'merged netlist'}": _cpu(outcomes, watched.values())}
    if not unmerged:
        seconds["full extraction at the check points"] = _cpu(outcomes, reference.values())
    return path, summary, values(reference), values(watched), seconds


def _cpu(outcomes, names):
    return sum(outcomes[name].cpu_seconds for name in names)


def _held(corner, full, values, what="the reduced netlist"):
    """Values at the check points against the full extraction's, with the furthest row."""
    def key(load, quantity):
        return ("arc", f"slew {REDUCTION_SLEW:g} ns load {load:g} pF", quantity)

    try:
        reference = {key(load, quantity): value for load, found in full.items() for quantity, value in found.items()}
        candidate = {key(load, quantity): values[(REDUCTION_SLEW, load)][quantity] for load in full for quantity in kitcheck.QUANTITIES}
        rows = moves(reference, candidate)
    except (SettingsError, KeyError) as error:
        raise PadRunError(f"{corner.name}: {what} cannot be held to the full extraction: {error!s}") from None
    return rows, max(rows, key=lambda row: abs(row["move_pct"]))


class MergeMiss(Exception):
    """The merged netlist itself lies further than the reduction's limit from the full extraction."""

    def __init__(self, rows, furthest):
        super().__init__(f"{furthest['quantity']} at {furthest['item']}, {furthest['move_pct']:+.3f}%")
        self.rows, self.furthest = rows, furthest


def _table(corner, netlist, merged, root, common, workdir, check_loads, jobs, log):
    """PAD's capacitance and the drive on `merged`, and the OUT to PAD points on it reduced, or on the
    unmerged full extraction `netlist` where the reduction misses. Raises MergeMiss where the merged
    netlist misses on its own."""
    # Measure PAD and the drive first, since the load index and the windows follow them
    first = [
        Task(f"PAD capacitance {corner.name}", capacitance_task, {**common, "workdir": str(workdir / "capacitance")}, (corner.name, "pad capacitance")),
        Task(f"drive {corner.name}", drive_task, {**common, "workdir": str(workdir / "drive")}, (corner.name, "pad drive")),
    ]
    outcomes = run_tasks(first, jobs, log)
    capacitance, drive = (outcomes[task.name].result for task in first)
    seconds = {"PAD capacitance": outcomes[first[0].name].cpu_seconds, "drive": outcomes[first[1].name].cpu_seconds}
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    log(f"{corner.name}: PAD capacitance with the driver off {capacitance['rise']:.4f} pF rising, {capacitance['fall']:.4f} pF falling")
    log(f"{corner.name}: drive at half swing {drive['rise']:.1f} ohm pulling up, {drive['fall']:.1f} ohm pulling down")

    # Reduce the netlist to the nets that its runs at the check points move
    loads = load_index(pad_capacitance)
    payload = {**common, "workdir": str(workdir / "arc"), "pad_capacitance": pad_capacitance, "drive_ohm": drive}
    check = [loads[index] for index in REDUCTION_LOADS[check_loads]]
    reduced, summary, full, watched, reduction_seconds = reduction(corner, netlist, merged, root, payload, check, jobs, log)
    seconds.update(reduction_seconds)
    log(f"{corner.name}: wrote {reduced.relative_to(root)}, {summary.describe()}")
    reduction_record = {"file": str(reduced.relative_to(root)), "summary": vars(summary), "limit_pct": reduce.LIMIT_PCT, "merged": Path(merged) != Path(netlist)}

    # Hold the merged netlist itself, which PAD's capacitance, the drive and the input pins ran on
    if reduction_record["merged"]:
        merge_rows, merge_worst = _held(corner, full, {(REDUCTION_SLEW, load): found for load, found in watched.items()}, "the merged netlist")
        log(
            f"{corner.name}: the merged netlist against the full extraction at {len(check)} loads, slew {REDUCTION_SLEW:g} ns: worst {merge_worst['quantity']} "
            f"at {merge_worst['item']}, {merge_worst['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
        )
        if abs(merge_worst["move_pct"]) > reduce.LIMIT_PCT:
            raise MergeMiss(merge_rows, merge_worst)
        reduction_record["merge_check"] = merge_rows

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
    held, furthest = _held(corner, full, values)
    log(
        f"{corner.name}: the reduced netlist against the full extraction at {len(check)} loads, slew {REDUCTION_SLEW:g} ns: worst {furthest['quantity']} "
        f"at {furthest['item']}, {furthest['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
    )
    reduction_record.update(check=held, reduced=True)
    seconds["table on the reduced netlist"] = _cpu(outcomes, outcomes)

    # Where the reduction misses, the table and signoff take the unmerged full extraction, which
    # the check holds to by definition
    if abs(furthest["move_pct"]) > reduce.LIMIT_PCT:
        log(f"{corner.name}: MISS: the reduced netlist is {furthest['move_pct']:+.3f}% from the full extraction, so the table runs on the full extraction")
        replace_text(reduced, Path(netlist).read_text())
        outcomes = table(netlist)
        values = {(slew, load): outcomes[_point_name(corner, slew, load)].result for slew, load in grid + off_grid}
        reduction_record["reduced"] = False
        seconds["table on the full extraction"] = _cpu(outcomes, outcomes)
    return capacitance, drive, loads, off_grid, values, reduction_record, seconds


def characterise(corner, netlist, merged, root, header_path=None, jobs=None, use_cache=True, log=print, check_loads=1):
    """PAD's capacitance, the input pins and the OUT to PAD table of the strongest mode at one corner.

    Every run takes the `merged` netlist, the table reduced at the corner, where the merged netlist
    and its reduction each hold to the unmerged full extraction `netlist` at `check_loads` loads.
    Where the merged netlist misses, everything runs again on `netlist`; where only the reduction
    misses, the table does.
    """
    if check_loads not in REDUCTION_LOADS:
        raise PadRunError(f"the reduction is checked at {' or '.join(map(str, REDUCTION_LOADS))} loads, not {check_loads!r}")
    try:
        return _characterise(corner, netlist, merged, root, header_path, jobs, use_cache, log, check_loads)
    except MergeMiss as miss:
        log(f"{corner.name}: MISS: the merged netlist is {miss}, past {reduce.LIMIT_PCT:g}% of the full extraction, so every run takes the full extraction")
        record = _characterise(corner, netlist, netlist, root, header_path, jobs, use_cache, log, check_loads)
        record["netlist"]["merge_check"] = miss.rows
        return record


def _characterise(corner, netlist, merged, root, header_path, jobs, use_cache, log, check_loads):
    started = clock.monotonic()
    root = Path(root).resolve()
    common = corner_payload(corner, merged, root, header_path, use_cache)
    workdir = root / "build" / "run" / corner.name / "pad"

    # Run the input pins beside the rest: one long transient of the whole netlist that needs nothing else
    pin_task = Task(f"input pin capacitance {corner.name}", pincap_task, {**common, "workdir": str(workdir / "pincap")}, (corner.name, "pad pins"))
    with ThreadPoolExecutor(1) as side:
        pin_run = side.submit(run_tasks, [pin_task], 1, log)
        table = _table(corner, netlist, merged, root, common, workdir, check_loads, jobs, log)
        pin_outcome = pin_run.result()[pin_task.name]
    capacitance, drive, loads, off_grid, values, reduction_record, cpu_seconds = table
    cpu_seconds["input pins"] = pin_outcome.cpu_seconds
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
    log(f"{corner.name}: the pad's table took {seconds:.0f} s and {sum(cpu_seconds.values()) / 60:.1f} CPU-minutes: " + ", ".join(f"{part} {value:.0f} s" for part, value in cpu_seconds.items()))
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
        "cpu_seconds": cpu_seconds,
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
    cpu_seconds = {f"{'reduced' if full else 'full'} netlist": _cpu(outcomes, [task.name for task in tasks])}
    if checks:
        cpu_seconds["full extraction at the check points"] = _cpu(outcomes, [task.name for task in checks])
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
            outcomes = run_tasks(tasks, jobs, log)
            values = rows_of(tasks, outcomes)
            cpu_seconds["full netlist"] = _cpu(outcomes, outcomes)
            netlist_record.update(file=str(full), reduced=False)

    rows = [{"z0": z0, "edge": edge, "slew_ns": TAU_SLEW, **values[(z0, edge)]} for z0 in bench.IMPEDANCES for edge in ("rise", "fall")]
    record = {"corner": corner.name, "mode": "DM=110, SLOW=0", "netlist": netlist_record, "rows": rows, "cpu_seconds": cpu_seconds}
    log(f"{corner.name}: tau took {sum(cpu_seconds.values()) / 60:.1f} CPU-minutes: " + ", ".join(f"{part} {value:.0f} s" for part, value in cpu_seconds.items()))
    path = replace_text(root / "build" / "tau" / f"{corner.name}.json", json.dumps(record, indent=1))
    for row in rows:
        log(
            f"{corner.name} tau: {row['edge']} into {row['z0']:g} ohm {row['tau_ns']:.3f} ns, PAD {row['initial_v']:.3f} to {row['final_v']:.3f} V (DC), "
            f"{100 * row['share_at_10ns']:.1f} % of the step 10 ns after OUT"
        )
    return record, path
