# Table arc characterisation
import math
import time
from dataclasses import dataclass, field

import numpy as np

from ..spice.measure import Delay, Sample, Settled, Slew, TurnOff
from ..spice.session import Point, tran
from . import stimulus as stimuli
from .bench import Bench
from .table import allowed, bilinear, geometric, midpoint

NS = 1e-9
PF = 1e-12

# Index range: slews in ns (20 to 80 %), loads in pF
SLEW_LOW, SLEW_HIGH = 0.01, 1.5
LOAD_LOW = 0.0005
OUTPUT_SLEW_HIGH = 1.5
GRID_POINTS = 7

# Run lengths and bounds
FLOOR = 1.5 * NS
SETTLE_RC = 6
SETTLED_SHARE = 0.01
TMAX_PER_RAMP = 10
TMAX_PER_WINDOW = 100
POINTS_PER_TMAX = 4
POINTS_SPARE = 5000

# The drive run: a mid slew, the smallest load and a fixed window
DRIVE_SLEW = 0.1
DRIVE_WINDOW = 2.0 * NS

# Interpolation between grid points may use this share of the arcs bound (5 % or 2 ps)
REFINE_SHARE = 0.6
ROUNDS = 4

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcTables:
    spec: object
    index_1: list
    index_2: list
    tables: dict
    worst: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    rounds: int = 0
    transients: int = 0


class ArcBench(Bench):
    """The arcs of one cell output at one corner: a copy of the cell for each load in one transient.

    Every input of the cell has a source of its own, so one circuit serves each arc and side state
    of the output, and the library is parsed once for all of them.
    """

    def __init__(self, cell, output, corner, models, workdir, cache, copies=13, log=print):
        self.cell = cell
        self.output = output
        self.corner = corner
        self.copies = copies
        self.log = log
        self.vdd = corner.vdd
        self.transients = 0
        self.pulled = True
        self.spec = None

        sources = [f"v_{pin.lower()} n_{pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        if self.pulled:
            sources += ["vpull0 pull0 0 pwl(0 0 1 0)", "vpull1 pull1 0 pwl(0 0 1 0)"]
        nets = {pin: f"n_{pin.lower()}" for pin in cell.inputs}
        copy_lines = []
        for k in range(copies):
            connection = dict(nets, **{output: f"y{k}"})
            for other in cell.outputs:
                connection.setdefault(other, f"o{k}_{other.lower()}")
            copy_lines.append(cell.instance(str(k), connection))
            copy_lines.append(f"cload{k} y{k} 0 1f")
            if self.pulled:
                copy_lines.append(f"bpull{k} y{k} 0 i = v(pull0)*v(y{k}) + v(pull1)*(v(y{k})-{self.vdd:g})")
        driver = dict(nets, **{output: "forced"})
        for other in cell.outputs:
            driver.setdefault(other, f"od_{other.lower()}")
        saves = [f"v({net})" for net in nets.values()] + [f"v(y{k})" for k in range(copies)] + ["i(vforce)"]

        values = {
            "arc": f"to {output}",
            "half": self.vdd / 2,
            "sources": "\n".join(sources),
            "copies": "\n".join(copy_lines),
            "driver": cell.instance("drv", driver),
            "saves": " ".join(saves),
        }
        self.open_deck("arc", cell, corner, models, workdir, cache, values, {"output": output})

    def select(self, spec):
        """Starts a fresh table for another arc or side state of the same output."""
        if spec.output != self.output:
            raise ValueError(f"{self.cell.name}: the bench for {self.output} cannot time {spec.label}")
        self.spec = spec
        self.stimulus = spec.stimulus
        self.tables = self.stimulus.tables
        self.results = {}
        self.transients = 0
        self.resistance = None
        return self

    def _commands(self, line, loads):
        commands = []
        for pin in self.cell.inputs:
            if pin in line.waveforms:
                points = line.waveforms[pin]
            elif pin in self.stimulus.static:
                level = self.stimulus.static[pin] * self.vdd
                points = [(0.0, level), (2 * line.stop, level)]
            else:
                raise ValueError(f"{self.cell.name} {self.spec.label}: input {pin} has no level")
            commands.append(f"alter @v_{pin.lower()}[pwl] = {stimuli.pwl(points)}")
        if self.pulled:
            commands += [f"alter @vpull{rail}[pwl] = {stimuli.pwl(points)}" for rail, points in line.pulls.items()]
        commands += [f"alter cload{k} = {load * PF:.6g}" for k, load in enumerate(loads)]
        return commands

    def drive_resistance(self):
        """The weaker side's resistance from the forced copy's current once each measured edge has settled."""
        tmax = stimuli.NS * DRIVE_SLEW / 0.6 / TMAX_PER_RAMP
        label = f"{self.spec.label}: drive, slew {DRIVE_SLEW:g} ns"
        values = {}
        for part in self.stimulus.parts:
            line = stimuli.timeline(part, DRIVE_SLEW, DRIVE_WINDOW, self.vdd)
            measures = [Sample(f"i{phase.name}", "vforce#branch", self._drive_instant(start, end)) for phase, start, end in line.windows if phase.measured]
            values.update(
                self.session.run(
                    Point(label, tran(tmax, line.stop, tmax), int(POINTS_PER_TMAX * line.stop / tmax) + POINTS_SPARE, measures, self._commands(line, [LOAD_LOW] * self.copies))
                )
            )
        resistances = []
        for name, current in sorted(values.items()):
            if abs(current) <= 0:
                raise RuntimeError(f"{self.cell.name} {self.spec.label}: no drive current after edge {name[1:]}")
            resistances.append(self.vdd / 2 / abs(current))
        self.resistance = max(resistances)
        return self.resistance

    def load_index(self):
        # The largest load gives an output slew near the library's limit
        high = OUTPUT_SLEW_HIGH * NS / (math.log(4) * self.resistance) / PF
        return geometric(LOAD_LOW, float(f"{high:.2g}"), GRID_POINTS)

    def transient(self, slew, loads):
        """Every phase of the stimulus at one slew, a transient for each of its parts, each copy loaded with one of `loads` (pF)."""
        loads = list(loads) + [loads[-1]] * (self.copies - len(loads))
        t_ramp = slew / 0.6 * NS
        window = t_ramp + FLOOR + SETTLE_RC * self.resistance * max(loads) * PF
        if self.spec.timing_type == "three_state_disable":
            return self._disable(slew, loads)

        entries = {load: {} for load in loads}
        for part in self.stimulus.parts:
            line = stimuli.timeline(part, slew, window, self.vdd, quiet=t_ramp + FLOOR)
            tmax = max(t_ramp / TMAX_PER_RAMP, window / TMAX_PER_WINDOW)
            related = f"n_{part.related.lower()}"
            measures = []
            for k in range(self.copies):
                node = f"y{k}"
                for phase, start, end in line.windows:
                    if not phase.measured:
                        continue
                    measures.append(Delay(f"d{phase.name}{k}", related, phase.related_edge, node, phase.output_edge, self.vdd, start, end))
                    measures.append(Slew(f"s{phase.name}{k}", node, phase.output_edge, self.vdd, start, end))
                    final = self.vdd if phase.output_edge == "rise" else 0.0
                    measures.append(Settled(f"e{phase.name}{k}", node, final, SETTLED_SHARE * self.vdd, end * (1 - 1e-5)))

            limit = int(POINTS_PER_TMAX * line.stop / tmax) + POINTS_SPARE
            label = f"{self.spec.label}: slew {slew:g} ns, loads {loads[0]:g} to {loads[-1]:g} pF"
            values = self.session.run(Point(label, tran(tmax, line.stop, tmax), limit, measures, self._commands(line, loads)))
            self.transients += 1

            for k, load in enumerate(loads):
                for phase, _, _ in line.windows:
                    if phase.measured:
                        entries[load][phase.delay_table] = values[f"d{phase.name}{k}"] / NS
                        entries[load][phase.slew_table] = values[f"s{phase.name}{k}"] / NS
        for load, entry in entries.items():
            self.results[(slew, load)] = entry

    def _disable(self, slew, loads):
        """Turn-off of a three-state driver, read from the current into its output held at half supply.

        The held output is an ideal source, so the load does not enter, and every load of the index
        gets the same entry, as in the kit's tables.
        """
        t_ramp = slew / 0.6 * NS
        window = t_ramp + FLOOR
        line = stimuli.timeline(self.stimulus, slew, window, self.vdd)
        tmax = t_ramp / TMAX_PER_RAMP
        related = f"n_{self.stimulus.related.lower()}"
        measures = []
        for phase, start, end in line.windows:
            if not phase.measured:
                continue
            # Read the on current just before the control pin starts to move
            before = start - 0.01 * NS
            for part, prefix in (("delay", "d"), ("transition", "s")):
                measures.append(TurnOff(f"{prefix}{phase.name}", related, phase.related_edge, "vforce#branch", self.vdd, before, start, end, part))
        label = f"{self.spec.label}: slew {slew:g} ns"
        limit = int(POINTS_PER_TMAX * line.stop / tmax) + POINTS_SPARE
        values = self.session.run(Point(label, tran(tmax, line.stop, tmax), limit, measures, self._commands(line, [LOAD_LOW] * self.copies)))
        self.transients += 1
        entry = {}
        for phase, _, _ in line.windows:
            if phase.measured:
                entry[phase.delay_table] = values[f"d{phase.name}"] / NS
                entry[phase.slew_table] = values[f"s{phase.name}"] / NS
        for load in loads:
            self.results[(slew, load)] = dict(entry)

    def _drive_instant(self, start, end):
        # A three-state driver is read while still on, just before the edge that turns it off
        if self.spec.timing_type == "three_state_disable":
            return start - 0.01 * NS
        return end * (1 - 1e-5)

    def simulate(self, slews, loads):
        for slew in slews:
            missing = [load for load in loads if (slew, load) not in self.results]
            if missing and self.spec.timing_type == "three_state_disable":
                self._disable(slew, missing)
                continue
            for start in range(0, len(missing), self.copies):
                self.transient(slew, missing[start : start + self.copies])

    def table(self, index_1, index_2, quantity):
        return [[self.results[(s, c)][quantity] for c in index_2] for s in index_1]


def _mids(axis):
    return [midpoint(low, high) for low, high in zip(axis, axis[1:])]


def interpolation_errors(bench, index_1, index_2, share=1.0):
    """Each simulated point off the grid, with its worst excess over the share of the bound."""
    tables = {q: bench.table(index_1, index_2, q) for q in bench.tables}
    grid = {(s, c) for s in index_1 for c in index_2}
    rows = []
    for (slew, load), measured in bench.results.items():
        if (slew, load) in grid or not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
            continue
        for quantity in bench.tables:
            table_value = bilinear(index_1, index_2, tables[quantity], slew, load)
            error = table_value - measured[quantity]
            bound = allowed(measured[quantity]) * share
            rows.append((abs(error) / bound, slew, load, quantity, table_value, measured[quantity]))
    return rows


def _neighbours(axis, value):
    below = [point for point in axis if point < value]
    above = [point for point in axis if point > value]
    return (below[-1], above[0]) if below and above else None


def split_axes(bench, index_1, index_2, slew, load, quantity, share):
    """Which axes to split at a point off the grid that the table misses: (slew, load).

    A point off the grid in both axes splits only the axis along which a straight line between the
    measured points beside it misses too, at its own load or slew. A miss that neither line shows,
    or one whose neighbours were not run, lies across both axes and splits both.
    """
    off_1, off_2 = slew not in index_1, load not in index_2
    if not (off_1 and off_2):
        return off_1, off_2
    measured = bench.results[(slew, load)][quantity]
    bound = allowed(measured) * share

    def misses(ends, at, values):
        if ends is None or None in values:
            return None
        (low, high), (value_low, value_high) = ends, values
        return abs(value_low + (value_high - value_low) * (at - low) / (high - low) - measured) > bound

    def value(point):
        entry = bench.results.get(point)
        return None if entry is None else entry[quantity]

    ends_1, ends_2 = _neighbours(index_1, slew), _neighbours(index_2, load)
    by_slew = misses(ends_1, slew, [value((end, load)) for end in ends_1] if ends_1 else None)
    by_load = misses(ends_2, load, [value((slew, end)) for end in ends_2] if ends_2 else None)
    if by_slew is None or by_load is None or not (by_slew or by_load):
        return True, True
    return by_slew, by_load


def refine(bench, index_1, index_2, log=print):
    """Adds index points until the table holds between points, or the rounds run out."""
    for round_number in range(1, ROUNDS + 1):
        mids_1, mids_2 = _mids(index_1), _mids(index_2)
        start = time.monotonic()
        before = bench.transients
        bench.simulate(sorted(set(index_1) | set(mids_1)), sorted(set(index_2) | set(mids_2)))
        rows = interpolation_errors(bench, index_1, index_2, REFINE_SHARE)
        failing = [row for row in rows if row[0] > 1]
        log(
            f"round {round_number}: {len(index_1)} slews x {len(index_2)} loads, "
            f"{bench.transients - before} transients in {time.monotonic() - start:.1f} s, "
            f"{len(failing)} of {len(rows)} points off the grid miss {REFINE_SHARE:.0%} of the bound"
        )
        if not failing:
            return index_1, index_2, round_number

        # A disable table is the same at every load, so only its slew axis is ever split
        split_1, split_2 = set(), set()
        loads_matter = bench.spec.timing_type != "three_state_disable"
        for _, slew, load, quantity, *_ in failing:
            by_slew, by_load = split_axes(bench, index_1, index_2, slew, load, quantity, REFINE_SHARE)
            if by_slew:
                split_1.add(slew)
            if by_load and loads_matter:
                split_2.add(load)
        index_1 = sorted(set(index_1) | split_1)
        index_2 = sorted(set(index_2) | split_2)
    # Simulate the last midpoints so that the misses are measured, not guessed
    bench.simulate(sorted(set(index_1) | set(_mids(index_1))), sorted(set(index_2) | set(_mids(index_2))))
    return index_1, index_2, ROUNDS + 1


def characterise_arc(bench, log=print):
    bench.drive_resistance()
    index_1 = geometric(SLEW_LOW, SLEW_HIGH, GRID_POINTS)
    index_2 = bench.load_index()
    log(f"{bench.spec.label}: drive resistance {bench.resistance:.0f} ohm, loads {index_2[0]:g} to {index_2[-1]:g} pF")
    index_1, index_2, rounds = refine(bench, index_1, index_2, log)

    tables = {q: bench.table(index_1, index_2, q) for q in bench.tables}
    rows = interpolation_errors(bench, index_1, index_2)
    misses = [(quantity, slew, load, table_value, measured) for ratio, slew, load, quantity, table_value, measured in rows if ratio > 1]
    return ArcTables(bench.spec, index_1, index_2, tables, worst_by_quantity(rows), misses, rounds, bench.transients)


def worst_by_quantity(rows):
    """The row of largest error share for each table."""
    worst = {}
    for ratio, slew, load, quantity, table_value, measured in rows:
        if quantity not in worst or ratio > worst[quantity][0]:
            worst[quantity] = (ratio, slew, load, table_value, measured)
    return worst


def as_arrays(result):
    return {q: np.asarray(t) for q, t in result.tables.items()}
