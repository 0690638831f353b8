# Measurement tests
import math
import string
from pathlib import Path

import numpy as np
import pytest
from spawn import in_fresh_process

from ketline.spice.deck import Deck
from ketline.spice.measure import Charge, Delay, MeasureError, Settled, Slew, Value, crossing, integral, vectors_needed

CASES = Path(__file__).parent / "cases" / "spice"

RESISTANCE = 1e3
CAPACITANCE = 1e-12
RC = RESISTANCE * CAPACITANCE
HAND_DELAY = math.log(2) * RC
HAND_SLEW = math.log(4) * RC
TOLERANCE = 0.01

SWING = 1.0
RISE_AT = 1e-9
EDGE = 1e-12
FALL_AT = RISE_AT + 10 * RC
STOP = FALL_AT + 10 * RC
TMAX = 5e-12
LIMIT = 100_000


def within(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected)


def rc_deck():
    template = string.Template((CASES / "rc.sp").read_text())
    values = {
        "resistance": f"{RESISTANCE:g}",
        "capacitance": f"{CAPACITANCE:g}",
        "rise": f"{RISE_AT:.12g}",
        "rise_end": f"{RISE_AT + EDGE:.12g}",
        "fall": f"{FALL_AT:.12g}",
        "fall_end": f"{FALL_AT + EDGE:.12g}",
        "swing": f"{SWING:g}",
    }
    return Deck("rc", template.substitute(values), {"r": "1k", "c": "1p"})


def rc_measures():
    rise_window = (0.0, FALL_AT)
    fall_window = (FALL_AT, STOP)
    whole_run = (0.0, STOP)
    return [
        Delay("delay_rise", "src", "rise", "out", "rise", SWING, *rise_window),
        Delay("delay_fall", "src", "fall", "out", "fall", SWING, *fall_window),
        Slew("slew_rise", "out", "rise", SWING, *rise_window),
        Slew("slew_fall", "out", "fall", SWING, *fall_window),
        Delay("delay_rise_to_fall", "src", "rise", "out", "fall", SWING, *whole_run),
        Delay("delay_fall_to_rise", "src", "fall", "out", "rise", SWING, *whole_run),
        Slew("slew_10_90", "out", "rise", SWING, *rise_window, lower=0.1, upper=0.9),
        Delay("delay_to_60", "src", "rise", "out", "rise", SWING, *rise_window, target_level=0.6),
    ]


def run_rc_bench(workdir):
    from ketline.spice.session import Point, Session, tran

    analysis = tran(TMAX, STOP, TMAX)
    measures = rc_measures()
    with Session(rc_deck(), workdir) as session:
        print(f"running the rc bench through the {session.binding.name} binding")
        nominal = session.run(Point("r 1k", analysis, LIMIT, measures))

        # Read the waveforms of the 1k run for the measurements made here
        session.binding.run_counted(analysis, LIMIT)
        vectors = {name: session.binding.vector(name).tolist() for name in ("time", "src", "out")}
        session.binding.command("destroy all")

        doubled = session.run(Point("r 2k", analysis, LIMIT, measures, ["alter r1 = 2k"]))
    return {"nominal": nominal, "doubled": doubled, "vectors": vectors}


@pytest.fixture(scope="module")
def rc_bench(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rc_bench")
    results = in_fresh_process(run_rc_bench, str(workdir))
    print(f"rc bench: {results['nominal']}")
    results["vectors"] = {name: np.array(values) for name, values in results["vectors"].items()}
    return results


# RC bench against hand values
@pytest.mark.spice
def test_rc_delay_is_ln2_rc_on_both_edges(rc_bench):
    for name in ("delay_rise", "delay_fall"):
        value = rc_bench["nominal"][name]
        print(f"{name}: {value * 1e9:.5f} ns, hand value {HAND_DELAY * 1e9:.5f} ns")
        assert within(value, HAND_DELAY), name


@pytest.mark.spice
def test_rc_slew_is_ln4_rc_on_both_edges(rc_bench):
    for name in ("slew_rise", "slew_fall"):
        value = rc_bench["nominal"][name]
        print(f"{name}: {value * 1e9:.5f} ns, hand value {HAND_SLEW * 1e9:.5f} ns")
        assert within(value, HAND_SLEW), name


@pytest.mark.spice
def test_rc_factor_of_two_fails_the_tolerance(rc_bench):
    doubled = rc_bench["doubled"]
    for name, hand in (("delay_rise", HAND_DELAY), ("delay_fall", HAND_DELAY), ("slew_rise", HAND_SLEW), ("slew_fall", HAND_SLEW)):
        print(f"{name} at 2k: {doubled[name] * 1e9:.5f} ns")
        assert within(doubled[name], 2 * hand), name
        assert not within(doubled[name], hand), name
        assert not within(rc_bench["nominal"][name], 2 * hand), name
        assert not within(rc_bench["nominal"][name], hand / 2), name


@pytest.mark.spice
def test_rc_swapped_edge_misses_the_hand_value(rc_bench):
    nominal = rc_bench["nominal"]

    # Check the output edge opposite to the input edge
    print(f"rise to fall {nominal['delay_rise_to_fall'] * 1e9:.4f} ns, fall to rise {nominal['delay_fall_to_rise'] * 1e9:.4f} ns")
    assert not within(nominal["delay_rise_to_fall"], HAND_DELAY)
    assert not within(nominal["delay_fall_to_rise"], HAND_DELAY)

    # Check each edge asked for in the other edge's window
    vectors = rc_bench["vectors"]
    rise_window = (0.0, FALL_AT)
    fall_window = (FALL_AT, STOP)
    swapped = [
        Slew("slew_rise_in_fall", "out", "rise", SWING, *fall_window),
        Slew("slew_fall_in_rise", "out", "fall", SWING, *rise_window),
        Delay("delay_rise_in_fall", "src", "rise", "out", "rise", SWING, *fall_window),
        Delay("delay_fall_in_rise", "src", "fall", "out", "fall", SWING, *rise_window),
    ]
    for measure in swapped:
        with pytest.raises(MeasureError, match=measure.name):
            measure.evaluate(vectors)


@pytest.mark.spice
def test_rc_wrong_thresholds_miss_the_hand_value(rc_bench):
    nominal = rc_bench["nominal"]
    print(f"10-90 slew {nominal['slew_10_90'] * 1e9:.4f} ns, delay to 60 % {nominal['delay_to_60'] * 1e9:.4f} ns")
    assert within(nominal["slew_10_90"], math.log(9) * RC)
    assert not within(nominal["slew_10_90"], HAND_SLEW)
    assert not within(nominal["delay_to_60"], HAND_DELAY)

    # Check that 80 to 20 on each edge gives no slew at all
    vectors = rc_bench["vectors"]
    for edge, window in (("rise", (0.0, FALL_AT)), ("fall", (FALL_AT, STOP))):
        backwards = Slew(f"slew_80_20_{edge}", "out", edge, SWING, *window, lower=0.8, upper=0.2)
        with pytest.raises(MeasureError, match=backwards.name):
            backwards.evaluate(vectors)


# Crossings
def ramp(time, start, end, low=0.0, high=1.0):
    return np.interp(time, [start, end], [low, high])


def test_crossing_just_inside_and_outside_the_window():
    time = np.linspace(0.0, 10.0, 11)
    wave = ramp(time, 0.0, 10.0)
    assert crossing(time, wave, 0.5, "rise") == pytest.approx(5.0)

    # Move the window start across the crossing
    assert crossing(time, wave, 0.5, "rise", start=5.0 - 1e-9) == pytest.approx(5.0)
    assert crossing(time, wave, 0.5, "rise", start=5.0 + 1e-9) is None

    # Move the window stop across the crossing
    assert crossing(time, wave, 0.5, "rise", stop=5.0 + 1e-9) == pytest.approx(5.0)
    assert crossing(time, wave, 0.5, "rise", stop=5.0 - 1e-9) is None

    # Place the crossing inside a segment that straddles the start
    assert crossing(time, wave, 0.55, "rise", start=5.4) == pytest.approx(5.5)
    assert crossing(time, wave, 0.55, "rise", start=5.6) is None


def test_crossing_rise_and_fall_in_both_orders():
    time = np.linspace(0.0, 10.0, 101)
    up_then_down = np.interp(time, [0, 2, 3, 6, 8, 10], [0, 0, 1, 1, 0, 0])
    down_then_up = 1.0 - up_then_down

    assert crossing(time, up_then_down, 0.5, "rise") == pytest.approx(2.5)
    assert crossing(time, up_then_down, 0.5, "fall") == pytest.approx(7.0)
    assert crossing(time, down_then_up, 0.5, "fall") == pytest.approx(2.5)
    assert crossing(time, down_then_up, 0.5, "rise") == pytest.approx(7.0)


def test_crossing_takes_the_first_in_the_window():
    time = np.linspace(0.0, 10.0, 101)
    two_pulses = np.interp(time, [0, 1, 2, 3, 4, 6, 7, 8, 9, 10], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    assert crossing(time, two_pulses, 0.5, "rise") == pytest.approx(1.5)
    assert crossing(time, two_pulses, 0.5, "rise", start=2.0) == pytest.approx(6.5)
    assert crossing(time, two_pulses, 0.5, "fall", start=4.0) == pytest.approx(8.5)


def test_crossing_refuses_bad_input():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(ValueError, match="rise or fall"):
        crossing(time, time, 0.5, "up")
    with pytest.raises(MeasureError):
        crossing(time, time[:-1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(time[:1], time[:1], 0.5, "rise")


# Delay and slew
def edges_vectors():
    time = np.linspace(0.0, 20.0, 2001)
    trigger = np.interp(time, [0, 1, 2, 10, 11, 20], [0, 0, 1, 1, 0, 0])
    # Give the rising output edge 2 s and the falling one 4 s, so a swapped edge shows
    target = np.interp(time, [0, 3, 5, 12, 16, 20], [0, 0, 1, 1, 0, 0])
    return {"time": time, "in": trigger, "out": target}


def test_delay_on_synthetic_edges():
    vectors = edges_vectors()
    rise = Delay("d_rise", "in", "rise", "out", "rise", 1.0, 0.0, 10.0)
    fall = Delay("d_fall", "in", "fall", "out", "fall", 1.0, 10.0, 20.0)
    assert rise.evaluate(vectors) == pytest.approx(4.0 - 1.5)
    assert fall.evaluate(vectors) == pytest.approx(14.0 - 10.5)

    # Check the threshold scales with the swing
    half_swing = Delay("d_half", "in", "rise", "out", "rise", 2.0, 0.0, 10.0, trigger_level=0.25, target_level=0.25)
    assert half_swing.evaluate(vectors) == pytest.approx(4.0 - 1.5)


def test_delay_that_never_crosses_names_the_measurement():
    vectors = edges_vectors()
    target_missing = Delay("d_target", "in", "rise", "out", "fall", 1.0, 0.0, 10.0)
    with pytest.raises(MeasureError, match="d_target: out never crosses 50% \\(fall\\)"):
        target_missing.evaluate(vectors)

    trigger_missing = Delay("d_trigger", "in", "fall", "out", "rise", 1.0, 0.0, 10.0)
    with pytest.raises(MeasureError, match="d_trigger: in never crosses"):
        trigger_missing.evaluate(vectors)

    flat = {"time": vectors["time"], "in": vectors["in"], "out": np.zeros_like(vectors["time"])}
    with pytest.raises(MeasureError, match="d_flat"):
        Delay("d_flat", "in", "rise", "out", "rise", 1.0, 0.0, 20.0).evaluate(flat)


def test_slew_on_synthetic_edges():
    vectors = edges_vectors()
    rise = Slew("s_rise", "out", "rise", 1.0, 0.0, 10.0)
    fall = Slew("s_fall", "out", "fall", 1.0, 10.0, 20.0)
    assert rise.evaluate(vectors) == pytest.approx(0.6 * 2.0)
    assert fall.evaluate(vectors) == pytest.approx(0.6 * 4.0)

    # Ask each edge over the whole run and get that edge only
    assert Slew("s_rise_all", "out", "rise", 1.0, 0.0, 20.0).evaluate(vectors) == pytest.approx(1.2)
    assert Slew("s_fall_all", "out", "fall", 1.0, 0.0, 20.0).evaluate(vectors) == pytest.approx(2.4)


def test_slew_that_stops_short_names_the_measurement():
    time = np.linspace(0.0, 10.0, 1001)
    partial = {"time": time, "out": np.interp(time, [0, 2, 4, 10], [0, 0, 0.79, 0.79])}
    with pytest.raises(MeasureError, match="s_short: out does not pass 20% to 80% \\(rise\\)"):
        Slew("s_short", "out", "rise", 1.0, 0.0, 10.0).evaluate(partial)

    # Check the upper threshold just below the top of the edge passes
    assert Slew("s_low", "out", "rise", 1.0, 0.0, 10.0, upper=0.78).evaluate(partial) == pytest.approx((0.78 - 0.2) / 0.79 * 2)

    # Check the upper crossing must fall inside the window
    full = {"time": time, "out": np.interp(time, [0, 2, 4, 10], [0, 0, 1, 1])}
    assert Slew("s_in", "out", "rise", 1.0, 0.0, 3.6 + 1e-9).evaluate(full) == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="s_out"):
        Slew("s_out", "out", "rise", 1.0, 0.0, 3.6 - 1e-9).evaluate(full)


# Settling
def settle_vectors(final, end=10.0):
    time = np.linspace(0.0, end, 101)
    return {"time": time, "out": np.interp(time, [0, 1, 2, end], [0, 0, final, final])}


def test_settled_just_inside_and_just_past_its_tolerance():
    for offset in (0.049, -0.049):
        vectors = settle_vectors(1.8 + offset)
        assert Settled("e_in", "out", 1.8, 0.05, 9.0).evaluate(vectors) == pytest.approx(1.8 + offset)
    for offset in (0.051, -0.051):
        vectors = settle_vectors(1.8 + offset)
        with pytest.raises(MeasureError, match="e_out: out is .* never reaches its final level"):
            Settled("e_out", "out", 1.8, 0.05, 9.0).evaluate(vectors)


def test_settled_checks_the_value_at_its_time():
    # Give a wave that passes through the level early but ends elsewhere
    time = np.linspace(0.0, 10.0, 101)
    vectors = {"time": time, "out": np.interp(time, [0, 2, 3, 10], [0, 1.8, 0.9, 0.9])}
    with pytest.raises(MeasureError, match="e_late"):
        Settled("e_late", "out", 1.8, 0.05, 9.0).evaluate(vectors)
    assert Settled("e_early", "out", 1.8, 0.05, 2.0).evaluate(vectors) == pytest.approx(1.8)


def test_settled_run_that_ended_before_the_settle_time():
    at = 10.0
    with pytest.raises(MeasureError, match="e_short: the run ended at"):
        Settled("e_short", "out", 1.0, 0.05, at).evaluate(settle_vectors(1.0, end=0.99 * at))

    # Allow only a rounding error short of the settle time
    assert Settled("e_round", "out", 1.0, 0.05, at).evaluate(settle_vectors(1.0, end=at * (1 - 0.5e-6))) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="e_past"):
        Settled("e_past", "out", 1.0, 0.05, at).evaluate(settle_vectors(1.0, end=at * (1 - 2e-6)))


# Integrals and charge
def test_integral_with_interpolated_ends():
    time = np.array([0.0, 0.5, 1.0])
    assert integral(time, time, 0.2, 0.9) == pytest.approx((0.9**2 - 0.2**2) / 2)
    assert integral(time, np.full(3, 2.0), 0.25, 0.75) == pytest.approx(1.0)
    assert integral(time, time, 0.0, 1.0) == pytest.approx(0.5)


def test_integral_window_outside_the_run():
    time = np.linspace(1.0, 2.0, 11)
    wave = np.ones_like(time)
    slack = 1e-9 * (time[-1] - time[0])

    for start, stop in ((0.5, 1.5), (1.5, 2.5), (0.0, 0.5), (2.5, 3.0), (1.6, 1.4), (1.5, 1.5)):
        with pytest.raises(MeasureError, match="outside the run"):
            integral(time, wave, start, stop)

    # Accept ends a rounding error outside the run, and no more
    assert integral(time, wave, 1.0 - 0.5 * slack, 2.0 + 0.5 * slack) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        integral(time, wave, 1.0, 2.0 + 2 * slack)
    with pytest.raises(MeasureError):
        integral(time, wave, 1.0 - 2 * slack, 2.0)


def test_charge_over_each_edge():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9, 3e-9, 3.5e-9, 4e-9], [0, 0, 2e-3, 0, 0, -1e-3, 0])
    vectors = {"time": time, "i": current}
    assert Charge("q_rise", "i", 0.0, 2e-9).evaluate(vectors) == pytest.approx(1e-12)
    assert Charge("q_fall", "i", 2e-9, 4e-9).evaluate(vectors) == pytest.approx(-0.5e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        Charge("q_late", "i", 3e-9, 5e-9).evaluate(vectors)


# Values
def test_value_takes_the_last_finite_value():
    assert Value("v", "out").evaluate({"out": np.array([0.1, 0.2, 0.3])}) == pytest.approx(0.3)
    assert Value("v", "out").evaluate({"out": np.array([-2e-4])}) == pytest.approx(-2e-4)
    for bad in (np.array([]), np.array([1.0, np.nan]), np.array([np.inf])):
        with pytest.raises(MeasureError, match="v_bad: out holds no finite value"):
            Value("v_bad", "out").evaluate({"out": bad})


def test_vectors_needed():
    measures = [
        Delay("d", "in", "rise", "out", "fall", 1.0, 0.0, 1.0),
        Slew("s", "y", "rise", 1.0, 0.0, 1.0),
        Charge("q", "vsense#branch", 0.0, 1.0),
    ]
    assert vectors_needed(measures) == ["in", "out", "time", "vsense#branch", "y"]
    assert vectors_needed([Value("v", "vforce#branch")]) == ["vforce#branch"]


# Last crossing and turn-off
def test_last_crossing_finds_the_final_fall_in_either_order():
    time = np.linspace(0, 10, 11)
    # Falls through 0.5 twice: between 2 and 3, and between 6 and 7
    wave = np.array([1, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0], dtype=float)
    from ketline.spice.measure import last_crossing

    assert last_crossing(time, wave, 0.5, "fall") == pytest.approx(6.5)
    assert crossing(time, wave, 0.5, "fall") == pytest.approx(2.5)
    assert last_crossing(time, wave, 0.5, "fall", stop=6.4) == pytest.approx(2.5)
    assert last_crossing(time, wave[::-1], 0.5, "rise") == pytest.approx(10 - 2.5)
    assert last_crossing(time, wave, 2.0, "fall") is None


def test_turn_off_takes_the_current_that_stays_off():
    from ketline.spice.measure import TurnOff

    time = np.linspace(0, 10e-9, 1001)
    trigger = np.clip((time - 1e-9) / 0.2e-9, 0, 1) * 1.8
    # On at -2 mA, a dip to 5 % at 2 ns, back to 50 %, then off for good at about 4 ns
    current = np.where(time < 1.5e-9, -2e-3, np.where(time < 2.5e-9, -0.1e-3, np.where(time < 3.5e-9, -1e-3, np.where(time < 4.5e-9, -1e-3 * (4.5e-9 - time) / 1e-9, 0.0))))
    vectors = {"time": time, "te": trigger, "i": current}
    delay = TurnOff("d", "te", "rise", "i", 1.8, 0.5e-9, 0.9e-9, 9e-9).evaluate(vectors)
    # The last fall through 10 % of 2 mA (0.2 mA) is at 4.3 ns; the trigger crosses half supply at 1.1 ns
    assert delay == pytest.approx(4.3e-9 - 1.1e-9, abs=0.02e-9)
    with pytest.raises(MeasureError):
        TurnOff("d", "te", "rise", "i", 1.8, 6e-9, 0.9e-9, 9e-9).evaluate(vectors)


# Span of a vector
def test_a_span_is_the_lowest_and_highest_value_in_either_order():
    from ketline.spice.measure import Span

    for data in ([0.2, 3.3, -0.01, 1.0], [1.0, -0.01, 3.3, 0.2]):
        assert Span("net", "xpad.net").evaluate({"xpad.net": data}) == [-0.01, 3.3]


@pytest.mark.parametrize("data", [[], [0.1, float("nan")], [float("inf"), 0.0]])
def test_a_span_of_no_point_or_no_number_fails(data):
    from ketline.spice.measure import Span

    with pytest.raises(MeasureError, match="xpad.net"):
        Span("net", "xpad.net").evaluate({"xpad.net": data})
