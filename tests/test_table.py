# Index and table lookup tests
import math

import pytest

from ketline.characterise.table import allowed, bilinear, geometric, midpoint

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.1, 1.0]
# Every entry differs, and so does every corner
VALUES = [
    [0.011, 0.023, 0.047, 0.131],
    [0.052, 0.067, 0.089, 0.173],
    [0.301, 0.322, 0.359, 0.457],
]


def test_grid_points_return_their_entries():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    # Hand value: a quarter into the first slew interval, three tenths into the second load interval
    x = 0.01 + 0.25 * (0.1 - 0.01)
    y = 0.01 + 0.3 * (0.1 - 0.01)
    low = VALUES[0][1] + 0.3 * (VALUES[0][2] - VALUES[0][1])
    high = VALUES[1][1] + 0.3 * (VALUES[1][2] - VALUES[1][1])
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(low + 0.25 * (high - low))


def test_last_interval_in_both_axes():
    x = 0.1 + 0.6 * (1.0 - 0.1)
    y = 0.1 + 0.9 * (1.0 - 0.1)
    low = VALUES[1][2] + 0.9 * (VALUES[1][3] - VALUES[1][2])
    high = VALUES[2][2] + 0.9 * (VALUES[2][3] - VALUES[2][2])
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(low + 0.6 * (high - low))


def test_beyond_the_index_extrapolates_from_the_outer_interval():
    y = 2.0
    slope = (VALUES[0][3] - VALUES[0][2]) / (1.0 - 0.1)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.01, y) == pytest.approx(VALUES[0][3] + slope * (y - 1.0))


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.1, 0.1)
    with pytest.raises(ValueError):
        bilinear([0.1, 0.1, 1.0], INDEX_2, VALUES, 0.1, 0.1)
    with pytest.raises(ValueError):
        bilinear([0.1], INDEX_2, [VALUES[0]], 0.1, 0.1)


def test_geometric_index():
    index = geometric(0.01, 1.5, 7)
    assert index[0] == 0.01 and index[-1] == 1.5 and len(index) == 7
    ratios = [high / low for low, high in zip(index, index[1:])]
    assert max(ratios) / min(ratios) < 1.01
    for low, high, count in ((0, 1, 7), (1, 0.5, 7), (0.01, 1.5, 1)):
        with pytest.raises(ValueError):
            geometric(low, high, count)


def test_midpoint_is_the_geometric_mean():
    assert midpoint(0.01, 1.0) == pytest.approx(0.1)
    assert midpoint(1.0, 0.01) == pytest.approx(0.1)


def test_bound_switches_from_absolute_to_share_at_40_ps():
    # 5 % of 40 ps is 2 ps: just below, the 2 ps floor holds; just above, the share does
    assert allowed(0.0399) == pytest.approx(0.002)
    assert allowed(0.0401) == pytest.approx(0.0401 * 0.05)
    assert allowed(-0.1) == pytest.approx(0.005)
    assert math.isclose(allowed(1.0, percent=10), 0.1)
