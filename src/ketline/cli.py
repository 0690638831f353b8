# ketline command
import argparse
import json
import sys
import time
from pathlib import Path

from . import corners as corner_table
from . import pending


def _root():
    # The project root holds signoff/ and decks/
    here = Path.cwd()
    for folder in (here, *here.parents):
        if (folder / "signoff").is_dir() and (folder / "decks").is_dir():
            return folder
    raise SystemExit("ketline: run this from the project, where signoff/ and decks/ are")


def _say(message):
    print(f"ketline: {message}", flush=True)


def characterise(args):
    from . import kit, reference
    from .characterise import run
    from .liberty import hd

    root = _root()
    corner_names = [corner.name for corner in corner_table.parse_list(args.corners)]
    cell_names = [name.strip() for name in args.cells.split(",") if name.strip()]

    # Find the signoff configuration that judges each corner before anything runs
    configs = {name: reference.config_of(root, name) for name in corner_names}
    started = time.monotonic()
    results = run.characterise(corner_names, cell_names, root, jobs=args.jobs, use_cache=not args.no_cache, log=_say)
    by_corner = {name: [result for result in results if result["corner"] == name] for name in corner_names}
    folder = root / "build" / "liberty"

    # Write one library a corner, leaving out cells whose tables miss between points
    missed = {}

    def write(corner_name, excluded):
        path, library, left_out = hd.write(corner_table.corner(corner_name), by_corner[corner_name], folder, excluded)
        missed[corner_name] = [(cell, reason) for cell, reason in left_out if cell not in excluded]
        if path:
            _say(f"wrote {path.relative_to(root)} with {len(library.cells)} cells")
        else:
            _say(f"wrote no library for {corner_name}: every cell was left out")
        return path

    written = [name for name in corner_names if write(name, {})]

    # signoff's reference check decides which cells stay where the kit ships the corner
    judged = [name for name in written if kit.kit_matches(corner_table.corner(name), kit.nearest_hd_liberty(corner_table.corner(name)))]
    outcome = reference.Outcome({})
    for config in dict.fromkeys(configs[name] for name in judged):
        corners = [name for name in judged if configs[name] == config]
        _say(f"running signoff's reference check of {config.path} on {', '.join(corners)}")
        tables = reference.report_folder(root, config.name) / "models"
        settled = reference.settle(
            corners,
            write,
            lambda corners, config=config: reference.read_verdicts(reference.run_signoff(root, config), corners),
            lambda corner, tables=tables: reference.cell_medians(tables / f"reference.{corner}.csv"),
            log=_say,
            config=config.name,
        )
        outcome.verdicts.update(settled.verdicts)
        outcome.left_out += settled.left_out
        outcome.cell_medians.update(settled.cell_medians)
        outcome.runs += settled.runs
    for corner, verdict in sorted(outcome.verdicts.items()):
        _say(f"{corner}: signoff's reference median {verdict.median_pct:.2f}% (at most {verdict.bound_pct:g}%), {verdict.furthest} furthest at {verdict.furthest_pct:g}%")

    left_out = []
    for corner_name in corner_names:
        cells = missed.get(corner_name, [])
        config_name = configs[corner_name].name
        if not (folder / f"{hd.library_name(corner_table.corner(corner_name))}.lib").is_file():
            reasons = "; ".join(f"{cell}: {reason}" for cell, reason in cells)
            reasons += "".join(f"; {record.cell}: {record.reason}" for record in outcome.left_out if record.corner == corner_name)
            left_out.append({"key": f"{config_name}:liberty:{corner_name}/present", "reason": f"left out, every cell: {reasons.strip('; ')}"})
            continue
        for cell, reason in cells:
            _say(f"LEFT OUT {cell} at {corner_name}: {reason}")
            left_out.append({"key": f"{config_name}:liberty:{cell}/{corner_name}/present", "reason": f"left out: {reason}"})
        for record in outcome.left_out:
            if record.corner == corner_name:
                _say(f"LEFT OUT {record.cell} at {corner_name}: {record.reason}")
                left_out.append({"key": record.key, "reason": record.reason})
    summary = root / "build" / "char" / "left_out.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(left_out, indent=1))
    medians = [
        {"corner": corner, "cell": cell, "median_pct": median, "entries": entries}
        for corner, cells in sorted(outcome.cell_medians.items())
        for cell, (median, entries) in sorted(cells.items())
    ]
    (summary.parent / "reference.json").write_text(json.dumps({"runs": outcome.runs, "cells": medians}, indent=1))

    from .report import characterisation

    report = characterisation.write(results, root / "build" / "report", medians)
    _say(f"wrote {report.relative_to(root)}")
    _say(f"characterisation took {time.monotonic() - started:.0f} s")
    return 0


def check_pending(args):
    from . import reference

    root = _root()
    rows = pending.read(root / "signoff" / "pending")
    configs = sorted((root / "signoff").glob("*.toml")) + sorted((root / "signoff").glob("full/*.toml"))
    problems = pending.problems(rows, pending.accuracy_specs(configs), pending.unmet_specs(configs))
    left_out = root / "build" / "char" / "left_out.json"
    if left_out.is_file():
        problems += pending.unlisted(rows, json.loads(left_out.read_text()))
    problems += pending.unjudged(root, reference.CONFIGS)
    problems += pending.unjudged(root, [Path("signoff/pad.toml"), Path("signoff/full/pad.toml")], "ketline_io__*.lib")
    for row in rows:
        print(f"pending: {row.key}  {row.reason}")
    for problem in problems:
        print(f"ketline: {problem}", file=sys.stderr)
    return 1 if problems else 0


def kit_gap(args):
    from . import kitgap
    from .characterise.run import HD_CELLS

    root = _root()
    cell_names = [name.strip() for name in args.cells.split(",") if name.strip()]
    for corner in corner_table.parse_list(args.corners):
        kitgap.probe(corner, cell_names, root, args.slew, args.load, log=_say)
    return 0


def constraint_sweep(args):
    from .characterise import sweep

    root = _root()
    corner_names = [corner.name for corner in corner_table.parse_list(args.corners)]
    tables = [name.strip() for name in args.tables.split(",") if name.strip()]
    slews = [float(value) for value in args.slews.split(",") if value.strip()]
    rows = sweep.sweep(corner_names, args.cell, tables, slews, args.constrained_slew, root, use_cache=not args.no_cache, log=_say)
    path = sweep.write(rows, root / "build" / "report", args.cell)
    _say(f"wrote {path.relative_to(root)} and its plot")
    return 0


def fit(args):
    from .fit import run

    root = _root()
    started = time.monotonic()
    corner_names = [corner.name for corner in corner_table.parse_list(args.corners)]
    records, path = run.fit_corners(corner_names, root, jobs=args.jobs, use_cache=not args.no_cache, log=_say)
    _say(f"wrote {len(records)} fits to build/fit/, their plots to build/report/fit/ and {path.relative_to(root)}")
    _say(f"the fit took {time.monotonic() - started:.0f} s")
    return 0


def driver(args):
    import os

    from .fit import run

    corner = corner_table.corner(args.corner)
    if args.header:
        run.check_signoff_corner(corner, os.environ)
    out = Path(args.out or _root() / "build" / "driver" / corner.name)
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    plots = Path(args.plots) if args.plots else _root() / "build" / "report" / "line"
    parts = run.PARTS if args.part == "all" else (args.part,)
    if args.fit and args.header:
        raise SystemExit("ketline: a signoff run fits under its own header, so --fit and --header do not go together")
    figures = run.driver(corner, out, header_path=args.header, plots=plots, parts=parts, fit_file=args.fit, log=_say)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    _say(f"the fit and {' and '.join(parts)} at {corner.name} took {time.monotonic() - started:.0f} s")
    return 0


def pad(args):
    from .pad import fingers
    from .pad import library as pad_library
    from .pad import netlist as pad_netlist
    from .pad import run

    root = _root()
    started = time.monotonic()
    path = Path(args.netlist) if args.netlist else root / "build" / "netlists" / "sky130_fd_io__top_gpiov2.spice"
    if not path.is_file():
        if args.netlist:
            raise SystemExit(f"ketline: the pad netlist {path} is missing")
        _say("extracting the pad netlist from the kit's layout")
        path = pad_netlist.build(root, log=_say)
    merged, _ = fingers.write(path, root / "build" / "netlists" / "merged" / path.name, log=_say)
    missed = []
    for corner in corner_table.parse_list(args.corners):
        record = run.characterise(corner, path, merged, root, jobs=args.jobs, use_cache=not args.no_cache, log=_say, check_loads=args.reduction_loads)
        _say(f"wrote {run.write(record, root).relative_to(root)}")
        for mode, worst in run.between_misses(record):
            missed.append(
                f"{corner.name}: the {mode} OUT to PAD {worst['quantity']} misses ngspice between grid points by {worst['error_pct']:+.2f}% "
                f"({worst['table_ns']:.4f} ns against {worst['ngspice_ns']:.4f} ns at slew {worst['slew_ns']:g} ns, load {worst['load_pf']:g} pF), over 5% or 2 ps"
            )
        _say(f"wrote {pad_library.write(record, corner, root / 'build' / 'liberty').relative_to(root)}")
        if args.tau:
            # tau runs on the netlist that the table ran on, held to the full extraction where it was reduced
            reduced = root / record["netlist"]["file"] if record["netlist"]["reduced"] else None
            _, tau_path = run.measure_tau(corner, reduced or path, root, jobs=args.jobs, use_cache=not args.no_cache, log=_say, full=path if reduced else None, check_loads=args.reduction_loads)
            _say(f"wrote {tau_path.relative_to(root)}")
        if corner.name == run.KIT_CORNER:
            missed += _pad_kit(record, root)
    _say(f"the pad took {time.monotonic() - started:.0f} s")
    if missed:
        for line in missed:
            _say(f"FAILED: {line}")
        return 1
    return 0


def _pad_kit(record, root):
    """The pad's tables against the kit's at its corner, reported; what misses, as lines."""
    from .pad import kitcheck
    from .pad import report as pad_report
    from .pad import run

    entries, median = run.kit_check(record)
    arcs = kitcheck.arc_medians(entries)
    report = pad_report.kit(record, entries, median, arcs, root / "build" / "report" / "pad")
    corner = record["corner"]
    _say(f"{corner}: OUT to PAD against the kit's tables: median error {median:.2f}% (at most {kitcheck.MEDIAN_LIMIT_PCT:g}%) over {len(entries)} entries; {report.relative_to(root)}")
    missed = []
    if not median <= kitcheck.MEDIAN_LIMIT_PCT:
        missed.append(f"{corner}: the pad's median error against the kit is {median:.2f}%, over {kitcheck.MEDIAN_LIMIT_PCT:g}%")
    for row in arcs:
        bound = "" if row["limit_pct"] is None else f" (at most {row['limit_pct']:g}%)"
        _say(f"{corner}: {row['mode']} {row['quantity']} against the kit's table of the same arc: median error {row['median_pct']:.2f}%{bound}")
        if not row["within"]:
            missed.append(f"{corner}: the {row['mode']} {row['quantity']} table lies {row['median_pct']:.2f}% from the kit's table of the same arc, over its {row['limit_pct']:g}%")
    return missed


def _kit_corner_record(root):
    """The pad record of the kit's corner, or a clear stop where it is missing or garbled."""
    from .pad import run

    path = root / "build" / "pad" / f"{run.KIT_CORNER}.json"
    if not path.is_file():
        raise SystemExit(f"ketline: {path.relative_to(root)} is missing; `ketline pad` writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"ketline: {path.relative_to(root)} cannot be read: {error}")


def pad_kit(args):
    root = _root()
    missed = _pad_kit(_kit_corner_record(root), root)
    for line in missed:
        _say(f"FAILED: {line}")
    return 1 if missed else 0


def weak_gap(args):
    from . import kit
    from .pad import run, weakgap

    root = _root()
    _, report = weakgap.probe(_kit_corner_record(root), root, kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / run.KIT_LIBERTY, log=_say)
    _say(f"wrote {report.relative_to(root)}")
    return 0


def pad_settings(args):
    from .pad import netlist as pad_netlist
    from .pad import settings

    root = _root()
    started = time.monotonic()
    path = root / "build" / "netlists" / "sky130_fd_io__top_gpiov2.spice"
    if not path.is_file():
        _say("extracting the pad netlist from the kit's layout")
        path = pad_netlist.build(root, log=_say)
    records = [
        settings.compare(corner, path, root, candidate=args.candidate, jobs=args.jobs, use_cache=not args.no_cache, log=_say)
        for corner in corner_table.parse_list(args.corners)
    ]
    report = settings.write(records, root / "build" / "report" / "pad")
    _say(f"wrote {report.relative_to(root)}; the comparison took {time.monotonic() - started:.0f} s")
    return 0


def char_moves(args):
    from .characterise import moves

    records = moves.compare_folders(args.reference, args.candidate)
    for record in records:
        row = record["worst"]
        if row is None:
            _say(f"{record['cell']}: no value in either run")
            continue
        _say(
            f"{record['cell']}: {len(record['rows'])} values, {record['unshared']} in one run only; worst move {moves.describe(row)} "
            f"({row['item']}, {row['quantity']}); {'within' if record['within'] else 'OVER'} the limit"
        )
    path = moves.write(records, args.out, f"{args.candidate} against {args.reference}")
    _say(f"wrote {path}")
    return 0


def corners(args):
    print(f"{'corner':8} {'process':8} {'VCCD':>6} {'VDDIO':>6} {'temp':>6}")
    for corner in corner_table.CORNERS.values():
        note = "  extrapolated beyond the models" if corner.extrapolated else ""
        print(f"{corner.name:8} {corner.process:8} {corner.vccd:6.2f} {corner.vddio:6.2f} {corner.temp:6.0f}{note}")
    return 0


def main(argv=None):
    from .characterise.run import HD_CELLS

    parser = argparse.ArgumentParser(prog="ketline", description="STA against SPICE for sky130 pad output paths")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="characterise hd cells and write their Liberty")
    step.add_argument("--corners", default=",".join(corner_table.CI_CELL_CORNERS), help="comma-separated corner names (default: CI's)")
    step.add_argument("--cells", default=",".join(HD_CELLS), help="comma-separated cell names")
    step.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")
    step.add_argument("--no-cache", action="store_true", help="run every point again")
    step.set_defaults(func=characterise)

    step = commands.add_parser("pending", help="print signoff/pending and check it")
    step.set_defaults(func=check_pending)

    step = commands.add_parser("kit-gap", help="delays at one point for each netlist and model variant, beside the kit's")
    step.add_argument("--corners", default="tt_027,ss_n40,ff_n40")
    step.add_argument("--cells", default=",".join(HD_CELLS))
    step.add_argument("--slew", type=float, default=0.1, help="input slew, ns")
    step.add_argument("--load", type=float, default=0.02, help="output load, pF")
    step.set_defaults(func=kit_gap)

    step = commands.add_parser("constraint-sweep", help="a flip-flop's constraint boundaries against the clock slew, on a fine step")
    step.add_argument("--corners", default="ff_n40,tt_027")
    step.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_4")
    step.add_argument("--tables", default="setup_rising/rise_constraint,hold_rising/rise_constraint", help="comma-separated TIMING_TYPE/TABLE")
    step.add_argument("--slews", default="0.01,0.1,0.25,0.5,0.75,1.0,1.5", help="clock slews, ns")
    step.add_argument("--constrained-slew", type=float, default=0.01, help="slew of the constrained pin, ns")
    step.add_argument("--no-cache", action="store_true", help="run every point again")
    step.set_defaults(func=constraint_sweep)

    step = commands.add_parser("fit", help="sweep the pad's driver units and fit the nth-power law at each corner")
    step.add_argument("--corners", default=",".join(corner_table.CI_FIT_CORNERS), help="comma-separated corner names (default: CI's, where signoff/driver.toml runs)")
    step.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a corner)")
    step.add_argument("--no-cache", action="store_true", help="run every point again")
    step.set_defaults(func=fit)

    step = commands.add_parser("driver", help="fit the law, play it back and compare the line-driver model at one corner, printing the figures that signoff judges")
    step.add_argument("--corner", required=True)
    step.add_argument("--header", default=None, help="signoff's header file, which sets the models, the temperature and vddio")
    step.add_argument("--out", default=None, help="folder for the runs, driver.json and line.json (default: build/driver/CORNER)")
    step.add_argument("--plots", default=None, help="folder for the line plots and report (default: build/report/line)")
    step.add_argument("--fit", default=None, help="take the laws from a fit file that `ketline fit` wrote (build/fit/CORNER.json) instead of fitting afresh")
    step.add_argument("--part", choices=("all", "playback", "line", "matched", "energy"), default="all", help="the part to run after the fit (default: all)")
    step.set_defaults(func=driver)

    step = commands.add_parser("weak-gap", help="the weak pull-up's resistance from the pad's DC run, from its parts under both of the kit's ngspice model sets and from the kit's tables")
    step.set_defaults(func=weak_gap)

    step = commands.add_parser("pad-kit", help="check the pad's tables of tt_027 (build/pad/tt_027.json) against the kit's, each mode and arc")
    step.set_defaults(func=pad_kit)

    step = commands.add_parser("pad", help="characterise the pad's drive modes on its extracted netlist, write its Liberty and check tt_027 against the kit's tables")
    step.add_argument("--corners", default=",".join(corner_table.CI_PAD_CORNERS), help="corners to run (default: CI's, where the kit ships a pad table)")
    step.add_argument("--netlist", default=None, help="a prepared pad netlist with every finger its own device (default: build/netlists/sky130_fd_io__top_gpiov2.spice, extracted when missing); its merged form goes to build/netlists/merged/")
    step.add_argument("--jobs", type=int, default=None)
    step.add_argument("--no-cache", action="store_true")
    step.add_argument("--tau", action="store_true", help="also measure tau into 30, 50 and 75 ohm, written to build/tau/CORNER.json")
    step.add_argument("--reduction-loads", type=int, choices=(1, 3), default=1, help="loads at which the reduced netlist is held to the full extraction (default 1; make full takes 3)")
    step.set_defaults(func=pad)

    step = commands.add_parser("pad-settings", help="every pad bench at three loads under the reference transient setting and a cheaper one, with each value's move")
    step.add_argument("--corners", default="tt_027,ss_125")
    step.add_argument("--candidate", default="relaxed", help="the setting compared with the reference")
    step.add_argument("--jobs", type=int, default=None)
    step.add_argument("--no-cache", action="store_true")
    step.set_defaults(func=pad_settings)

    step = commands.add_parser("char-moves", help="each value of one characterisation run against another's, at the index points both ran")
    step.add_argument("reference", help="the reference run's build/char/CORNER folder")
    step.add_argument("candidate", help="the candidate run's build/char/CORNER folder")
    step.add_argument("--out", default="build/report/char-moves.md")
    step.set_defaults(func=char_moves)

    step = commands.add_parser("corners", help="print the corner table")
    step.set_defaults(func=corners)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except Exception as error:
        # Name the failure in one line; the traceback helps nobody at a terminal
        print(f"ketline: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
