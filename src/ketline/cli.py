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
    from .characterise import run
    from .liberty import hd

    root = _root()
    corner_names = [corner.name for corner in corner_table.parse_list(args.corners)]
    cell_names = [name.strip() for name in args.cells.split(",") if name.strip()]
    started = time.monotonic()
    results = run.characterise(corner_names, cell_names, root, jobs=args.jobs, use_cache=not args.no_cache, log=_say)

    # Write one library a corner, leaving out cells whose tables miss between points
    left_out = []
    kit_results = []
    for corner_name in corner_names:
        corner = corner_table.corner(corner_name)
        mine = [result for result in results if result["corner"] == corner_name]
        path, library, missed, comparisons = hd.write(corner, mine, root / "build" / "liberty")
        if path:
            _say(f"wrote {path.relative_to(root)} with {len(library.cells)} cells")
        else:
            _say(f"wrote no library for {corner_name}: every cell was left out")
        for cell, comparison in sorted(comparisons.items()):
            kit_results.append({"corner": corner_name, "cell": cell, **comparison})
            _say(f"{corner_name} {cell}: median error against the kit {comparison['median_abs_pct']:.1f}% over {comparison['entries']} entries")
        for cell, reason in missed:
            _say(f"LEFT OUT {cell} at {corner_name}: {reason}")
        if path is None:
            reasons = "; ".join(f"{cell}: {reason}" for cell, reason in missed)
            left_out.append({"key": f"cells:liberty:{corner_name}/present", "reason": f"left out, every cell: {reasons}"})
        else:
            for cell, reason in missed:
                left_out.append({"key": f"cells:liberty:{cell}/{corner_name}/present", "reason": f"left out: {reason}"})
    summary = root / "build" / "char" / "left_out.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(left_out, indent=1))
    (summary.parent / "kit_comparison.json").write_text(json.dumps(kit_results, indent=1))

    from .report import characterisation

    report = characterisation.write(results, root / "build" / "report")
    _say(f"wrote {report.relative_to(root)}")
    _say(f"characterisation took {time.monotonic() - started:.0f} s")
    return 0


def check_pending(args):
    root = _root()
    rows = pending.read(root / "signoff" / "pending")
    problems = pending.problems(rows)
    left_out = root / "build" / "char" / "left_out.json"
    if left_out.is_file():
        problems += pending.unlisted(rows, json.loads(left_out.read_text()))
    problems += pending.unjudged(root / "signoff" / "cells.toml", root / "build" / "liberty")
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
    step.add_argument("--corners", default=",".join(corner_table.CI_CELL_CORNERS), help="comma-separated corner names")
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

    step = commands.add_parser("corners", help="print the corner table")
    step.set_defaults(func=corners)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except Exception as error:
        # Name the failure in one line; the traceback helps nobody at a terminal
        print(f"ketline: error: {error}", file=sys.stderr)
        return 1
