# Index grids and table lookup
import math

import numpy as np


def geometric(low, high, count, digits=3):
    """`count` points from `low` to `high` in equal ratios, rounded to `digits` significant figures."""
    if not (0 < low < high) or count < 2:
        raise ValueError(f"a geometric index needs 0 < low < high and two points or more, not {low}, {high}, {count}")
    ratio = (high / low) ** (1 / (count - 1))
    points = [_round(low * ratio**k, digits) for k in range(count)]
    if len(set(points)) != count:
        raise ValueError(f"{count} points from {low} to {high} collide at {digits} significant figures")
    return points


def _round(value, digits):
    exponent = math.floor(math.log10(abs(value)))
    return round(value, digits - 1 - exponent)


def midpoint(low, high, digits=4):
    # Geometric mean, since both axes span decades
    return _round(math.sqrt(low * high), digits)


def _bracket(axis, value):
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise ValueError("an index must hold two or more strictly increasing points")
    # Beyond the ends, extrapolate from the outer interval as OpenSTA does
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


def bilinear(index_1, index_2, values, x, y):
    """Value of a Liberty table at (x, y), linear in each axis between the four entries around it."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not match indexes of {len(index_1)} and {len(index_2)}")
    i, u = _bracket(index_1, x)
    j, v = _bracket(index_2, y)
    return float(
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )


def allowed(reference, percent=5.0, absolute=2e-3):
    """The arcs bound around a reference value in ns: the larger of a share and an absolute figure."""
    return max(abs(reference) * percent / 100, absolute)
