# Staircase and crossing figures against ngspice
import numpy as np

from ..spice.measure import MeasureError, crossing
from . import staircase as model

# The near end counts as leaving a level at LEAVE_SHARE of VDDIO; a step smaller than STEP_SHARE of
# VDDIO has no time of its own and is not timed
LEAVE_SHARE = 0.02
STEP_SHARE = 0.05
# Limits: a share of the reference, or the floor in seconds where that is larger
LEVEL_LIMIT_PCT = 5.0
TIME_SHARE = 0.05
TIME_FLOOR = 2e-12
# The lumped curve is compared where the plateau is at most this share of VDDIO
CROSSING_CEILING = 0.9


def time_limit(reference):
    """5 % of a time or 2 ps, whichever is larger."""
    return max(TIME_SHARE * abs(reference), TIME_FLOOR)


def time_error_of_limit(measured, predicted):
    """A time's error as a share of its limit; above 1 is a miss."""
    return abs(predicted - measured) / time_limit(measured)


def level_error_pct(measured, predicted):
    """A plateau's error in per cent of the ngspice swing."""
    if not abs(measured) > 0:
        raise MeasureError(f"a plateau of {measured!r} V has no error in per cent")
    return abs(predicted - measured) / abs(measured) * 100


def wavefront(time, wave, initial, edge, leave, start=0.0):
    """The instant the near end first moves `leave` volts from `initial` in the edge's direction."""
    sign = 1 if edge == "rise" else -1
    found = crossing(time, wave, initial + sign * leave, edge, start)
    if found is None:
        raise MeasureError(f"the near end never leaves {initial:.4g} V by {leave:.3g} V ({edge})")
    return found


def plateaus(time, wave, t0, td, count):
    """The near end three quarters into each round trip, at t0 + (2k - 0.5) T_D, k = 1 to `count`."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise MeasureError("the waveform and its time axis differ in length or are too short")
    samples = [t0 + (2 * k - 0.5) * td for k in range(1, count + 1)]
    if samples[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before plateau {count} at {samples[-1]:.4g} s")
    return [float(value) for value in np.interp(samples, time, wave)]


def _timed(previous, level, vddio):
    return abs(level - previous) >= STEP_SHARE * vddio


def step_times(time, wave, t0, initial, levels, td, vddio):
    """When the near end leaves each plateau for the next, from t0; steps 2 to len(levels).

    Step k is sought from the sample of plateau k - 1 to that of plateau k, so the reflected Miller
    dip ahead of it, which moves the other way, is passed over. A step smaller than STEP_SHARE of
    VDDIO gives None.
    """
    found = []
    levels = [initial] + list(levels)
    for k in range(2, len(levels)):
        previous, level = levels[k - 1], levels[k]
        if not _timed(previous, level, vddio):
            found.append(None)
            continue
        sign = 1 if level > previous else -1
        begin, end = t0 + (2 * k - 2.5) * td, t0 + (2 * k - 0.5) * td
        at = crossing(time, wave, previous + sign * LEAVE_SHARE * vddio, "rise" if sign > 0 else "fall", begin, end)
        if at is None:
            raise MeasureError(f"the near end never leaves plateau {k - 1} at {previous:.4g} V for step {k}")
        found.append(at - t0)
    return found


def model_step_times(drive, z0, td, tau, steps):
    """When the model's steps 2 onward leave their plateau, from the model's own first wavefront.

    Each step is the returning copy of V0(t) of eq. (5), scaled to its own height and 2 (k - 1) T_D
    later, so it leaves its plateau by LEAVE_SHARE of VDDIO where V0 reaches that share of its height.
    A model whose first wave never leaves its level by that much times no step.
    """
    leave = LEAVE_SHARE * drive.vdd
    first = steps[0].wave
    if first <= leave:
        return [None] * (len(steps) - 1)
    t0 = model.first_crossing(drive, z0, tau, leave / first)
    found = []
    previous = steps[0].level
    for step in steps[1:]:
        height = abs(step.level - previous)
        if _timed(previous, step.level, drive.vdd):
            found.append(2 * (step.k - 1) * td + model.first_crossing(drive, z0, tau, leave / height) - t0)
        else:
            found.append(None)
        previous = step.level
    return found


def half_times(time, wave, t0, initial, levels, td, vddio):
    """When the near end passes halfway through each step, from t0; steps 1 to len(levels)."""
    found = []
    levels = [initial] + list(levels)
    for k in range(1, len(levels)):
        previous, level = levels[k - 1], levels[k]
        if not _timed(previous, level, vddio):
            found.append(None)
            continue
        begin = None if k == 1 else t0 + (2 * k - 2.5) * td
        at = crossing(time, wave, 0.5 * (previous + level), "rise" if level > previous else "fall", begin, t0 + (2 * k - 0.5) * td)
        if at is None:
            raise MeasureError(f"step {k} never passes halfway from {previous:.4g} V to {level:.4g} V")
        found.append(at - t0)
    return found


def model_half_times(drive, z0, td, tau, steps):
    """The model's half-step times from its own wavefront: V0(t) of eq. (5), repeated each round trip."""
    leave = LEAVE_SHARE * drive.vdd
    first = steps[0].wave
    if first <= leave:
        return [None] * len(steps)
    half = model.first_crossing(drive, z0, tau, 0.5) - model.first_crossing(drive, z0, tau, leave / first)
    found, previous = [], 0.0
    for step in steps:
        found.append(half + 2 * (step.k - 1) * td if _timed(previous, step.level, drive.vdd) else None)
        previous = step.level
    return found


def level_time(time, wave, level, edge, start):
    """When `wave` first passes `level` in the edge's direction after `start`, or None."""
    return crossing(time, wave, level, edge, start)


def worst(rows, key):
    """The row whose `key` is largest; rows without that figure are passed over."""
    rows = [row for row in rows if row.get(key) is not None]
    if not rows:
        raise MeasureError(f"no row holds a figure {key}")
    return max(rows, key=lambda row: row[key])
