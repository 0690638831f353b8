# Staircase and crossing figures against ngspice
import numpy as np

from ..fit.playback import LEAVE_SHARE
from ..spice.measure import MeasureError, crossing
from . import staircase as model

# A step smaller than STEP_SHARE of VDDIO has no time of its own and is not timed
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


def _timed(previous, level, vddio):
    return abs(level - previous) >= STEP_SHARE * vddio


def _passes(time, wave, t0, initial, levels, td, vddio, first, threshold, what):
    """When the near end passes `threshold(previous, level)` in each step from `first` on, from t0.

    Step k is sought from the sample of plateau k - 1 to that of plateau k, so the reflected Miller
    dip ahead of it, which moves the other way, is passed over. A step smaller than STEP_SHARE of
    VDDIO gives None.
    """
    found = []
    levels = [initial] + list(levels)
    for k in range(first, len(levels)):
        previous, level = levels[k - 1], levels[k]
        if not _timed(previous, level, vddio):
            found.append(None)
            continue
        begin = None if k == 1 else t0 + (2 * k - 2.5) * td
        at = crossing(time, wave, threshold(previous, level), "rise" if level > previous else "fall", begin, t0 + (2 * k - 0.5) * td)
        if at is None:
            raise MeasureError(f"step {k} never {what} from {previous:.4g} V to {level:.4g} V")
        found.append(at - t0)
    return found


def step_times(time, wave, t0, initial, levels, td, vddio):
    """When the near end leaves each plateau by LEAVE_SHARE of VDDIO for the next; steps 2 onward."""
    def leaving(previous, level):
        return previous + (LEAVE_SHARE if level > previous else -LEAVE_SHARE) * vddio

    return _passes(time, wave, t0, initial, levels, td, vddio, 2, leaving, "leaves its plateau")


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
    """When the near end passes halfway through each step; steps 1 onward."""
    return _passes(time, wave, t0, initial, levels, td, vddio, 1, lambda previous, level: 0.5 * (previous + level), "passes halfway")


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


def worst(rows, key):
    """The row whose `key` is largest; rows without that figure are passed over."""
    rows = [row for row in rows if row.get(key) is not None]
    if not rows:
        raise MeasureError(f"no row holds a figure {key}")
    return max(rows, key=lambda row: row[key])
