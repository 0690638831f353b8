# Combinational arc characterisation
import math
import time
from dataclasses import dataclass, field

import numpy as np

from ..spice.deck import render
from ..spice.measure import Delay, Settled, Slew, Value
from ..spice.session import Point, Session, tran
from .table import allowed, bilinear, geometric, midpoint

NS = 1e-9
PF = 1e-12

# Index range: slews in ns (20 to 80 %), loads in pF
SLEW_LOW, SLEW_HIGH = 0.01, 1.5
LOAD_LOW = 0.0005
OUTPUT_SLEW_HIGH = 1.5
GRID_POINTS = 7

# Run lengths and bounds
LEAD = 0.1 * NS
FLOOR = 0.5 * NS
SETTLE_RC = 6
SETTLED_SHARE = 0.01
TMAX_PER_RAMP = 10
TMAX_PER_WINDOW = 500
POINTS_PER_TMAX = 4
POINTS_SPARE = 5000

# Interpolation between grid points may use this share of the arcs bound (5 % or 2 ps)
REFINE_SHARE = 0.6
ROUNDS = 4

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ramp(slew):
    # A straight ramp whose 20 to 80 % time is the index slew
    return slew / 0.6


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


class ArcBench:
    """One arc of one cell at one corner: a copy of the cell for each load in one transient."""

    def __init__(self, cell, spec, corner, models, workdir, cache, copies=13, log=print):
        self.cell = cell
        self.spec = spec
        self.corner = corner
        self.copies = copies
        self.log = log
        self.vdd = corner.vdd
        self.results = {}
        self.transients = 0

        nets = {pin: ("high" if value else "low") for pin, value in spec.side.items()}
        copy_lines = []
        for k in range(copies):
            connection = dict(nets, **{spec.related: "drv", spec.output: f"y{k}"})
            for output in cell.outputs:
                connection.setdefault(output, f"o{k}_{output.lower()}")
            copy_lines.append(cell.instance(str(k), connection))
            copy_lines.append(f"cload{k} y{k} 0 1f")
        driver = dict(nets, **{spec.related: "hold", spec.output: "forced"})
        for output in cell.outputs:
            driver.setdefault(output, f"od_{output.lower()}")
        saves = " ".join(["v(drv)"] + [f"v(y{k})" for k in range(copies)] + ["i(vforce)"])

        deck = render(
            "comb_arc",
            {
                "cell": cell.name,
                "related": f"{spec.related} to {spec.output}",
                "corner": corner.name,
                "models": models,
                "process": corner.process,
                "netlist": cell.netlist.resolve(),
                "temp": corner.temp,
                "vdd": self.vdd,
                "half": self.vdd / 2,
                "copies": "\n".join(copy_lines),
                "driver": cell.instance("drv", driver),
                "saves": saves,
            },
            {"cell": cell.name, "arc": spec.label, "corner": corner.name},
        )
        self.session = Session(deck, workdir, cache)

    def __enter__(self):
        self.session.open()
        return self

    def __exit__(self, *exc):
        self.session.close()

    # Drive resistance from a DC run with the output held at half supply
    def drive_resistance(self):
        resistances = []
        for level in (0.0, self.vdd):
            values = self.session.run(
                Point(
                    f"dc {self.spec.related}={level:g} V",
                    "op",
                    10,
                    [Value("current", "vforce#branch")],
                    [f"alter vhold dc = {level}"],
                )
            )
            current = abs(values["current"])
            if current <= 0:
                raise RuntimeError(f"{self.cell.name}: no drive current with {self.spec.related} at {level} V")
            resistances.append(self.vdd / 2 / current)
        self.resistance = max(resistances)
        return self.resistance

    def load_index(self):
        # The largest load gives an output slew near the library's limit
        high = OUTPUT_SLEW_HIGH * NS / (math.log(4) * self.resistance) / PF
        return geometric(LOAD_LOW, float(f"{high:.2g}"), GRID_POINTS)

    def transient(self, slew, loads):
        """Both edges of the related pin at one slew, each copy loaded with one of `loads` (pF)."""
        loads = list(loads) + [loads[-1]] * (self.copies - len(loads))
        t_ramp = ramp(slew) * NS
        window = t_ramp + FLOOR + SETTLE_RC * self.resistance * max(loads) * PF
        t_rise = LEAD
        t_fall = t_rise + window
        stop = t_fall + window
        tmax = max(t_ramp / TMAX_PER_RAMP, window / TMAX_PER_WINDOW)
        drive = [0, 0, t_rise, 0, t_rise + t_ramp, self.vdd, t_fall, self.vdd, t_fall + t_ramp, 0, stop * 2, 0]
        commands = ["alter @vdrv[pwl] = [ " + " ".join(f"{value:.12g}" for value in drive) + " ]"]
        commands += [f"alter cload{k} = {load * PF:.6g}" for k, load in enumerate(loads)]

        rise_out = "rise" if self.spec.sense == "positive_unate" else "fall"
        fall_out = "fall" if rise_out == "rise" else "rise"
        measures = []
        for k in range(self.copies):
            node = f"y{k}"
            for name, in_edge, out_edge, start, end in (
                ("r", "rise", rise_out, t_rise, t_fall),
                ("f", "fall", fall_out, t_fall, stop),
            ):
                measures.append(Delay(f"d{name}{k}", "drv", in_edge, node, out_edge, self.vdd, start, end))
                measures.append(Slew(f"s{name}{k}", node, out_edge, self.vdd, start, end))
                final = self.vdd if out_edge == "rise" else 0.0
                measures.append(Settled(f"e{name}{k}", node, final, SETTLED_SHARE * self.vdd, end * (1 - 1e-5)))

        limit = int(POINTS_PER_TMAX * stop / tmax) + POINTS_SPARE
        label = f"slew {slew:g} ns, loads {loads[0]:g} to {loads[-1]:g} pF"
        values = self.session.run(Point(label, tran(tmax, stop, tmax), limit, measures, commands))
        self.transients += 1

        for k, load in enumerate(loads):
            delays = {"r": values[f"dr{k}"] / NS, "f": values[f"df{k}"] / NS}
            slews = {"r": values[f"sr{k}"] / NS, "f": values[f"sf{k}"] / NS}
            # The output edge decides the table: an inverting arc rises on the falling input
            entry = {}
            for name, out_edge in (("r", rise_out), ("f", fall_out)):
                entry["cell_rise" if out_edge == "rise" else "cell_fall"] = delays[name]
                entry["rise_transition" if out_edge == "rise" else "fall_transition"] = slews[name]
            self.results[(slew, load)] = entry

    def simulate(self, slews, loads):
        for slew in slews:
            missing = [load for load in loads if (slew, load) not in self.results]
            for start in range(0, len(missing), self.copies):
                self.transient(slew, missing[start : start + self.copies])

    def table(self, index_1, index_2, quantity):
        return [[self.results[(s, c)][quantity] for c in index_2] for s in index_1]


def _mids(axis):
    return [midpoint(low, high) for low, high in zip(axis, axis[1:])]


def interpolation_errors(bench, index_1, index_2, share=1.0):
    """Each simulated point off the grid, with its worst excess over the share of the bound."""
    tables = {q: bench.table(index_1, index_2, q) for q in QUANTITIES}
    grid = {(s, c) for s in index_1 for c in index_2}
    rows = []
    for (slew, load), measured in bench.results.items():
        if (slew, load) in grid or not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
            continue
        for quantity in QUANTITIES:
            table_value = bilinear(index_1, index_2, tables[quantity], slew, load)
            error = table_value - measured[quantity]
            bound = allowed(measured[quantity]) * share
            rows.append((abs(error) / bound, slew, load, quantity, table_value, measured[quantity]))
    return rows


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

        split_1, split_2 = set(), set()
        for _, slew, load, *_ in failing:
            on_1, on_2 = slew in index_1, load in index_2
            if not on_1:
                split_1.add(slew)
            if not on_2:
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

    tables = {q: bench.table(index_1, index_2, q) for q in QUANTITIES}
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
