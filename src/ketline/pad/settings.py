# Pad transient settings compared
import json
import math
from pathlib import Path

from ..characterise.pool import Task
from . import bench, tasks

# A setting is adopted for a bench only where every value it gives moves by at most this much
LIMIT_PCT = 1.0
# Load index points that the comparison runs: the second, the middle and the second last
LOAD_POINTS = (1, 3, 5)
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class SettingsError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SettingsError(f"{where}: {value!r} is no measured value")
    return float(value)


def moves(reference, candidate):
    """Each value's move from `reference` to `candidate`, in per cent of the reference.

    Both are {(bench, item, quantity): value}; a value on one side only, a value that is not a
    finite number or a reference of zero fails.
    """
    missing = sorted(set(reference) ^ set(candidate))
    if missing:
        raise SettingsError(f"the settings were not compared on the same values: {', '.join(' '.join(map(str, key)) for key in missing)}")
    if not reference:
        raise SettingsError("there are no values to compare")
    rows = []
    for key in sorted(reference):
        where = " ".join(map(str, key))
        old = _number(reference[key], where)
        new = _number(candidate[key], where)
        if old == 0:
            raise SettingsError(f"{where}: a reference value of zero has no relative move")
        bench_name, item, quantity = key
        rows.append({"bench": bench_name, "item": item, "quantity": quantity, "reference": old, "candidate": new, "move_pct": (new - old) / abs(old) * 100})
    return rows


def worst(rows, bench_name):
    """The row of one bench whose value moved furthest."""
    found = [row for row in rows if row["bench"] == bench_name]
    if not found:
        raise SettingsError(f"no value of the {bench_name} bench was compared")
    return max(found, key=lambda row: abs(row["move_pct"]))


def adopted(rows, benches):
    """Each bench with whether its worst move lies within the limit."""
    return {name: abs(worst(rows, name)["move_pct"]) <= LIMIT_PCT for name in benches}


def _values(outcomes, setting):
    """{(bench, item, quantity): value} of one setting's outcomes."""
    values = {}
    for outcome in outcomes.values():
        kind, name, item = outcome.task.payload["probe"]
        if name != setting:
            continue
        result = outcome.result
        if kind == "arc":
            values.update({(kind, item, quantity): result[quantity] for quantity in QUANTITIES})
        elif kind == "tau":
            values[(kind, item, "tau_ns")] = result["tau_ns"]
        elif kind == "pincap":
            values.update({(kind, pin, edge): result[pin][edge] for pin in result for edge in ("rise", "fall")})
        else:
            values.update({(kind, item, edge): result[edge] for edge in ("rise", "fall")})
    return values


def _cost(outcomes):
    """Task seconds of each bench under each setting."""
    seconds = {}
    for outcome in outcomes.values():
        kind, name, _ = outcome.task.payload["probe"]
        seconds.setdefault(kind, {}).setdefault(name, 0.0)
        seconds[kind][name] += outcome.seconds
    return seconds


def compare(corner, netlist, root, candidate="relaxed", jobs=None, use_cache=True, log=print):
    """Every pad bench at one corner under the reference setting and under `candidate`."""
    if candidate not in bench.SETTINGS or candidate == "reference":
        raise SettingsError(f"the candidate setting must be one of {', '.join(name for name in bench.SETTINGS if name != 'reference')}, not {candidate!r}")
    root = Path(root).resolve()
    names = ("reference", candidate)
    workdir = root / "build" / "run" / corner.name / "pad-settings"

    def common(name):
        return tasks.corner_payload(corner, netlist, root, None, use_cache, {kind: name for kind in tasks.BENCH_SETTINGS})

    # Measure PAD and the drive under both settings; the reference's give both the same points
    first = []
    for name in names:
        first += [
            Task(f"PAD capacitance {corner.name} {name}", tasks.capacitance_task, {**common(name), "workdir": str(workdir / name / "capacitance"), "probe": ("capacitance", name, "PAD")}, (corner.name, name, "capacitance")),
            Task(f"drive {corner.name} {name}", tasks.drive_task, {**common(name), "workdir": str(workdir / name / "drive"), "probe": ("drive", name, "half swing")}, (corner.name, name, "drive")),
        ]
    outcomes = tasks.run_tasks(first, jobs, log)
    capacitance = outcomes[f"PAD capacitance {corner.name} reference"].result
    drive = outcomes[f"drive {corner.name} reference"].result
    pad_capacitance = 0.5 * (capacitance["rise"] + capacitance["fall"])
    loads = [tasks.load_index(pad_capacitance)[index] for index in LOAD_POINTS]
    log(f"{corner.name}: comparing the settings at {', '.join(f'{load:g}' for load in loads)} pF and slews {', '.join(f'{slew:g}' for slew in tasks.SLEWS)} ns")

    # Run the arcs, the input pins and tau under both settings
    second = []
    for name in names:
        payload = {**common(name), "workdir": str(workdir / name / "arc"), "pad_capacitance": pad_capacitance, "drive_ohm": drive}
        for slew in tasks.SLEWS:
            for load in loads:
                item = f"slew {slew:g} ns load {load:g} pF"
                second.append(Task(f"OUT to PAD {corner.name} {name} {item}", tasks.point_task, {**payload, "slew": slew, "load": load, "probe": ("arc", name, item)}, (corner.name, name, "arc")))
        second.append(Task(f"input pins {corner.name} {name}", tasks.pincap_task, {**common(name), "workdir": str(workdir / name / "pincap"), "probe": ("pincap", name, "pins")}, (corner.name, name, "pincap")))
        for z0 in bench.IMPEDANCES:
            for edge in ("rise", "fall"):
                item = f"{edge} into {z0:g} ohm"
                second.append(Task(f"tau {corner.name} {name} {item}", tasks.tau_task, {**common(name), "workdir": str(workdir / name / "tau"), "z0": z0, "edge": edge, "probe": ("tau", name, item)}, (corner.name, name, "tau")))
    outcomes.update(tasks.run_tasks(second, jobs, log))

    rows = moves(_values(outcomes, "reference"), _values(outcomes, candidate))
    cost = _cost(outcomes)
    benches = sorted(tasks.BENCH_SETTINGS)
    verdicts = adopted(rows, benches)
    for name in benches:
        row = worst(rows, name)
        log(
            f"{corner.name} {name}: worst move {row['move_pct']:+.3f}% ({row['item']}, {row['quantity']}), "
            f"task seconds {cost[name][candidate]:.0f} against the reference's {cost[name]['reference']:.0f}; {'within' if verdicts[name] else 'OVER'} {LIMIT_PCT:g}%"
        )
    return {"corner": corner.name, "candidate": candidate, "limit_pct": LIMIT_PCT, "rows": rows, "task_seconds": cost, "within": verdicts}


def write(records, folder):
    """The comparison of every corner as JSON and as a Markdown table of each bench's worst move."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.json").write_text(json.dumps(records, indent=1))
    lines = [
        "# Pad transient settings",
        "",
        f"Each value under the candidate setting against the reference setting ({bench.REFERENCE.options}, TMAX x{bench.REFERENCE.tmax_scale:g}); a bench may take the candidate where every value moves by at most {LIMIT_PCT:g} %. "
        "The task seconds are this run's, so a point taken from the cache costs almost none.",
        "",
        "| corner | candidate | bench | values | worst move | where | task seconds, candidate and reference | within |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        setting = bench.SETTINGS[record["candidate"]]
        for name in sorted(record["within"]):
            row = worst(record["rows"], name)
            count = sum(1 for item in record["rows"] if item["bench"] == name)
            seconds = record["task_seconds"][name]
            lines.append(
                f"| {record['corner']} | {setting.options}, TMAX x{setting.tmax_scale:g} | {name} | {count} | {row['move_pct']:+.3f} % | "
                f"{row['item']}, {row['quantity']} | {seconds[record['candidate']]:.0f} and {seconds['reference']:.0f} | {'yes' if record['within'][name] else 'no'} |"
            )
    path = folder / "settings.md"
    path.write_text("\n".join(lines) + "\n")
    return path
