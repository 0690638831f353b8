# Waveform measurements
from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


def crossing(time, wave, level, edge, start=None, stop=None):
    """First time in [start, stop] at which `wave` crosses `level` going `edge`, or None."""
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("the waveform and its time axis differ in length or are too short")
    lo = 0 if start is None else max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    hi = time.size if stop is None else min(int(np.searchsorted(time, stop, side="right")) + 1, time.size)
    t = time[lo:hi]
    v = wave[lo:hi] - level
    if edge == "rise":
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    for index in hits:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        at = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if (start is None or at >= start) and (stop is None or at <= stop):
            return float(at)
    return None


def last_crossing(time, wave, level, edge, start=None, stop=None):
    """Last time in [start, stop] at which `wave` crosses `level` going `edge`, or None."""
    found = None
    at = start
    while True:
        hit = crossing(time, wave, level, edge, at, stop)
        if hit is None:
            return found
        found = hit
        # Step just past the crossing to look for a later one
        at = np.nextafter(hit, np.inf)


def integral(time, wave, start, stop):
    """Trapezoidal integral of `wave` over [start, stop], with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    # Allow for the last time point landing a rounding error short of the stop time
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(w, t))


@dataclass(frozen=True)
class Delay:
    """From `trigger` crossing its threshold to `target` crossing its own, within a window."""

    name: str
    trigger: str
    trigger_edge: str
    target: str
    target_edge: str
    swing: float
    start: float
    stop: float
    trigger_level: float = 0.5
    target_level: float = 0.5
    # A search expects some points to fail: there a missing target crossing gives NaN
    required: bool = True

    def evaluate(self, vectors):
        time = vectors["time"]
        t_in = crossing(time, vectors[self.trigger], self.trigger_level * self.swing, self.trigger_edge, self.start, self.stop)
        t_out = crossing(time, vectors[self.target], self.target_level * self.swing, self.target_edge, self.start, self.stop)
        if t_out is None and t_in is not None and not self.required:
            return float("nan")
        if t_in is None:
            raise MeasureError(f"{self.name}: {self.trigger} never crosses {self.trigger_level:.0%} ({self.trigger_edge}) in its window")
        if t_out is None:
            raise MeasureError(f"{self.name}: {self.target} never crosses {self.target_level:.0%} ({self.target_edge}) in its window")
        return t_out - t_in


@dataclass(frozen=True)
class Slew:
    """Time between the lower and upper thresholds of one edge of `node`."""

    name: str
    node: str
    edge: str
    swing: float
    start: float
    stop: float
    lower: float = 0.2
    upper: float = 0.8

    def evaluate(self, vectors):
        time = vectors["time"]
        wave = vectors[self.node]
        first, second = (self.lower, self.upper) if self.edge == "rise" else (self.upper, self.lower)
        t_first = crossing(time, wave, first * self.swing, self.edge, self.start, self.stop)
        t_second = crossing(time, wave, second * self.swing, self.edge, t_first, self.stop) if t_first is not None else None
        if t_first is None or t_second is None:
            raise MeasureError(f"{self.name}: {self.node} does not pass {self.lower:.0%} to {self.upper:.0%} ({self.edge}) in its window")
        return t_second - t_first


@dataclass(frozen=True)
class Settled:
    """Raises unless `node` sits within `tolerance` of `level` at time `at`; returns the value."""

    name: str
    node: str
    level: float
    tolerance: float
    at: float

    def evaluate(self, vectors):
        value = float(np.interp(self.at, vectors["time"], vectors[self.node]))
        if vectors["time"][-1] < self.at * (1 - 1e-6):
            raise MeasureError(f"{self.name}: the run ended at {vectors['time'][-1]:.4g} s, before {self.at:.4g} s")
        if abs(value - self.level) > self.tolerance:
            raise MeasureError(
                f"{self.name}: {self.node} is {value:.4g} V at {self.at:.4g} s and never reaches its final level "
                f"{self.level:.4g} V (within {self.tolerance:.3g} V)"
            )
        return value


@dataclass(frozen=True)
class Charge:
    """Integral of a branch current over a window, in coulombs."""

    name: str
    current: str
    start: float
    stop: float

    def evaluate(self, vectors):
        return integral(vectors["time"], vectors[self.current], self.start, self.stop)


@dataclass(frozen=True)
class TurnOff:
    """How long a driver's current takes to die once its control pin switches.

    The current is read at `before`, when the driver is on and settled. `part` "delay" runs from
    the trigger's threshold to the current falling to `low` of that value, and "transition" from
    `high` of it to `low` of it. Each is the last such crossing in the window, after which the
    driver stays off: a current that dips and recovers as the gate couples back is not yet off.
    """

    name: str
    trigger: str
    trigger_edge: str
    current: str
    swing: float
    before: float
    start: float
    stop: float
    part: str = "delay"
    low: float = 0.1
    high: float = 0.9

    def evaluate(self, vectors):
        time = vectors["time"]
        wave = np.asarray(vectors[self.current], dtype=float)
        on = float(np.interp(self.before, time, wave))
        if on == 0:
            raise MeasureError(f"{self.name}: {self.current} carries no current at {self.before:.6g} s")
        # Work on the current's size in the direction it flowed while on
        size = wave / on
        t_low = last_crossing(time, size, self.low, "fall", self.start, self.stop)
        if t_low is None:
            raise MeasureError(f"{self.name}: {self.current} never falls to {self.low:.0%} of its on value in its window")
        if self.part == "delay":
            t_in = crossing(time, vectors[self.trigger], 0.5 * self.swing, self.trigger_edge, self.start, self.stop)
            if t_in is None:
                raise MeasureError(f"{self.name}: {self.trigger} never crosses 50% ({self.trigger_edge}) in its window")
            return t_low - t_in
        t_high = last_crossing(time, size, self.high, "fall", self.start, t_low)
        if t_high is None:
            raise MeasureError(f"{self.name}: {self.current} never falls to {self.high:.0%} of its on value in its window")
        return t_low - t_high


@dataclass(frozen=True)
class Sample:
    """The value of a vector at one time, interpolated between time points."""

    name: str
    vector: str
    at: float

    def evaluate(self, vectors):
        time = vectors["time"]
        if not time[0] <= self.at <= time[-1]:
            raise MeasureError(f"{self.name}: {self.at:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
        return float(np.interp(self.at, time, vectors[self.vector]))


@dataclass(frozen=True)
class Value:
    """The last value of a vector, for an operating point."""

    name: str
    vector: str

    def evaluate(self, vectors):
        data = vectors[self.vector]
        if len(data) == 0 or not np.isfinite(data[-1]):
            raise MeasureError(f"{self.name}: {self.vector} holds no finite value")
        return float(data[-1])


def wavefront(time, wave, initial, edge, leave, start=0.0):
    """The instant `wave` first moves `leave` volts from `initial` in the edge's direction after `start`."""
    sign = 1 if edge == "rise" else -1
    found = crossing(time, wave, initial + sign * leave, edge, start)
    if found is None:
        raise MeasureError(f"the near end never leaves {initial:.4g} V by {leave:.3g} V ({edge})")
    return found


def plateaus(time, wave, t0, td, count):
    """`wave` three quarters into each round trip, at t0 + (2k - 0.5) T_D, k = 1 to `count`."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise MeasureError("the waveform and its time axis differ in length or are too short")
    samples = [t0 + (2 * k - 0.5) * td for k in range(1, count + 1)]
    if samples[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before plateau {count} at {samples[-1]:.4g} s")
    return [float(value) for value in np.interp(samples, time, wave)]


@dataclass(frozen=True)
class Plateaus:
    """The near end of a line three quarters into each round trip, timed from its own first wavefront.

    The wavefront is the first time after `start` that `node` moves `leave` volts from `initial` in
    the edge's direction; plateau k is read at t0 + (2k - 0.5) T_D. The end of each window is avoided,
    since the returning edge is preceded there by the reflected Miller dip of the input edge. Returns
    t0 and then the level of each plateau.
    """

    name: str
    node: str
    initial: float
    edge: str
    leave: float
    td: float
    count: int
    start: float = 0.0

    def evaluate(self, vectors):
        try:
            t0 = wavefront(vectors["time"], vectors[self.node], self.initial, self.edge, self.leave, self.start)
            return [t0] + plateaus(vectors["time"], vectors[self.node], t0, self.td, self.count)
        except MeasureError as error:
            raise MeasureError(f"{self.name}: {self.node}: {error}") from None


@dataclass(frozen=True)
class Trace:
    """A whole vector, such as a DC sweep's current, as a list."""

    name: str
    vector: str

    def evaluate(self, vectors):
        data = np.asarray(vectors[self.vector], dtype=float)
        if data.size == 0:
            raise MeasureError(f"{self.name}: {self.vector} holds no point")
        return [float(value) for value in data]


@dataclass(frozen=True)
class Span:
    """A vector's lowest and highest value over the whole run."""

    name: str
    vector: str

    def evaluate(self, vectors):
        data = np.asarray(vectors[self.vector], dtype=float)
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise MeasureError(f"{self.name}: {self.vector} holds no point, or a value that is not a number")
        return [float(data.min()), float(data.max())]


def vectors_needed(measures):
    names = set()
    for measure in measures:
        if not isinstance(measure, (Value, Trace, Span)):
            names.add("time")
        for attribute in ("trigger", "target", "node", "current", "vector"):
            value = getattr(measure, attribute, None)
            if value:
                names.add(value)
    return sorted(names)
