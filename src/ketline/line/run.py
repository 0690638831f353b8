# Line-driver comparison at one corner
import json
import time as clock
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, Task, available_cores, run_alone
from ..fit import devices, sweep
from ..fit.law import Law
from ..fit.playback import LEAVE_SHARE
from ..spice.cache import Cache, NoCache
from ..spice.measure import MeasureError, crossing, plateaus, wavefront
from . import bench, compare
from . import staircase as model
from .model import LineError, line_parameters

NS = 1e-9


class LineRunError(Exception):
    pass


def judge(case, width, laws, capacitances, vddio, time, line, lumped):
    """One case's plateaus, step times and crossings, ngspice against the model."""
    polarity = "p" if case.edge == "rise" else "n"
    drive = model.Drive(laws[polarity], width[polarity], vddio)
    z0, td = line_parameters(*case.lc)
    tau = case.ramp_share * td
    initial = 0.0 if case.edge == "rise" else vddio
    sign = 1 if case.edge == "rise" else -1

    # Plateaus, as swings from the start level
    t0 = wavefront(time, line, initial, case.edge, LEAVE_SHARE * vddio, bench.START)
    levels = plateaus(time, line, t0, td, bench.PLATEAUS)
    swings = [sign * (level - initial) for level in levels]
    steps = model.staircase(drive, z0, bench.PLATEAUS)
    ideal = model.ideal_levels(drive, z0, bench.PLATEAUS)
    plateau_errors = [compare.level_error_pct(measured, step.level) for measured, step in zip(swings, steps)]
    # Eq. (10) holds only while the device stays saturated
    ideal_errors = [compare.level_error_pct(measured, level) for measured, level, step in zip(swings, ideal, steps) if step.region == "saturation"]

    # Step times, from each run's own first wavefront
    measured_steps = compare.step_times(time, sign * (np.asarray(line) - initial), t0, 0.0, swings, td, vddio)
    predicted_steps = compare.model_step_times(drive, z0, td, tau, steps)
    step_ratios = [compare.time_error_of_limit(m, p) for m, p in zip(measured_steps, predicted_steps) if m is not None and p is not None]
    measured_halves = compare.half_times(time, sign * (np.asarray(line) - initial), t0, 0.0, swings, td, vddio)
    predicted_halves = compare.model_half_times(drive, z0, td, tau, steps)

    # Crossings of the lumped run with each plateau, against (2k - 1) T_D from the line's own wavefront
    # and against the fitted law's charge from the start of the ramp
    load = bench.lumped_load(case, width, capacitances, vddio)
    bare = model.Lumped(case.lc[1], 0.0)
    limit = 2 * bench.PLATEAUS * td + tau
    charged = model.lumped_charge(drive, tau, load, limit)
    charged_bare = model.lumped_charge(drive, tau, bare, limit)
    delay = model.ramp_delay(drive.law, vddio, tau)
    crossings = []
    lumped_swing = sign * (np.asarray(lumped) - initial)
    for k, swing in enumerate(swings, start=1):
        if swing > compare.CROSSING_CEILING * vddio:
            continue
        measured = crossing(time, lumped_swing, swing, "rise", bench.START)
        if measured is None:
            raise MeasureError(f"{case.label}: the lumped run never reaches plateau {k} at {swing:.4g} V")
        from_wavefront = measured - t0
        measured -= bench.START
        predicted = crossing(*charged, swing, "rise", 0.0)
        if predicted is None:
            raise LineError(f"{case.label}: the fitted law never charges the lumped load to plateau {k} at {swing:.4g} V")
        plain = crossing(*charged_bare, swing, "rise", 0.0)
        crossings.append(
            {
                "k": k, "swing_v": swing, "measured_ns": measured / NS, "predicted_ns": predicted / NS,
                "from_wavefront_ns": from_wavefront / NS, "line_ns": (2 * k - 1) * td / NS,
                "invariant_ratio": compare.time_error_of_limit(from_wavefront, (2 * k - 1) * td),
                "ratio": compare.time_error_of_limit(measured, predicted),
                "paper_ns": ((2 * k - 1) * td + delay) / NS,
                "paper_ratio": compare.time_error_of_limit(measured, (2 * k - 1) * td + delay),
                "law_alone_ratio": None if plain is None else compare.time_error_of_limit(measured, plain),
            }
        )

    first_half = (measured_halves[0], predicted_halves[0])
    row = {
        **asdict(case),
        "gated": case.gated,
        "tau_over_td": case.ramp_share,
        "units_p": width["p"],
        "units_n": width["n"],
        "t0_ns": t0 / NS,
        "ngspice_v": swings,
        "model_v": [step.level for step in steps],
        "equations": [step.equation for step in steps],
        "ideal_v": ideal,
        "plateau_pct": max(plateau_errors),
        "plateau_k": 1 + int(np.argmax(plateau_errors)),
        "ideal_pct": max(ideal_errors, default=None),
        "step_ratio": max(step_ratios) if step_ratios else None,
        "steps_ns": [None if value is None else value / NS for value in measured_steps],
        "model_steps_ns": [None if value is None else value / NS for value in predicted_steps],
        "first_half_ns": [None if value is None else value / NS for value in first_half],
        "first_half_ratio": None if None in first_half else compare.time_error_of_limit(*first_half),
        "crossings": crossings,
        "invariant_ratio": max((item["invariant_ratio"] for item in crossings), default=None),
        "invariant_k": None if not crossings else max(crossings, key=lambda item: item["invariant_ratio"])["k"],
        "crossing_ratio": max((item["ratio"] for item in crossings), default=None),
        "law_alone_ratio": max((item["law_alone_ratio"] for item in crossings if item["law_alone_ratio"] is not None), default=None),
        "paper_ratio": max((item["paper_ratio"] for item in crossings), default=None),
    }
    return row


def _trace(time, wave, stop):
    grid = np.linspace(0.0, stop, bench.PLOT_POINTS)
    return np.interp(grid, time, wave).round(5).tolist()


def _group_task(task):
    corner = corner_table.corner(task["corner"])
    laws = {polarity: Law(**values) for polarity, values in task["laws"].items()}
    capacitances = {tuple(key): value for key, value in task["capacitances"]}
    cases = [bench.Case(**values) for values in task["cases"]]
    units = devices.driver_units()
    header_text = sweep.header(corner, kit.model_library(), path=task["header"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    with bench.LineBench(units, laws, corner, header_text, cases, Path(task["workdir"]), cache) as line_bench:
        time, waves = line_bench.run()
        widths, stop = line_bench.widths, line_bench.stop
    rows = []
    for case, width, (line, lumped) in zip(cases, widths, waves):
        try:
            row = judge(case, width, laws, capacitances, corner.vddio, time, line, lumped)
        except (MeasureError, LineError) as error:
            raise LineRunError(f"{corner.name}, {case.label}: {error}") from None
        row["trace"] = {"stop_ns": stop / NS, "line": _trace(time, line, stop), "lumped": _trace(time, lumped, stop)}
        rows.append(row)
    return rows


def capacitances(corner, header_path, workdir, cache):
    units = devices.driver_units()
    header_text = sweep.header(corner, kit.model_library(), path=header_path)
    with bench.CapacitanceBench(units, corner, header_text, Path(workdir), cache) as capacitance_bench:
        return capacitance_bench.run()


def _capacitance_task(task):
    corner = corner_table.corner(task["corner"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    found = capacitances(corner, task["header"], task["workdir"], cache)
    return [[list(key), value] for key, value in found.items()]


def compare_corner(corner, laws, out, header_path=None, use_cache=False, jobs=None, log=print):
    """Every line case at one corner against the model; returns the rows and the capacitances."""
    out = Path(out).resolve()
    cache_dir = str(out / "cache") if use_cache else ""
    started = clock.monotonic()
    # The capacitance run has a worker of its own, since a further circuit in this process's
    # libngspice would parse more slowly than the first
    payload = {"corner": corner.name, "header": str(Path(header_path).resolve()) if header_path else None, "workdir": str(out / "capacitance"), "cache": cache_dir}
    found = {tuple(key): value for key, value in run_alone(f"unit capacitances {corner.name}", _capacitance_task, payload, log)}
    log(
        f"{corner.name} unit capacitances (fF): "
        + ", ".join(f"{p} {driven} at gate {gate:g} V {value * 1e15:.2f}" for (p, gate, driven), value in sorted(found.items()))
    )
    groups = bench.groups()
    tasks = [
        Task(
            f"line {corner.name} T_D {td:g} ns tau {share:g} T_D" + ("" if edges == "both" else f", {edges}"),
            _group_task,
            {
                "corner": corner.name,
                "laws": {polarity: law.as_dict() for polarity, law in laws.items()},
                "capacitances": [[list(key), value] for key, value in found.items()],
                "cases": [asdict(case) for case in cases],
                "header": str(Path(header_path).resolve()) if header_path else None,
                "workdir": str(out / (f"td{td:g}_tau{share:g}" + ("" if edges == "both" else f"_{edges}"))),
                "cache": cache_dir,
            },
            (corner.name, "line", td, share, edges),
        )
        for (td, share, edges), cases in groups.items()
    ]
    outcomes = Pool(min(jobs or available_cores(), len(tasks))).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise LineRunError("the line comparison failed:\n" + "\n".join(failures))
    rows = [row for outcome in outcomes for row in outcome.result]
    log(f"{corner.name} line comparison: {len(rows)} cases in {clock.monotonic() - started:.0f} s")
    return rows, found


# Printed figures, each the worst gated case of one kind; the kinds after them are only reported
FIGURES = {
    "staircase_plateau_error_pct": ("plateau", "plateau_pct"),
    "staircase_step_error_of_limit": ("step", "step_ratio"),
    "crossing_error_of_limit": ("crossing", "invariant_ratio"),
    "predicted_crossing_error_of_limit": ("predicted_crossing", "crossing_ratio"),
}
REPORTED = {"ideal": "ideal_pct", "first_half": "first_half_ratio", "law_alone": "law_alone_ratio", "paper": "paper_ratio"}


def figures(rows, log=print):
    """The worst gated case of each kind, or None for a kind that no gated case holds.

    A kind without a case is left unprinted, so signoff fails its row for want of a value.
    """
    gated = [row for row in rows if row["gated"]]
    if not gated:
        raise LineRunError("no gated case was compared")
    found = {}
    for kind, key in list(FIGURES.values()) + list(REPORTED.items()):
        try:
            found[kind] = compare.worst(gated, key)
        except MeasureError:
            found[kind] = None
            log(f"no gated case holds a {kind} figure ({key}), so none is printed")
            continue
        unit = "per cent" if key.endswith("_pct") else "of its limit"
        log(f"worst {kind}: {found[kind][key]:.3g} ({unit}) at {label(found[kind])}")
    return found


def label(row):
    return f"{row['edge']}, W/W_M {row['ratio']:g}, {row['z0']:g} ohm, T_D {row['td_ns']:g} ns, tau {row['ramp_share']:g} T_D"


def write(rows, found, corner, out):
    """line.json without the traces, for the report."""
    slim = [{key: value for key, value in row.items() if key != "trace"} for row in rows]
    record = {"corner": corner.name, "capacitances_f": [[list(key), value] for key, value in found.items()], "rows": slim}
    path = Path(out) / "line.json"
    path.write_text(json.dumps(record, indent=1))
    return path
