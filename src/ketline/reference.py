# signoff's reference check, read back
import csv
import json
import re
import shutil
import statistics
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# CI's configuration of the hd libraries first, then the corners that only `make full` builds
CONFIGS = (Path("signoff") / "cells.toml", Path("signoff") / "full" / "cells.toml")

# Timing types whose delay and slew entries signoff's median takes; constraints are apart
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset", "three_state_enable", "three_state_disable")
CONSTRAINT_TYPE = re.compile(r"^(setup|hold|recovery|removal|skew)_(rising|falling)$|^min_pulse_width$")

_ITEM = re.compile(
    r"^(?P<median>[0-9.]+) % \(at most (?P<bound>[0-9.]+)\), the median of (?P<entries>\d+) entries; "
    r"(?P<cell>\S+) is furthest, at (?P<furthest>[0-9.]+)%$"
)


class ReferenceError(Exception):
    pass


@dataclass
class Verdict:
    corner: str
    passed: bool
    median_pct: float
    bound_pct: float
    entries: int
    furthest: str
    furthest_pct: float


@dataclass
class LeftOut:
    cell: str
    corner: str
    cell_median_pct: float
    corner_before_pct: float
    corner_after_pct: float = None
    entries: int = 0
    config: str = "cells"

    @property
    def key(self):
        return f"{self.config}:liberty:{self.cell}/{self.corner}/present"

    @property
    def reason(self):
        after = "no cell left to judge" if self.corner_after_pct is None else f"{self.corner_after_pct:.2f}% after"
        return (
            f"left out by signoff's reference check: furthest from the kit at {self.cell_median_pct:.1f}% "
            f"(median of its {self.entries} entries); corner median {self.corner_before_pct:.2f}% with it, {after}"
        )


@dataclass
class Outcome:
    verdicts: dict
    left_out: list = field(default_factory=list)
    cell_medians: dict = field(default_factory=dict)
    runs: int = 0


@dataclass(frozen=True)
class Config:
    path: Path
    name: str
    corners: tuple


def read_config(root, path):
    """A signoff configuration's name and the corners it names, with its path from the project's root."""
    path = Path(path)
    try:
        data = tomllib.loads((Path(root) / path).read_text())
    except FileNotFoundError:
        raise ReferenceError(f"the signoff configuration {path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReferenceError(f"the signoff configuration {path} cannot be read: {error}") from None
    corners = tuple(str(corner.get("name", "")) for corner in data.get("corner", []))
    if not corners or not all(corners):
        raise ReferenceError(f"the signoff configuration {path} names no corner, or one without a name")
    return Config(path, str(data.get("name", path.stem)), corners)


def config_of(root, corner, paths=CONFIGS):
    """The one configuration among `paths` that judges a corner's library."""
    found = [config for config in (read_config(root, path) for path in paths) if corner in config.corners]
    if len(found) != 1:
        named = ", ".join(str(path) for path in paths)
        raise ReferenceError(
            f"{len(found)} of the signoff configurations {named} name the corner {corner}, not one, "
            f"so its library would be judged {'never' if not found else 'twice'}"
        )
    return found[0]


def report_folder(root, name):
    return Path(root) / "build" / "signoff" / name


def run_signoff(root, config):
    """Runs signoff's reference check of one configuration alone; returns the report it wrote."""
    if shutil.which("signoff") is None:
        raise ReferenceError("signoff is not on PATH; its reference check decides which cells stay in the libraries")
    report = report_folder(root, config.name) / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(config.path), "--only", "reference"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if not report.is_file():
        raise ReferenceError(f"{' '.join(command)} wrote no {report} (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return report


def read_verdicts(report, corners):
    """The reference verdict of each of `corners` from report.json; a corner without an item fails."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
        items = data["checks"]["reference"]["items"]
        figures = data["figures"]
    except FileNotFoundError:
        raise ReferenceError(f"{report} is missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReferenceError(f"{report} holds no reference check that can be read ({error!r})") from None
    verdicts = {}
    others = []
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise ReferenceError(f"{report}: a reference item cannot be read: {item!r}") from None
        corner, _, kind = str(name).partition("/")
        if kind != "extracted" or corner not in corners:
            others.append(f"{name}: {status}, {text}")
            continue
        if status not in ("pass", "fail"):
            raise ReferenceError(f"{report}: the reference item {item['name']} did not run ({status}: {text})")
        match = _ITEM.match(text)
        if not match:
            raise ReferenceError(f"{report}: the reference item {item['name']} reads '{text}', which is not understood")
        figure = figures.get(f"kit_median_error_{corner}_extracted_pct")
        median = float(match["median"])
        if not isinstance(figure, (int, float)) or abs(figure - median) > 1e-3:
            raise ReferenceError(f"{report}: the figure for {corner} ({figure!r}) disagrees with its item ({median})")
        verdicts[corner] = Verdict(corner, status == "pass", figure, float(match["bound"]), int(match["entries"]), match["cell"], float(match["furthest"]))
    missing = [corner for corner in corners if corner not in verdicts]
    if missing:
        seen = "; ".join(others) or "no other item"
        raise ReferenceError(f"{report} has no reference item for {', '.join(missing)} ({seen})")
    return verdicts


def cell_medians(table):
    """Each cell's median |own - kit| / kit in percent over the delay and slew rows that signoff wrote."""
    table = Path(table)
    if not table.is_file():
        raise ReferenceError(f"{table} is missing")
    errors = {}
    with table.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                cell, timing_type, own, theirs = row["cell"], row["timing_type"], float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError):
                raise ReferenceError(f"{table}:{number}: the row cannot be read: {row}") from None
            if CONSTRAINT_TYPE.match(timing_type):
                continue
            if timing_type not in DELAY_TYPES:
                raise ReferenceError(f"{table}:{number}: unknown timing type {timing_type!r}")
            if theirs == 0:
                raise ReferenceError(f"{table}:{number}: a kit entry of zero has no relative error")
            errors.setdefault(cell, []).append(abs(own - theirs) / abs(theirs) * 100)
    if not errors:
        raise ReferenceError(f"{table} holds no delay or slew row")
    return {cell: (statistics.median(values), len(values)) for cell, values in errors.items()}


def settle(corners, write, judge, read_medians, log=print, config="cells"):
    """Leaves out the cell that signoff names furthest from the kit, corner by corner, until each passes.

    `write(corner, excluded)` writes a corner's library without the cells of `excluded` and returns
    its path, or None when no cell is left; `judge(corners)` runs the check and returns verdicts;
    `read_medians(corner)` gives each cell's median from signoff's table of that corner.
    """
    excluded = {corner: {} for corner in corners}
    left_out = []
    open_records = {}
    judged = list(corners)
    outcome = Outcome({})
    while judged:
        verdicts = judge(judged)
        outcome.runs += 1
        outcome.verdicts.update(verdicts)
        for corner, verdict in verdicts.items():
            if corner in open_records:
                open_records.pop(corner).corner_after_pct = verdict.median_pct
        failing = [corner for corner in judged if not verdicts[corner].passed]
        for corner in judged:
            if corner not in failing:
                outcome.cell_medians[corner] = read_medians(corner)
        for corner in failing:
            verdict = verdicts[corner]
            if verdict.furthest in excluded[corner]:
                raise ReferenceError(f"signoff names {verdict.furthest} furthest at {corner}, but it was already left out")
            medians = read_medians(corner)
            outcome.cell_medians[corner] = medians
            if verdict.furthest not in medians:
                raise ReferenceError(f"signoff names {verdict.furthest} furthest at {corner}, but its table holds no row of that cell")
            median, entries = medians[verdict.furthest]
            # signoff prints the furthest cell's median rounded; a disagreement means the table was misread
            if abs(median - verdict.furthest_pct) > max(0.05 * verdict.furthest_pct, 0.5):
                raise ReferenceError(f"{verdict.furthest} at {corner}: signoff gives {verdict.furthest_pct}%, its table {median:.2f}%")
            record = LeftOut(verdict.furthest, corner, median, verdict.median_pct, entries=entries, config=config)
            left_out.append(record)
            excluded[corner][verdict.furthest] = record.reason
            log(f"{corner}: median {verdict.median_pct:.2f}% over {verdict.bound_pct:g}%; leaving out {verdict.furthest} ({median:.1f}%)")
            if write(corner, excluded[corner]) is None:
                log(f"{corner}: no cell is left")
            else:
                open_records[corner] = record
        judged = [corner for corner in failing if corner in open_records]
    outcome.left_out = left_out
    return outcome
