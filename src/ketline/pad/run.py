# Pad characterisation runs
import json
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..characterise.pool import Task
from ..files import replace_text
from . import bench, between, kitcheck, reduce
from .settings import SettingsError, moves
from .tasks import (
    LOAD_TOP,
    SLEWS,
    TAU_SLEW,
    WEAK_LOAD_TOP,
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
    weak_point_task,
)

KIT_CORNER = "tt_027"
# Load index points at which the reduced netlist is held to the full extraction, at the middle slew
REDUCTION_SLEW = 0.5
REDUCTION_LOADS = {1: (3,), 3: (1, 3, 5)}
KIT_LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Mode:
    """A characterised drive mode: its kit `when`, the bench's held controls, its load index top and
    its run folder. DM = 3'b110 runs both edges in one transient and DM = 3'b010 one an edge."""

    name: str
    when: str
    controls: str
    top: float
    folder: str

    @property
    def static(self):
        return getattr(bench, self.controls)

    def held(self):
        return set(bench.SUPPLIES) | set(self.static)


MODES = (
    Mode("DM=110", kitcheck.STRONG_WHEN, "STRONG", LOAD_TOP, "arc"),
    Mode("DM=010", kitcheck.WEAK_WHEN, "WEAK", WEAK_LOAD_TOP, "weak"),
)


def held_in_every_mode():
    """The ports that every mode's benches hold at one and the same level. A control held at another
    level in each mode, such as DM[2], moves between the modes, so the reduction keeps what it drives
    and its couplings, and signoff sees its whole capacitance when it swings it."""
    levels = {}
    for mode in MODES:
        for port, rail in {**bench.SUPPLIES, **mode.static}.items():
            levels.setdefault(port, set()).add(rail)
    return {port for port, rails in levels.items() if len(rails) == 1}


def _point_name(corner, slew, load, mode=MODES[0]):
    return f"OUT to PAD {mode.name} {corner.name} slew {slew:g} ns load {load:g} pF"


def _point_tasks(mode, payload, slew, load, name, group, watch=False):
    """The tasks of one point: one transient in DM = 3'b110, one an edge in DM = 3'b010."""
    if mode.name == "DM=110":
        return [Task(name, motion_task if watch else point_task, {**payload, "slew": slew, "load": load}, group)]
    return [Task(f"{name} {edge}", weak_point_task, {**payload, "slew": slew, "load": load, "edge": edge, "watch": watch}, group) for edge in EDGES]


def _point_values(outcomes, tasks):
    """One point's four values, and its nets' spans where it watched them, from its tasks."""
    values, spans = {}, []
    for task in tasks:
        result = dict(outcomes[task.name].result)
        if "spans" in result:
            spans.append(result.pop("spans"))
        values.update(result)
    if spans:
        values["spans"] = reduce.merge_spans(spans)
    return values


def reduced_path(root, corner):
    """The netlist that the OUT to PAD tables and signoff's pad deck simulate at a corner."""
    return Path(root) / "build" / "netlists" / corner.name / f"{bench.CELL}.spice"


def reduction(corner, netlist, merged, root, payloads, checks, jobs, log):
    """The merged netlist reduced to the nets that move in some characterised mode at this corner,
    written where signoff reads it. The merged netlist's own runs at each mode's check loads name
    the nets that move; the unmerged full extraction's runs at the same points, which the reduced
    netlist and the merged one are held to, run beside them. With `merged` the same file as
    `netlist`, its watched runs are the reference too."""
    unmerged = Path(merged) == Path(netlist)
    watch_kind = "full extraction" if unmerged else "merged netlist"
    kinds = [(watch_kind, merged)] + ([] if unmerged else [("full extraction", netlist)])
    points = {}
    for mode in MODES:
        for load in checks[mode.name]:
            for kind, path in kinds:
                name = f"{_point_name(corner, REDUCTION_SLEW, load, mode)} on the {kind}"
                payload = {**payloads[mode.name], "workdir": str(Path(payloads[mode.name]["workdir"]) / kind.split()[0]), "netlist": str(path)}
                points[(mode.name, load, kind)] = _point_tasks(mode, payload, REDUCTION_SLEW, load, name, (corner.name, "pad", mode.name, kind), watch=kind == watch_kind)
    outcomes = run_tasks([task for tasks in points.values() for task in tasks], jobs, log)
    found = {key: _point_values(outcomes, tasks) for key, tasks in points.items()}

    # Tie the nets that every run of every mode left at one rail
    for mode in MODES:
        reduce.held_still(reduce.merge_spans(found[key]["spans"] for key in found if key[0] == mode.name and key[2] == watch_kind), mode.held(), corner.vccd)
    spans = reduce.merge_spans(values["spans"] for key, values in found.items() if key[2] == watch_kind)
    held = held_in_every_mode()
    written = reduce.read(merged)
    tied = reduce.ties(spans, corner.vccd, corner.vddio, set(written.ports))
    reduced, summary = reduce.reduce(written, tied, held)
    comment = [f"reduced by ketline pad at {corner.name} over {', '.join(mode.name for mode in MODES)} from {Path(merged).name}{'' if unmerged else ' with its fingers merged'}: {summary.describe()}"]
    path = replace_text(reduced_path(root, corner), reduce.render(reduced, comment))

    def values(kind):
        return {mode.name: {load: {quantity: found[(mode.name, load, kind)][quantity] for quantity in kitcheck.QUANTITIES} for load in checks[mode.name]} for mode in MODES}

    def cpu(kind):
        return sum(outcomes[task.name].cpu_seconds for key, tasks in points.items() if key[2] == kind for task in tasks)

    seconds = {f"watched {watch_kind}": cpu(watch_kind)}
    if not unmerged:
        seconds["full extraction at the check points"] = cpu("full extraction")
    return path, summary, values("full extraction"), values(watch_kind), seconds


def _cpu(outcomes, names):
    return sum(outcomes[name].cpu_seconds for name in names)


def _held(corner, full, values, what="the reduced netlist"):
    """Values at the check points of each mode against the full extraction's, with the furthest row.

    `full` maps a mode to {load: {quantity: value}}, `values` a mode to {(slew, load): {quantity: value}}."""
    def key(mode, load, quantity):
        return ("arc", f"{mode} slew {REDUCTION_SLEW:g} ns load {load:g} pF", quantity)

    try:
        reference = {key(mode, load, quantity): value for mode, loads in full.items() for load, found in loads.items() for quantity, value in found.items()}
        candidate = {
            key(mode, load, quantity): values[mode][(REDUCTION_SLEW, load)][quantity] for mode, loads in full.items() for load in loads for quantity in kitcheck.QUANTITIES
        }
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
    """PAD's capacitance and each mode's drive on `merged`, and each mode's OUT to PAD points on it
    reduced, or on the unmerged full extraction `netlist` where the reduction misses. Raises
    MergeMiss where the merged netlist misses on its own."""
    # Measure PAD and the drives first, since the load indices and the windows follow them
    first = [Task(f"PAD capacitance {corner.name}", capacitance_task, {**common, "workdir": str(workdir / "capacitance")}, (corner.name, "pad capacitance"))]
    first += [
        Task(f"drive {mode.name} {corner.name}", drive_task, {**common, "workdir": str(workdir / "drive" / mode.folder), "mode": mode.name}, (corner.name, "pad drive"))
        for mode in MODES
    ]
    outcomes = run_tasks(first, jobs, log)
    capacitance = outcomes[first[0].name].result
    drive = {mode.name: outcomes[task.name].result for mode, task in zip(MODES, first[1:])}
    seconds = {"PAD capacitance": outcomes[first[0].name].cpu_seconds, "drive": _cpu(outcomes, [task.name for task in first[1:]])}
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    log(f"{corner.name}: PAD capacitance with the driver off {capacitance['rise']:.4f} pF rising, {capacitance['fall']:.4f} pF falling")
    for mode in MODES:
        log(f"{corner.name}: {mode.name} drive at half swing {drive[mode.name]['rise']:.1f} ohm pulling up, {drive[mode.name]['fall']:.1f} ohm pulling down")

    # Reduce the netlist to the nets that the runs at each mode's check points move
    loads = {mode.name: load_index(pad_capacitance, top=mode.top) for mode in MODES}
    payloads = {
        mode.name: {**common, "workdir": str(workdir / mode.folder), "pad_capacitance": pad_capacitance, "drive_ohm": drive[mode.name]} for mode in MODES
    }
    checks = {name: [index[at] for at in REDUCTION_LOADS[check_loads]] for name, index in loads.items()}
    reduced, summary, full, watched, reduction_seconds = reduction(corner, netlist, merged, root, payloads, checks, jobs, log)
    seconds.update(reduction_seconds)
    log(f"{corner.name}: wrote {reduced.relative_to(root)}, {summary.describe()}")
    reduction_record = {"file": str(reduced.relative_to(root)), "summary": vars(summary), "limit_pct": reduce.LIMIT_PCT, "merged": Path(merged) != Path(netlist)}

    # Hold the merged netlist itself, which PAD's capacitance, the drives and the input pins ran on
    count = sum(len(found) for found in checks.values())
    if reduction_record["merged"]:
        at_checks = {mode: {(REDUCTION_SLEW, load): found for load, found in points.items()} for mode, points in watched.items()}
        merge_rows, merge_worst = _held(corner, full, at_checks, "the merged netlist")
        log(
            f"{corner.name}: the merged netlist against the full extraction at {count} points, slew {REDUCTION_SLEW:g} ns: worst {merge_worst['quantity']} "
            f"at {merge_worst['item']}, {merge_worst['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
        )
        if abs(merge_worst["move_pct"]) > reduce.LIMIT_PCT:
            raise MergeMiss(merge_rows, merge_worst)
        reduction_record["merge_check"] = merge_rows

    # Run each mode's grid and its off-grid points on the reduced netlist
    grids = {mode.name: [(slew, load) for slew in SLEWS for load in loads[mode.name]] for mode in MODES}
    off_grid = {mode.name: between.points(list(SLEWS), loads[mode.name]) for mode in MODES}

    def tables(path):
        points = {}
        for mode in MODES:
            payload = {**payloads[mode.name], "netlist": str(path)}
            for slew, load in grids[mode.name] + off_grid[mode.name]:
                points[(mode.name, slew, load)] = _point_tasks(mode, payload, slew, load, _point_name(corner, slew, load, mode), (corner.name, "pad arc", mode.name, str(path)))
        outcomes = run_tasks([task for tasks in points.values() for task in tasks], jobs, log)
        values = {mode.name: {} for mode in MODES}
        for (mode_name, slew, load), tasks in points.items():
            values[mode_name][(slew, load)] = _point_values(outcomes, tasks)
        return values, _cpu(outcomes, outcomes)

    values, seconds["tables on the reduced netlist"] = tables(reduced)
    held, furthest = _held(corner, full, values)
    log(
        f"{corner.name}: the reduced netlist against the full extraction at {count} points, slew {REDUCTION_SLEW:g} ns: worst {furthest['quantity']} "
        f"at {furthest['item']}, {furthest['move_pct']:+.3f}% (at most {reduce.LIMIT_PCT:g}%)"
    )
    reduction_record.update(check=held, reduced=True)

    # Where the reduction misses, the tables and signoff take the unmerged full extraction, which
    # the check holds to by definition
    if abs(furthest["move_pct"]) > reduce.LIMIT_PCT:
        log(f"{corner.name}: MISS: the reduced netlist is {furthest['move_pct']:+.3f}% from the full extraction, so the tables run on the full extraction")
        replace_text(reduced, Path(netlist).read_text())
        values, seconds["tables on the full extraction"] = tables(netlist)
        reduction_record["reduced"] = False
    return capacitance, drive, loads, off_grid, values, reduction_record, seconds


def characterise(corner, netlist, merged, root, header_path=None, jobs=None, use_cache=True, log=print, check_loads=1):
    """PAD's capacitance, the input pins and the OUT to PAD tables of each mode at one corner.

    Every run takes the `merged` netlist, the tables reduced at the corner, where the merged netlist
    and its reduction each hold to the unmerged full extraction `netlist` at `check_loads` loads of
    each mode. Where the merged netlist misses, everything runs again on `netlist`; where only the
    reduction misses, the tables do.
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

    # Each mode's tables, held to ngspice between their grid points
    modes = []
    for mode in MODES:
        found, index = values[mode.name], loads[mode.name]
        tables = {quantity: [[found[(slew, load)][quantity] for load in index] for slew in SLEWS] for quantity in kitcheck.QUANTITIES}
        measured = [{"slew_ns": slew, "load_pf": load, **{quantity: found[(slew, load)][quantity] for quantity in kitcheck.QUANTITIES}} for slew, load in off_grid[mode.name]]
        checked = between.compare({quantity: (list(SLEWS), index, rows) for quantity, rows in tables.items()}, measured)
        worst_entry = between.worst(checked)
        log(
            f"{corner.name}: {mode.name} between grid points the worst table entry is {worst_entry['quantity']} at slew {worst_entry['slew_ns']:g} ns, "
            f"load {worst_entry['load_pf']:g} pF, {worst_entry['error_pct']:+.2f}% ({worst_entry['share_of_limit']:.2f} of the 5% or 2 ps bound)"
        )
        modes.append({"name": mode.name, "when": mode.when, "loads_pf": index, "drive_ohm": drive[mode.name], "tables": tables, "between": checked})
    seconds = clock.monotonic() - started
    log(f"{corner.name}: the pad's tables took {seconds:.0f} s and {sum(cpu_seconds.values()) / 60:.1f} CPU-minutes: " + ", ".join(f"{part} {value:.0f} s" for part, value in cpu_seconds.items()))
    return {
        "corner": corner.name,
        "pad_capacitance_pf": capacitance,
        "drive_ohm": drive[MODES[0].name],
        "pin_capacitance_pf": pins,
        "slews_ns": list(SLEWS),
        "loads_pf": loads[MODES[0].name],
        "netlist": reduction_record,
        "modes": modes,
        "seconds": seconds,
        "cpu_seconds": cpu_seconds,
    }


def between_misses(record):
    """Each mode whose tables miss ngspice between grid points, with its worst entry."""
    return [(mode["name"], between.worst(mode["between"])) for mode in record["modes"] if between.worst(mode["between"])["share_of_limit"] > 1.0]


def kit_check(record, kit_path=None):
    """Each mode's tables against the kit's arc of the same `when`, entry by entry, with the median
    error of the whole library and of each mode and quantity, and the arcs that miss their bound."""
    kit_path = Path(kit_path or kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / KIT_LIBERTY)
    entries = []
    for mode in record["modes"]:
        found = kitcheck.compare(kitcheck.mode_tables(record, mode["when"]), kitcheck.kit_tables(kit_path, when=mode["when"]))
        entries += [{"mode": mode["name"], **entry} for entry in found]
    return entries, kitcheck.median_error(entries)


def write(record, root):
    # Written whole, since the built tests may read it while `ketline pad --tau` writes it again
    return replace_text(Path(root) / "build" / "pad" / f"{record['corner']}.json", json.dumps(record, indent=1))


# Z0 at which tau on the reduced netlist is held to the full extraction: the middle one where the
# table is held at one load, all three where it is held at three
TAU_CHECKS = {1: (50.0,), 3: bench.IMPEDANCES}
# Edges held there in each mode. The DM=010 fall on the unmerged full extraction crawls from about
# 6 ns after OUT rises, with PAD held at VDDIO through Z0 (1,070 s against 72 s for the rise at
# tt_027, under trap and gear alike, where the merged netlist takes 65 s; 72 to 76 s at ss_125),
# so it is left out and stands in signoff/pending
TAU_CHECK_EDGES = {"DM=110": EDGES, "DM=010": ("rise",)}


def held_tau(corner, full, reduced):
    """tau of the reduced netlist against the full extraction's at each (mode, z0, edge) of `full`,
    with the furthest row and whether it lies within the reduction's limit."""
    def key(mode, z0, edge):
        return ("tau", f"{mode} {edge} into {z0:g} ohm", "tau_ns")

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
    """tau for each mode, Z0 and edge at one corner, written to build/tau/CORNER.json. With `full`,
    the `netlist` is the reduced one, held to the full extraction at the Z0 of TAU_CHECKS in each
    mode, and tau runs on the full extraction where it misses."""
    root = Path(root).resolve()
    if check_loads not in TAU_CHECKS:
        raise PadRunError(f"tau is held to the full extraction at {' or '.join(map(str, TAU_CHECKS))} loads' Z0, not {check_loads!r}")
    workdir = root / "build" / "run" / corner.name / "pad" / "tau"

    def tasks_on(path, impedances, kind, edges=None):
        common = {**corner_payload(corner, path, root, header_path, use_cache), "workdir": str(workdir / kind)}
        return [
            Task(f"tau {corner.name} {mode.name} {edge} {z0:g} ohm on the {kind} netlist", tau_task, {**common, "mode": mode.name, "z0": z0, "edge": edge}, (corner.name, "pad tau", kind))
            for mode in MODES
            for z0 in impedances
            for edge in (edges or {}).get(mode.name, EDGES)
        ]

    def rows_of(tasks, outcomes):
        return {(task.payload["mode"], task.payload["z0"], task.payload["edge"]): outcomes[task.name].result for task in tasks}

    # Run the reduced netlist's points and the full extraction's checks side by side
    tasks = tasks_on(netlist, bench.IMPEDANCES, "reduced" if full else "full")
    checks = tasks_on(full, TAU_CHECKS[check_loads], "full", TAU_CHECK_EDGES) if full else []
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

    rows = [
        {"mode": mode.name, "z0": z0, "edge": edge, "slew_ns": TAU_SLEW, **values[(mode.name, z0, edge)]} for mode in MODES for z0 in bench.IMPEDANCES for edge in EDGES
    ]
    record = {"corner": corner.name, "modes": [f"{mode.name}, SLOW=0" for mode in MODES], "netlist": netlist_record, "rows": rows, "cpu_seconds": cpu_seconds}
    log(f"{corner.name}: tau took {sum(cpu_seconds.values()) / 60:.1f} CPU-minutes: " + ", ".join(f"{part} {value:.0f} s" for part, value in cpu_seconds.items()))
    path = replace_text(root / "build" / "tau" / f"{corner.name}.json", json.dumps(record, indent=1))
    for row in rows:
        log(
            f"{corner.name} tau: {row['mode']} {row['edge']} into {row['z0']:g} ohm {row['tau_ns']:.3f} ns, PAD {row['initial_v']:.3f} to {row['final_v']:.3f} V (DC), "
            f"{100 * row['share_at_10ns']:.1f} % of the step 10 ns after OUT"
        )
    return record, path
