# Plateau sampler, step times and the worst figures on synthetic waveforms
import numpy as np
import pytest

from ketline.line import compare
from ketline.fit.playback import LEAVE_SHARE
from ketline.spice.measure import MeasureError, plateaus, wavefront

TD = 1e-9
VDD = 3.3
T0 = 0.3e-9
LEVELS = [0.6, 1.5, 2.3, 2.9]
EDGE = 20e-12


def staircase(levels=LEVELS, end=None, dip=0.12):
    """Steps 20 ps long at t0 + 2 (k - 1) T_D, each preceded by a Miller dip of `dip` V 50 ps before it."""
    end = end or T0 + (2 * len(levels) + 0.5) * TD
    time = np.arange(0.0, end, 1e-12)
    wave = np.zeros_like(time)
    previous = 0.0
    for k, level in enumerate(levels, start=1):
        at = T0 + 2 * (k - 1) * TD
        wave = np.where(time >= at, previous + (level - previous) * np.clip((time - at) / EDGE, 0, 1), wave)
        if k > 1:
            wave -= dip * np.exp(-(((time - (at - 50e-12)) / 15e-12) ** 2))
        previous = level
    return time, wave


def test_the_plateaus_are_read_three_quarters_into_each_window():
    time, wave = staircase()
    t0 = wavefront(time, wave, 0.0, "rise", LEAVE_SHARE * VDD)
    assert t0 == pytest.approx(T0 + EDGE * 0.066 / 0.6, abs=2e-12)
    levels = plateaus(time, wave, t0, TD, len(LEVELS))
    assert levels == pytest.approx(LEVELS, abs=1e-6)


def test_a_run_that_ends_before_the_last_plateau_fails():
    time, wave = staircase(end=T0 + 7.2 * TD)
    with pytest.raises(MeasureError, match="before plateau 4"):
        plateaus(time, wave, T0, TD, 4)


def test_a_garbled_waveform_fails():
    time, wave = staircase()
    with pytest.raises(MeasureError):
        plateaus(time, wave[:-5], T0, TD, 2)
    with pytest.raises(MeasureError):
        wavefront(time, np.zeros_like(time), 0.0, "rise", 0.066)


def test_the_steps_leave_their_plateau_after_the_dip():
    time, wave = staircase()
    t0 = wavefront(time, wave, 0.0, "rise", LEAVE_SHARE * VDD)
    found = compare.step_times(time, wave, t0, 0.0, LEVELS, TD, VDD)
    # Each step leaves by 0.066 V a share of its own 20 ps edge after 2 (k - 1) T_D
    expected = [2 * (k - 1) * TD + EDGE * 0.066 / (LEVELS[k - 1] - LEVELS[k - 2]) + T0 - t0 for k in range(2, 5)]
    assert found == pytest.approx(expected, abs=1.5e-12)
    halves = compare.half_times(time, wave, t0, 0.0, LEVELS, TD, VDD)
    assert halves[1] == pytest.approx(2 * TD + EDGE / 2 + T0 - t0, abs=1.5e-12)


def test_a_step_under_five_per_cent_of_the_supply_is_not_timed():
    levels = [0.6, 1.5, 1.5 + 0.049 * VDD, 2.9]
    time, wave = staircase(levels)
    t0 = wavefront(time, wave, 0.0, "rise", LEAVE_SHARE * VDD)
    found = compare.step_times(time, wave, t0, 0.0, levels, TD, VDD)
    assert found[1] is None and found[0] is not None and found[2] is not None


def test_a_falling_step_is_timed_downwards():
    levels = [1.9, 3.45, 3.2]
    time, wave = staircase(levels, dip=-0.1)
    t0 = wavefront(time, wave, 0.0, "rise", LEAVE_SHARE * VDD)
    found = compare.step_times(time, wave, t0, 0.0, levels, TD, VDD)
    assert found[1] == pytest.approx(4 * TD + EDGE * 0.066 / 0.25 + T0 - t0, abs=1.5e-12)


@pytest.mark.parametrize(
    "measured, predicted, miss",
    [
        (1e-9, 1.0501e-9, True),  # just past 5 %
        (1e-9, 1.0499e-9, False),
        (1e-9, 0.9499e-9, True),
        (20e-12, 22.01e-12, True),  # just past 2 ps, which is larger than 5 % here
        (20e-12, 21.99e-12, False),
    ],
)
def test_the_time_limit_is_five_per_cent_or_two_picoseconds(measured, predicted, miss):
    assert (compare.time_error_of_limit(measured, predicted) > 1) is miss


@pytest.mark.parametrize("predicted, miss", [(1.0501, True), (1.0499, False), (0.9499, True)])
def test_the_plateau_limit_is_five_per_cent_of_the_ngspice_level(predicted, miss):
    assert (compare.level_error_pct(1.0, predicted) > compare.LEVEL_LIMIT_PCT) is miss


def test_a_plateau_at_zero_has_no_error_in_per_cent():
    with pytest.raises(MeasureError):
        compare.level_error_pct(0.0, 0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_row_in_either_order(order):
    rows = [{"plateau_pct": 1.2, "name": "a"}, {"plateau_pct": 3.4, "name": "b"}, {"plateau_pct": None, "name": "c"}]
    if order:
        rows.reverse()
    assert compare.worst(rows, "plateau_pct")["name"] == "b"


def test_no_row_with_the_figure_fails():
    with pytest.raises(MeasureError):
        compare.worst([{"plateau_pct": None}], "plateau_pct")


def test_a_model_whose_first_wave_stays_within_two_per_cent_times_no_step():
    from ketline.fit.law import Law
    from ketline.line import staircase as model

    law = Law(B=2e-5, n=1.4, K=1.0, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
    drive = model.Drive(law, 10, VDD)
    # A line of 0.02 ohm, as the swapped Z0 of the planted fault would give
    steps = model.staircase(drive, 0.02, 4)
    assert compare.model_step_times(drive, 0.02, TD, 0.1 * TD, steps) == [None] * 3
    assert compare.model_half_times(drive, 0.02, TD, 0.1 * TD, steps) == [None] * 4


def _lumped(time, points):
    """A lumped near end through (time, swing) points, straight between them."""
    times, swings = zip(*points)
    return np.interp(time, times, swings)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_lumped_crossing_is_timed_from_the_line_s_wavefront(edge):
    from ketline.fit.law import Law
    from ketline.line import bench, run

    levels = [0.6, 1.5, 2.3, 2.9, 3.1, 3.2]
    time, line = staircase(levels, end=T0 + 12 * TD)
    # Plateau 1 is reached 3 % late and plateau 3 3 % early, counted from the step's start at T0
    lumped = _lumped(time, [(0.0, 0.0), (T0, 0.0), (T0 + 1.03 * TD, 0.6), (T0 + 3 * TD, 1.5), (T0 + 0.97 * 5 * TD, 2.3), (T0 + 7 * TD, 2.9), (time[-1], 3.3)])
    if edge == "fall":
        line, lumped = VDD - line, VDD - lumped
    law = Law(B=2e-5, n=1.4, K=1.0, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
    case = bench.Case(0.5, 50.0, TD / 1e-9, 0.25, edge)
    capacitances = {(p, gate, driven): 1e-15 for p in "pn" for gate in (0.0, VDD) for driven in ("drain", "gate")}
    row = run.judge(case, {"p": 10.0, "n": 10.0}, {"p": law, "n": law}, capacitances, VDD, time, line, lumped)
    # The wavefront is 0.066 V up the 0.6 V step of 20 ps, 2.2 ps after T0
    t0 = T0 + 2.2e-12
    assert row["t0_ns"] == pytest.approx(t0 / 1e-9, abs=1e-4)
    crossings = {item["k"]: item for item in row["crossings"]}
    assert sorted(crossings) == [1, 2, 3, 4]
    late = 1.03 * TD - 2.2e-12
    early = 0.97 * 5 * TD - 2.2e-12
    assert crossings[1]["invariant_ratio"] == pytest.approx((late - TD) / (0.05 * late), rel=1e-3)
    assert crossings[3]["invariant_ratio"] == pytest.approx((5 * TD - early) / (0.05 * early), rel=1e-3)
    # Plateau 3 is the worst, 0.1522 ns early against 5 % of 4.8478 ns, 0.2424 ns
    assert row["invariant_ratio"] == pytest.approx(0.6279, abs=2e-3)
    assert row["invariant_k"] == 3
