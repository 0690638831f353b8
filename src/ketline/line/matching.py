# Matched width, sizing rule and short-circuit energy at one corner
import time as clock
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, Task, run_alone
from ..fit import devices, sweep
from ..fit.law import Law
from ..fit.playback import LEAVE_SHARE
from ..spice.cache import Cache, NoCache
from ..spice.measure import wavefront
from . import bench, compare, energy
from . import staircase as model
from .model import LineError, from_z0_td, line_parameters

NS = 1e-9

# The matched-width runs: each Z0 on a 1 ns line with a quarter-T_D ramp, the matched width beside
# half and 1.2 times it and the width of the linear-region rule
IMPEDANCES = (30.0, 50.0, 75.0)
DELAY_NS = 1.0
RAMP_SHARE = 0.25
RATIOS = (0.5, 1.0, 1.2)
SETTLE_LIMIT_PCT = 5.0


class MatchingError(Exception):
    pass


def _path(path):
    return str(Path(path).resolve()) if path else None


def _setting(task):
    corner = corner_table.corner(task["corner"])
    laws = {polarity: Law(**values) for polarity, values in task["laws"].items()}
    header_text = sweep.header(corner, kit.model_library(), path=task["header"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    return corner, laws, devices.driver_units(), header_text, cache


def _matched_task(task):
    corner, laws, units, header_text, cache = _setting(task)
    cases = [bench.Case(**values) for values in task["cases"]]
    with bench.LineBench(units, laws, corner, header_text, cases, Path(task["workdir"]), cache, given_widths=task["widths"]) as matched_bench:
        time, waves = matched_bench.run()
        return {"time": time.tolist(), "waves": [(line.tolist(), lumped.tolist()) for line, lumped in waves], "stop": matched_bench.stop}


def _energy_task(task):
    corner, laws, units, header_text, cache = _setting(task)
    with energy.EnergyBench(units, laws, corner, header_text, Path(task["workdir"]), cache) as energy_bench:
        return list(energy_bench.run().items())


def _gate_source_task(task):
    corner, _, units, header_text, cache = _setting(task)
    with energy.GateSourceBench(units, corner, header_text, [tuple(bias) for bias in task["biases"]], Path(task["workdir"]), cache) as gate_bench:
        return gate_bench.run()


def settle_time(t0, td, tau, z0):
    """When the near end must be within 5 % of its final level: 2 T_D + tau + 3 Z0 C_far after t0."""
    return t0 + 2 * td + tau + 3 * z0 * bench.FAR_END


def settling(time, wave, final, vddio, start):
    """The largest distance from `final` from `start` to the end of the run, in per cent of VDDIO."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise MatchingError("the waveform and its time axis differ in length or are too short")
    if start >= time[-1]:
        raise MatchingError(f"the run ends at {time[-1]:.4g} s, before the settling check at {start:.4g} s")
    after = wave[time >= start]
    return float(np.max(np.abs(after - final)) / vddio * 100)


def matched_widths(laws, vddio, z0):
    """W_PM and W_NM of eq. (15) and the linear-region rule's widths, in units."""
    return {
        "eq15": {polarity: model.matched_units(laws[polarity], vddio, z0) for polarity in "pn"},
        "linear": {polarity: model.linear_rule_units(laws[polarity], vddio, z0) for polarity in "pn"},
    }


def matched_corner(corner, laws, out, header_path=None, use_cache=False, log=print):
    """Runs each Z0's inverters at the matched width, half and 1.2 times it and the linear rule's width."""
    started = clock.monotonic()
    out = Path(out)
    cases, given, kinds = [], [], []
    sizes = {}
    for z0_named in IMPEDANCES:
        inductance, capacitance = bench.Case(1.0, z0_named, DELAY_NS, RAMP_SHARE, "rise").lc
        z0, _ = line_parameters(inductance, capacitance)
        sizes[z0_named] = matched_widths(laws, corner.vddio, z0)
        for edge in ("rise", "fall"):
            for ratio in RATIOS:
                cases.append(bench.Case(ratio, z0_named, DELAY_NS, RAMP_SHARE, edge))
                given.append({polarity: ratio * sizes[z0_named]["eq15"][polarity] for polarity in "pn"})
                kinds.append(f"W/W_M {ratio:g}")
            share = sizes[z0_named]["linear"]["p" if edge == "rise" else "n"] / sizes[z0_named]["eq15"]["p" if edge == "rise" else "n"]
            cases.append(bench.Case(share, z0_named, DELAY_NS, RAMP_SHARE, edge))
            given.append(dict(sizes[z0_named]["linear"]))
            kinds.append("linear rule")
    outcome = run_alone(
        f"matched widths {corner.name}",
        _matched_task,
        {
            "corner": corner.name, "laws": {polarity: law.as_dict() for polarity, law in laws.items()},
            "cases": [asdict(case) for case in cases], "widths": given, "header": _path(header_path),
            "workdir": str(out / "matched"), "cache": str(out / "cache") if use_cache else "",
        },
        log,
    )
    time, waves, stop = np.asarray(outcome["time"]), outcome["waves"], outcome["stop"]

    rows = []
    for case, width, kind, (line, _) in zip(cases, given, kinds, waves):
        z0, td = line_parameters(*case.lc)
        tau = case.ramp_share * td
        initial, final = (0.0, corner.vddio) if case.edge == "rise" else (corner.vddio, 0.0)
        t0 = wavefront(time, line, initial, case.edge, LEAVE_SHARE * corner.vddio, bench.START)
        check = settle_time(t0, td, tau, z0)
        distance = settling(time, line, final, corner.vddio, check)
        rows.append(
            {
                "kind": kind, "z0": case.z0, "edge": case.edge, "ratio": case.ratio,
                "units_p": width["p"], "units_n": width["n"],
                "t0_ns": t0 / NS, "check_ns": check / NS, "settling_pct": distance,
                "settled": distance <= SETTLE_LIMIT_PCT,
                "trace": {"stop_ns": stop / NS, "line": np.interp(np.linspace(0, stop, bench.PLOT_POINTS), time, line).round(5).tolist()},
            }
        )
    matched = [row for row in rows if row["kind"] == "W/W_M 1"]
    worst = compare.worst(matched, "settling_pct")
    log(
        f"{corner.name} matched width: worst distance from the final level {worst['settling_pct']:.2f}% of VDDIO "
        f"({worst['edge']}, {worst['z0']:g} ohm) from 2 T_D + tau + 3 Z0 C_far on, in {clock.monotonic() - started:.0f} s"
    )
    return rows, sizes, worst


def energy_corner(corner, laws, out, header_path=None, use_cache=False, log=print):
    """The short-circuit energy of each width on the stated line, ngspice against eq. (21)."""
    started = clock.monotonic()
    out = Path(out)
    z0, _ = line_parameters(*from_z0_td(energy.Z0, energy.TD))
    widths = [energy.widths(laws, corner.vddio, ratio) for ratio in energy.RATIOS]
    drives, biases = [], []
    for width in widths:
        pair = (model.Drive(laws["p"], width["p"], corner.vddio), model.Drive(laws["n"], width["n"], corner.vddio))
        drives.append(pair)
        biases += energy.bias_points(*pair, z0, energy.TAU)
    payload = {
        "corner": corner.name, "laws": {polarity: law.as_dict() for polarity, law in laws.items()},
        "biases": biases, "header": _path(header_path), "cache": str(out / "cache") if use_cache else "",
    }
    outcomes = Pool(2).run(
        [
            Task(f"short-circuit energy {corner.name}", _energy_task, {**payload, "workdir": str(out / "energy")}, (corner.name, "energy")),
            Task(f"gate-source capacitance {corner.name}", _gate_source_task, {**payload, "workdir": str(out / "gate_source")}, (corner.name, "gate")),
        ],
        log,
    )
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise MatchingError("\n".join(failures))
    results = {outcome.task.name.split()[0]: outcome.result for outcome in outcomes}
    measured = {float(ratio): values for ratio, values in results["short-circuit"]}
    per_unit = results["gate-source"]

    channel, printed = {}, {}
    capacitances = {}
    for index, (ratio, width, pair) in enumerate(zip(energy.RATIOS, widths, drives)):
        linear, saturated = per_unit[2 * index] * width["p"], per_unit[2 * index + 1] * width["p"]
        capacitances[ratio] = (linear, saturated)
        # The reference holds no capacitive term, so eq. (21) is compared without I_GS; the printed
        # form with the measured I_GS1 and I_GS2 goes beside the paper's own quantity
        channel[ratio] = energy.model_energy(*pair, z0, energy.TAU, 0.0, 0.0)
        printed[ratio] = energy.model_energy(*pair, z0, energy.TAU, linear, saturated)
    reference = {ratio: measured[ratio]["reference_j"] for ratio in energy.RATIOS}
    correction = energy.fit_correction(channel, reference, energy.RATIOS)
    printed_correction = None
    try:
        printed_correction = energy.fit_correction(printed, reference, energy.RATIOS)
    except energy.EnergyError as error:
        log(f"{corner.name} energy: the printed form with I_GS: {error}")

    rows = []
    for ratio, width in zip(energy.RATIOS, widths):
        rows.append(
            {
                "ratio": ratio, "units_p": width["p"], "units_n": width["n"],
                "gated": ratio not in energy.FITTED,
                "reference_fj": reference[ratio] / energy.FJ,
                "paper_fj": measured[ratio]["paper_j"] / energy.FJ,
                "model_fj": channel[ratio] / energy.FJ,
                "corrected_fj": correction * channel[ratio] / energy.FJ,
                "error_fj": abs(correction * channel[ratio] - reference[ratio]) / energy.FJ,
                "printed_fj": printed[ratio] / energy.FJ,
                "printed_corrected_fj": None if printed_correction is None else printed_correction * printed[ratio] / energy.FJ,
                "printed_error_fj": None if printed_correction is None else abs(printed_correction * printed[ratio] - reference[ratio]) / energy.FJ,
                "gate_source_linear_ff": capacitances[ratio][0] / energy.FJ,
                "gate_source_saturated_ff": capacitances[ratio][1] / energy.FJ,
                "source_charge_fc": measured[ratio]["source_charge_c"] / energy.FJ,
                "channel_charge_fc": measured[ratio]["channel_charge_c"] / energy.FJ,
                "gate_charge_fc": measured[ratio]["gate_charge_c"] / energy.FJ,
            }
        )
    gated = [row for row in rows if row["gated"]]
    worst = compare.worst(gated, "error_fj")
    log(
        f"{corner.name} energy: K_a {correction:.3f}, worst error {worst['error_fj']:.1f} fJ at W/W_M {worst['ratio']:g}; "
        f"5% of the energy at W/W_M {energy.BOUND_RATIO:g} is {energy.bound_from_reference(reference[energy.BOUND_RATIO]):g} fJ, in {clock.monotonic() - started:.0f} s"
    )
    return {"rows": rows, "correction": correction, "printed_correction": printed_correction, "worst": worst}


def check_fit_points(rows):
    """Refuses a result whose K_a fit saw a gated width."""
    seen = {row["ratio"] for row in rows if not row["gated"]}
    if seen != set(energy.FITTED):
        raise LineError(f"K_a was fitted on W/W_M {sorted(seen)}, not {list(energy.FITTED)}")
