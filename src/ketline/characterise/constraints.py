# Constraint searches
import math
from dataclasses import dataclass, field

from ..spice.measure import Delay, Sample
from ..spice.session import Point, tran
from . import stimulus as stimuli
from .bench import Bench

NS = 1e-9
PF = 1e-12

# Slew index of the constraint tables (ns), and the fixed output load (pF)
SLEWS = (0.01, 0.5, 1.5)
LOAD = 0.005

# Search: offsets in ns, copies a transient, transients a point
SPAN = (-1.5, 2.0)
PULSE_SPAN = (0.01, 3.0)
COPIES = 8
ROUNDS = 3
# A neighbouring grid point's value narrows the span, so fewer rounds reach the same step
NEAR = 0.2
NEAR_ROUNDS = 2
REFERENCE_OFFSET = 2.5
PULSE_REFERENCE = 3.5
# The sweep of a single point: a narrower span and one more round, for a step of 0.24 ps
SWEEP_SPAN = (-0.6, 0.6)
SWEEP_ROUNDS = 4

# A point passes when the output reaches its new level no more than this much later than the reference
DEGRADE = 0.10
SETTLED_SHARE = 0.1

# Times of the sequence
T_RELEASE = 0.1 * NS
T_LOAD_RISE = 0.3 * NS
T_LOAD_FALL = 0.8 * NS
T_RESTORE = 0.9 * NS
T_EVENT = 4.8 * NS
T_END = 9.1 * NS
# A pulse starts at the event, so the widest one needs a longer run
T_END_PULSE = 10.3 * NS
SIDE_RAMP = stimuli.SIDE_RAMP
TMAX = 20e-12
POINTS_SPARE = 5000

KINDS = ("setup", "hold", "recovery", "removal", "pulse")


class ConstraintError(Exception):
    pass


class _OutsideSpan(Exception):
    pass


@dataclass(frozen=True)
class Search:
    """One constraint table: its Liberty type, pins and edges, and what a pass looks like."""

    kind: str
    timing_type: str
    table: str
    related: str
    constrained: str
    # Output level before the event and the level it must reach, or keep
    start_q: int
    final_q: int
    # The constrained pin's edge: rise or fall
    edge: str


@dataclass
class FlopPins:
    clock: str
    data: str
    clear: str
    clear_level: int
    output: str


@dataclass
class SearchResult:
    search: Search
    index_1: list
    index_2: list
    values: list
    notes: list = field(default_factory=list)
    transients: int = 0


def searches(pins):
    """Every constraint table of a rising-edge flip-flop with an asynchronous clear."""
    release = "rise" if pins.clear_level == 0 else "fall"
    assert_edge = "fall" if release == "rise" else "rise"
    return [
        Search("setup", "setup_rising", "rise_constraint", pins.clock, pins.data, 0, 1, "rise"),
        Search("setup", "setup_rising", "fall_constraint", pins.clock, pins.data, 1, 0, "fall"),
        Search("hold", "hold_rising", "rise_constraint", pins.clock, pins.data, 1, 0, "rise"),
        Search("hold", "hold_rising", "fall_constraint", pins.clock, pins.data, 0, 1, "fall"),
        Search("recovery", "recovery_rising", "rise_constraint", pins.clock, pins.clear, 0, 1, release),
        Search("removal", "removal_rising", "rise_constraint", pins.clock, pins.clear, 0, 0, release),
        Search("pulse", "min_pulse_width", "rise_constraint", pins.clock, pins.clock, 0, 1, "rise"),
        Search("pulse", "min_pulse_width", "fall_constraint", pins.clock, pins.clock, 0, 1, "fall"),
        Search("pulse", "min_pulse_width", "fall_constraint" if assert_edge == "fall" else "rise_constraint", pins.clear, pins.clear, 1, 0, assert_edge),
    ]


class _Wave:
    def __init__(self, level, vdd):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]

    def move(self, at, level, duration=SIDE_RAMP):
        current = self.points[-1][1]
        target = level * self.vdd
        if abs(current - target) < 1e-12:
            return self
        if at <= self.points[-1][0]:
            raise ConstraintError(f"waveform events out of order at {at:.4g} s")
        self.points += [(at, current), (at + duration, target)]
        return self

    def edge(self, middle, level, slew):
        # Ramp so that the 50 % point falls at `middle`
        duration = slew / 0.6 * NS
        return self.move(middle - duration / 2, level, duration)

    def pulse(self, first, width, slew):
        """A pulse to the other level whose 50 % points lie at `first` and `first + width`.

        A pulse narrower than its ramp becomes a triangle that still crosses 50 % at both times,
        so a narrow pulse at a slow slew keeps its width instead of being stretched to a full swing.
        """
        duration = slew / 0.6 * NS
        base = self.points[-1][1]
        top = self.vdd - base
        if width > duration:
            return self.move(first - duration / 2, 1 if top else 0, duration).move(first + width - duration / 2, 1 if base else 0, duration)
        if first - duration / 2 <= self.points[-1][0]:
            raise ConstraintError(f"waveform events out of order at {first - duration / 2:.4g} s")
        peak = base + (top - base) * (0.5 + width / (2 * duration))
        self.points += [(first - duration / 2, base), (first + width / 2, peak), (first + width + duration / 2, base)]
        return self

    def close(self):
        self.points.append((T_END_PULSE * 2, self.points[-1][1]))
        return self.points


def waveforms(search, pins, offset, related_slew, constrained_slew, vdd):
    """Each driven pin's points for one copy; `offset` is the constraint under test, in ns."""
    released = 1 - pins.clear_level
    clock = _Wave(0, vdd)
    clear = _Wave(pins.clear_level, vdd)
    if search.kind in ("recovery", "removal"):
        # The clear holds Q low with D high from the operating point on. A clear that was released and
        # asserted again 4 ns before the event left the latches short of their settled state, and moved
        # the ff_n40 removal 15 to 30 ps below what a run from the operating point gives
        data = _Wave(1, vdd)
    else:
        # Release the clear, and load the starting level with one clock pulse
        data = _Wave(1 - search.start_q, vdd)
        clear.move(T_RELEASE, released)
        data.move(T_RELEASE, search.start_q)
        if search.kind == "pulse" and search.constrained == pins.clear:
            data.move(T_RESTORE, 1)
        if search.start_q == 1 or search.kind == "pulse" and search.constrained == pins.clear:
            clock.move(T_LOAD_RISE, 1).move(T_LOAD_FALL, 0)

    event = T_EVENT
    shift = offset * NS
    if search.kind == "setup":
        data.edge(event - shift, 1 if search.edge == "rise" else 0, constrained_slew)
        clock.edge(event, 1, related_slew)
    elif search.kind == "hold":
        # The old level is the one to capture; the data moves to the other level `offset` after the clock
        data.move(T_RESTORE, 1 - (1 if search.edge == "rise" else 0))
        clock.edge(event, 1, related_slew)
        data.edge(event + shift, 1 if search.edge == "rise" else 0, constrained_slew)
    elif search.kind == "recovery":
        clear.edge(event - shift, released, constrained_slew)
        clock.edge(event, 1, related_slew)
    elif search.kind == "removal":
        clock.edge(event, 1, related_slew)
        clear.edge(event + shift, released, constrained_slew)
    elif search.constrained == pins.clock and search.edge == "rise":
        data.move(T_RESTORE, 1)
        clock.pulse(event, shift, related_slew)
    elif search.constrained == pins.clock:
        # A low pulse: the clock starts high and its rising edge after the pulse captures the data
        clock = _Wave(1, vdd)
        data.move(T_RESTORE, 1)
        clock.pulse(event - shift, shift, related_slew)
    else:
        clear.pulse(event, shift, related_slew)
    return {pins.clock: clock.close(), pins.data: data.close(), pins.clear: clear.close()}


def predict(rows, row):
    """A guess at the next grid point from those found, to narrow its search; None for the first."""
    i, j = len(rows), len(row)
    if i == 0:
        if j == 0:
            return None
        return row[0] if j == 1 else 2 * row[j - 1] - row[j - 2]
    above = rows[i - 1][j]
    # Carry the step between rows over from the neighbour on the left
    return above + (row[j - 1] - rows[i - 1][j - 1]) if j > 0 else above


class ConstraintBench(Bench):
    """Copies of a flip-flop, each with its own waveforms, so that one transient tries several offsets."""

    def __init__(self, cell, pins, corner, models, workdir, cache, log=print):
        self.cell = cell
        self.pins = pins
        self.corner = corner
        self.vdd = corner.vdd
        self.log = log
        self.copies = COPIES + 1
        self.transients = 0
        driven = [pins.clock, pins.data, pins.clear]
        sources = []
        lines = []
        for k in range(self.copies):
            nets = {}
            for pin in driven:
                sources.append(f"v_{pin.lower()}{k} n_{pin.lower()}{k} 0 pwl(0 0 1 0)")
                nets[pin] = f"n_{pin.lower()}{k}"
            nets[pins.output] = f"y{k}"
            for output in cell.outputs:
                nets.setdefault(output, f"o{k}_{output.lower()}")
            lines.append(cell.instance(str(k), nets))
            lines.append(f"cload{k} y{k} 0 {LOAD * PF:.6g}")
        saves = [f"v(y{k})" for k in range(self.copies)]
        saves += [f"v(n_{pin.lower()}{k})" for k in range(self.copies) for pin in driven]
        values = {"sources": "\n".join(sources), "copies": "\n".join(lines), "saves": " ".join(saves)}
        self.open_deck("constraint", cell, corner, models, workdir, cache, values, {"bench": "constraints"})

    def trial(self, search, offsets, related_slew, constrained_slew):
        """Runs one transient; returns (passes, delays) for each offset, the last copy being the reference."""
        reference = PULSE_REFERENCE if search.kind == "pulse" else REFERENCE_OFFSET
        end = T_END_PULSE if search.kind == "pulse" else T_END
        offsets = list(offsets) + [reference]
        commands = []
        for k, offset in enumerate(offsets):
            for pin, points in waveforms(search, self.pins, offset, related_slew, constrained_slew, self.vdd).items():
                commands.append(f"alter @v_{pin.lower()}{k}[pwl] = {stimuli.pwl(points)}")

        # Time each copy from its own trigger edge to the output's move
        trigger_pin = search.related if search.kind != "pulse" else search.constrained
        trigger_edge = "rise"
        if search.kind == "pulse" and search.constrained == self.pins.clear:
            trigger_edge = "fall" if self.pins.clear_level == 0 else "rise"
        output_edge = "rise" if search.final_q == 1 else "fall"
        start = T_EVENT - 3 * NS
        measures = []
        for k in range(len(offsets)):
            if search.start_q != search.final_q:
                measures.append(
                    Delay(f"d{k}", f"n_{trigger_pin.lower()}{k}", trigger_edge, f"y{k}", output_edge, self.vdd, start, end, required=False)
                )
            measures.append(Sample(f"q{k}", f"y{k}", end * (1 - 1e-5)))
        label = f"{search.kind} {search.table} of {search.constrained}, slews {related_slew:g}/{constrained_slew:g} ns, offsets {offsets[0]:+.4f} to {offsets[-2]:+.4f} ns"
        limit = int(4 * end / TMAX) + POINTS_SPARE
        values = self.session.run(Point(label, tran(TMAX, end, TMAX), limit, measures, commands))
        self.transients += 1

        reference = values.get(f"d{len(offsets) - 1}")
        final_ok = [abs(values[f"q{k}"] - search.final_q * self.vdd) <= SETTLED_SHARE * self.vdd for k in range(len(offsets))]
        if not final_ok[-1] or (reference is not None and not math.isfinite(reference)):
            raise ConstraintError(f"{self.cell.name} {label}: the reference copy at {reference} ns does not work")
        passes = []
        for k in range(len(offsets) - 1):
            if search.start_q == search.final_q:
                passes.append(final_ok[k])
            else:
                delay = values[f"d{k}"]
                passes.append(final_ok[k] and math.isfinite(delay) and delay <= (1 + DEGRADE) * reference)
        # Whether each copy ends at its new level, whatever its delay, for the sweep
        self.captured = final_ok[:-1]
        return passes, reference

    def search(self, search, related_slew, constrained_slew, near=None):
        """The smallest offset at and above which every copy works, narrowed over a fixed count of rounds."""
        if near is not None:
            floor = PULSE_SPAN[0] if search.kind == "pulse" else near - NEAR
            try:
                return self._search(search, related_slew, constrained_slew, max(near - NEAR, floor), near + NEAR, NEAR_ROUNDS, narrow=True)
            except _OutsideSpan:
                pass
        low, high = PULSE_SPAN if search.kind == "pulse" else SPAN
        return self._search(search, related_slew, constrained_slew, low, high, ROUNDS)

    def sweep(self, search, related_slew, constrained_slew):
        """Two boundaries of one point on a fine step: where Q first ends at its new level, and where it also meets the delay criterion."""
        low, high = SWEEP_SPAN
        captured, _ = self._search(search, related_slew, constrained_slew, low, high, SWEEP_ROUNDS, verdict="captured")
        works, _ = self._search(search, related_slew, constrained_slew, low, high, SWEEP_ROUNDS)
        return captured, works

    def _search(self, search, related_slew, constrained_slew, low, high, rounds, narrow=False, verdict="passes"):
        notes = []
        for round_number in range(rounds):
            # The first round spans the ends; later ones lie strictly between the last failing and the first
            # working offset, since a point on the boundary can flip between transients whose other copies
            # set other time steps
            if round_number == 0:
                offsets = [low + (high - low) * k / (COPIES - 1) for k in range(COPIES)]
            else:
                offsets = [low + (high - low) * k / (COPIES + 1) for k in range(1, COPIES + 1)]
            passes, _ = self.trial(search, offsets, related_slew, constrained_slew)
            if verdict == "captured":
                passes = list(self.captured)
            if round_number == 0:
                if narrow and (not passes[-1] or passes[0]):
                    raise _OutsideSpan()
                if not passes[-1]:
                    raise ConstraintError(
                        f"{self.cell.name} {search.kind} {search.table}: no offset up to {high:+.4f} ns works "
                        f"at slews {related_slew:g}/{constrained_slew:g} ns"
                    )
                if passes[0]:
                    raise ConstraintError(
                        f"{self.cell.name} {search.kind} {search.table}: every offset down to {low:+.4f} ns works "
                        f"at slews {related_slew:g}/{constrained_slew:g} ns, so the search span holds no failing point"
                    )
            else:
                offsets.append(high)
                passes.append(True)
            first = len(passes) - 1
            while first > 0 and passes[first - 1]:
                first -= 1
            if any(passes[:first]):
                notes.append(f"works at some offsets below {offsets[first]:+.4f} ns and not between")
            low, high = (offsets[first - 1] if first > 0 else low), offsets[first]
        return high, notes

    def table(self, search, log=print):
        """The constraint table over the slew index: two dimensions, or one for a pulse width."""
        transients = self.transients
        notes = []
        if search.kind == "pulse":
            values = []
            for slew in SLEWS:
                value, found = self.search(search, slew, slew, values[-1] if values else None)
                values.append(value)
                notes += found
            result = SearchResult(search, list(SLEWS), None, values, notes)
        else:
            values = []
            for related_slew in SLEWS:
                row = []
                for constrained_slew in SLEWS:
                    value, found = self.search(search, related_slew, constrained_slew, predict(values, row))
                    row.append(value)
                    notes += found
                values.append(row)
            result = SearchResult(search, list(SLEWS), list(SLEWS), values, notes)
        result.transients = self.transients - transients
        log(f"{search.kind} {search.table} of {search.constrained}: {result.transients} transients, values {values}")
        return result
