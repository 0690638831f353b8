# Device fit and playback runs
import json
import time
from pathlib import Path

from .. import corners as corner_table
from .. import kit
from ..characterise.pool import Pool, Task, available_cores
from ..spice.cache import Cache, NoCache
from ..line import energy as line_energy
from ..line import matching
from ..line import plot as line_plot
from ..line import run as line_run
from . import devices, fit, playback, plot, sweep
from . import law as law_module
from .law import Law


class DriverError(Exception):
    pass


def check_signoff_corner(corner, environ):
    """Refuses a signoff corner whose process, temperature or VDDIO differ from the corner table's."""
    mine = {"process": corner.process, "temp": corner.temp, "vddio": corner.vddio}
    for key, value in mine.items():
        given = environ.get(f"SIGNOFF_{key.upper()}")
        if given is None:
            raise DriverError(f"signoff's header is given but SIGNOFF_{key.upper()} is not set")
        if key == "process":
            same = given == value
        else:
            try:
                same = abs(float(given) - value) < 1e-6
            except ValueError:
                raise DriverError(f"SIGNOFF_{key.upper()} is '{given}', not a number") from None
        if not same:
            raise DriverError(f"signoff's corner {corner.name} has {key} {given}, the corner table {value}")


def fit_temperature(corner):
    """The temperature at which a corner's devices are swept, from the corner table."""
    return corner.temp


def fit_corner(corner, units, temp, workdir, cache, header_path=None, log=print):
    """Sweeps both units on both grids and fits each; returns the record of the corner."""
    started = time.monotonic()
    with sweep.SweepBench(units, corner, temp, kit.model_library(), workdir, cache, header_path) as bench:
        grids = {(polarity, offset): bench.sweep(polarity, offset) for polarity in "np" for offset in (0.0, sweep.STEP / 2)}
    record = {
        "corner": corner.name,
        "process": corner.process,
        "vddio": corner.vddio,
        "temp": temp,
        "extrapolated": corner.extrapolated,
        "devices": {},
    }
    laws, sweeps = {}, {}
    for polarity in "np":
        unit = units[polarity]
        fitted, checked = grids[(polarity, 0.0)], grids[(polarity, sweep.STEP / 2)]
        law = fit.fit(fitted, unit.w_over_l)
        on = float(fitted.current[-1, -1])
        found = fit.errors(law, checked, on)
        laws[polarity], sweeps[polarity] = law, (fitted, checked)
        record["devices"][polarity] = {
            "model": unit.model,
            "unit": unit.cell,
            "w_um": unit.w,
            "l_um": unit.l,
            "m": unit.m,
            "units_in_stage": unit.count,
            "law": law.as_dict(),
            "i_on_a": on,
            "check_points": found.points,
            "worst_relative_pct": found.relative_pct,
            "worst_relative_at": found.relative_at,
            "worst_on_pct": found.on_pct,
            "worst_on_at": found.on_at,
        }
        log(
            f"{corner.name} {polarity} unit: n {law.n:.3f}, V_T {law.vt:.3f} V; worst check error {found.relative_pct:.1f}% "
            f"of the current above V_T + {fit.OVERDRIVE:g} V, {found.on_pct:.2f}% of I_on below"
        )
    record["seconds"] = time.monotonic() - started
    return record, laws, sweeps


def _fit_task(task):
    corner = corner_table.corner(task["corner"])
    cache = Cache(task["cache"]) if task["cache"] else NoCache()
    units = devices.driver_units()

    def log(message):
        print(f"[{corner.name} fit] {message}", flush=True)

    record, laws, sweeps = fit_corner(corner, units, fit_temperature(corner), Path(task["workdir"]), cache, log=log)
    out = Path(task["out"]) / f"{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    for polarity in "np":
        plot.residuals(sweeps[polarity], laws[polarity], corner, Path(task["plots"]) / f"{corner.name}_{polarity}fet.png")
    return record


def fit_corners(corner_names, root, jobs=None, use_cache=True, log=print):
    """`build/fit/CORNER.json` and the residual plots for each corner, a corner to a worker."""
    root = Path(root).resolve()
    devices.driver_units()
    tasks = [
        Task(
            f"fit {name}",
            _fit_task,
            {
                "corner": name,
                "workdir": str(root / "build" / "run" / name / "fit"),
                "cache": str(root / "build" / "cache") if use_cache else "",
                "out": str(root / "build" / "fit"),
                "plots": str(root / "build" / "report" / "fit"),
            },
            (name, "fit"),
        )
        for name in corner_names
    ]
    outcomes = Pool(min(jobs or available_cores(), len(tasks))).run(tasks, log)
    failures = [f"{outcome.task.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failures:
        raise DriverError("the device fit failed:\n" + "\n".join(failures))
    records = sorted((outcome.result for outcome in outcomes), key=lambda record: corner_table.STANDARD.index(record["corner"]) if record["corner"] in corner_table.STANDARD else 99)
    path = plot.table(records, root / "build" / "report" / "fit.md")
    return records, path


def load_fit(path, corner):
    """The n and p laws of a written fit file, refusing one that is missing, garbled or of another corner."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"the fit file {path} is missing; `ketline fit --corners {corner.name}` writes it")
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DriverError(f"the fit file {path} cannot be read: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner.name:
        found = record.get("corner") if isinstance(record, dict) else None
        raise DriverError(f"the fit file {path} is for corner {found!r}, not {corner.name}")
    laws = {}
    for polarity in "np":
        try:
            values = record["devices"][polarity]["law"]
            laws[polarity] = Law(**{name: float(values[name]) for name in law_module.NAMES + ("w_over_l",)})
        except (KeyError, TypeError, ValueError) as error:
            raise DriverError(f"the fit file {path} holds no complete {polarity} law ({error!r})") from None
    try:
        temp = float(record.get("temp"))
    except (TypeError, ValueError):
        temp = None
    if temp is None or abs(temp - corner.temp) > 1e-6:
        raise DriverError(f"the fit file {path} was fitted at {record.get('temp')!r} C, not at {corner.name}'s {corner.temp:g} C")
    return record, laws


# Parts of `ketline driver`, each a [[bench]] of signoff/driver.toml, so that one that cannot run
# leaves the other's figures standing
PARTS = ("playback", "line", "matched", "energy")


def driver(corner, out, header_path=None, use_cache=False, plots=None, parts=PARTS, fit_file=None, log=print):
    """The fit at one corner, or the laws of a written fit file, and the chosen parts on it; returns
    the figures that signoff judges."""
    out = Path(out)
    cache = NoCache() if not use_cache else Cache(out / "cache")
    units = devices.driver_units()
    temp = fit_temperature(corner)
    if fit_file is not None:
        record, laws = load_fit(fit_file, corner)
        log(f"{corner.name}: the laws of {fit_file}")
    else:
        record, laws, _ = fit_corner(corner, units, temp, out / "sweep", cache, header_path, log)
    plots = Path(plots) if plots else out / "plots"
    figures = {}

    if "playback" in parts:
        # The transistors of the playback run at the corner's own temperature, whatever the fit's was
        header_text = sweep.header(corner, kit.model_library(), path=header_path)
        with playback.PlaybackBench(units, laws, corner, header_text, out / "playback", cache) as bench:
            rows = bench.run()
        worst = playback.worst(rows)
        record["playback"] = {"rows": rows, "worst": worst}
        log(
            f"{corner.name} playback: worst plateau error {worst['error_pct']:.2f}% at plateau {worst['k']}, "
            f"{worst['edge']} into {worst['z0']:g} ohm and {worst['td_ns']:g} ns with {worst['units']} units"
        )
        figures.update(
            {
                "playback_error_pct": worst["error_pct"],
                "fit_n_worst_relative_pct": record["devices"]["n"]["worst_relative_pct"],
                "fit_p_worst_relative_pct": record["devices"]["p"]["worst_relative_pct"],
                "fit_n_worst_on_pct": record["devices"]["n"]["worst_on_pct"],
                "fit_p_worst_on_pct": record["devices"]["p"]["worst_on_pct"],
                "fit_temp": temp,
            }
        )
    (out / "driver.json").write_text(json.dumps(record, indent=1))

    if "line" in parts:
        rows, found = line_run.compare_corner(corner, laws, out / "line", header_path=header_path, use_cache=use_cache, log=log)
        worst_line = line_run.figures(rows, log=log)
        line_run.write(rows, found, corner, out)
        written = [
            line_plot.staircases(rows, corner, plots / f"{corner.name}_staircases.png"),
            line_plot.crossing(rows, corner, plots / f"{corner.name}_crossing.png"),
            line_plot.drift(rows, corner, plots / f"{corner.name}_drift.png"),
            line_plot.report(rows, worst_line, found, corner, plots / f"{corner.name}.md"),
        ]
        log(f"{corner.name} line: wrote " + ", ".join(str(path) for path in written if path))
        for name, (kind, key) in line_run.FIGURES.items():
            if worst_line.get(kind) is not None:
                figures[name] = worst_line[kind][key]

    matched_rows = sizes = energy_result = None
    if "matched" in parts:
        matched_rows, sizes, worst_matched = matching.matched_corner(corner, laws, out / "matched", header_path=header_path, use_cache=use_cache, log=log)
        line_plot.matched(matched_rows, corner, plots / f"{corner.name}_matched.png")
        figures["matched_settling_pct"] = worst_matched["settling_pct"]
    if "energy" in parts:
        energy_result = matching.energy_corner(corner, laws, out / "energy", header_path=header_path, use_cache=use_cache, log=log)
        matching.check_fit_points(energy_result["rows"])
        line_plot.energy(energy_result, corner, line_energy.BOUND_FJ, plots / f"{corner.name}_energy.png")
        figures["energy_error_fj"] = energy_result["worst"]["error_fj"]
        figures["energy_k_a"] = energy_result["correction"]
    if matched_rows is not None or energy_result is not None:
        path = line_plot.matching_report(matched_rows, sizes, energy_result, line_energy.BOUND_FJ, corner, plots / f"{corner.name}_{'_'.join(part for part in ('matched', 'energy') if part in parts)}.md")
        log(f"{corner.name}: wrote {path}")
    return figures
