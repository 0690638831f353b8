# Constraint search tests
import pytest

from ketline.characterise import constraints
from ketline.characterise.constraints import ConstraintBench, ConstraintError, FlopPins, searches

PINS = FlopPins("CLK", "D", "RESET_B", 0, "Q")
SETUP = searches(PINS)[0]
PULSE = [search for search in searches(PINS) if search.kind == "pulse"][0]


class FakeBench(ConstraintBench):
    """Passes every offset at or above a made-up boundary, in ns, without simulating."""

    def __init__(self, boundary, holes=()):
        self.boundary = boundary
        self.holes = holes
        self.transients = 0
        self.cell = type("Cell", (), {"name": "test_flop"})()
        self.tried = []

    def trial(self, search, offsets, related_slew, constrained_slew):
        self.transients += 1
        self.tried.append(list(offsets))
        passes = [offset >= self.boundary or any(low <= offset <= high for low, high in self.holes) for offset in offsets]
        return passes, 0.3


def resolution(span, rounds):
    # The first round spreads the copies over the span with its ends, later ones inside an interval
    step = span / (constraints.COPIES - 1)
    for _ in range(rounds - 1):
        step /= constraints.COPIES + 1
    return step


@pytest.mark.parametrize("boundary", [-0.4321, 0.0123, 0.7777])
def test_the_search_lands_just_above_the_boundary(boundary):
    bench = FakeBench(boundary)
    value, notes = bench.search(SETUP, 0.01, 0.01)
    step = resolution(constraints.SPAN[1] - constraints.SPAN[0], constraints.ROUNDS)
    # The value works and one step below it fails: just past the limit on both sides
    assert boundary <= value < boundary + step * 1.0001
    assert value - step < boundary
    assert bench.transients == constraints.ROUNDS and not notes


def test_a_neighbour_narrows_the_span_and_a_far_one_falls_back():
    near = FakeBench(0.2)
    value, _ = near.search(SETUP, 0.01, 0.01, near=0.21)
    assert near.transients == constraints.NEAR_ROUNDS and 0.2 <= value < 0.2 + 0.01
    # A neighbour whose span misses the boundary, below and above it, costs the narrow round and then a full search
    for guess in (0.6, -0.3):
        far = FakeBench(0.2)
        value, _ = far.search(SETUP, 0.01, 0.01, near=guess)
        assert far.transients == 1 + constraints.ROUNDS and 0.2 <= value < 0.21


class ShiftingBench(FakeBench):
    """A boundary that moves by a fraction of a step after the first round, as time steps do in ngspice."""

    def trial(self, search, offsets, related_slew, constrained_slew):
        if self.transients == 1:
            self.boundary += 0.0005
        return super().trial(search, offsets, related_slew, constrained_slew)


def test_a_boundary_that_moves_between_rounds_still_gives_a_working_offset():
    bench = ShiftingBench(0.3001)
    value, _ = bench.search(SETUP, 0.01, 0.01)
    assert 0.3006 <= value < 0.3006 + resolution(constraints.SPAN[1] - constraints.SPAN[0], constraints.ROUNDS) * 1.0001


def test_no_working_offset_fails():
    with pytest.raises(ConstraintError, match="no offset up to"):
        FakeBench(5.0).search(SETUP, 0.01, 0.01)


def test_every_offset_working_fails():
    with pytest.raises(ConstraintError, match="holds no failing point"):
        FakeBench(-5.0).search(SETUP, 0.01, 0.01)


def test_a_pass_below_a_failing_offset_is_noted():
    bench = FakeBench(0.5, holes=[(-1.05, -0.95)])
    value, notes = bench.search(SETUP, 0.01, 0.01)
    assert 0.5 <= value < 0.51
    assert notes and "not between" in notes[0]


def test_pulse_widths_start_above_zero():
    bench = FakeBench(0.3)
    bench.search(PULSE, 0.01, 0.01)
    assert min(min(offsets) for offsets in bench.tried) >= constraints.PULSE_SPAN[0] > 0


def test_pulse_waveform_keeps_its_width_when_narrower_than_its_ramp():
    vdd = 1.8
    wave = constraints._Wave(0, vdd)
    wave.pulse(2e-9, 0.2e-9, 1.5)
    (t0, v0), (t1, v1), (t2, v2) = wave.points[1:]
    # Half swing is crossed at 2.0 ns going up and at 2.2 ns coming down
    up = t0 + (t1 - t0) * (0.9 - v0) / (v1 - v0)
    down = t1 + (t2 - t1) * (v1 - 0.9) / (v1 - v2)
    assert up == pytest.approx(2e-9) and down == pytest.approx(2.2e-9)
    assert 0.9 < v1 < vdd


def half_swing_crossings(points, vdd):
    """Times at which a PWL waveform crosses half supply, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return found


@pytest.mark.parametrize("level", [0, 1], ids=["high pulse", "low pulse"])
@pytest.mark.parametrize("width", [0.2e-9, 0.9e-9, 3.0e-9], ids=["triangle", "short", "full"])
def test_a_pulse_crosses_half_swing_at_both_ends_from_either_level(level, width):
    vdd = 1.8
    wave = constraints._Wave(level, vdd)
    wave.pulse(2e-9, width, 1.5)
    assert half_swing_crossings(wave.points, vdd) == pytest.approx([2e-9, 2e-9 + width])
    # The pulse heads for the other rail and never passes it
    peak = max(value for _, value in wave.points) if level == 0 else min(value for _, value in wave.points)
    assert 0 <= peak <= vdd and abs(peak - level * vdd) > vdd / 2


@pytest.mark.parametrize("level", [1, 0], ids=["rise", "fall"])
@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_an_edge_crosses_half_swing_at_its_middle(level, slew):
    vdd = 1.8
    wave = constraints._Wave(1 - level, vdd)
    wave.edge(3e-9, level, slew)
    assert half_swing_crossings(wave.points, vdd) == pytest.approx([3e-9])


@pytest.mark.parametrize("search", [search for search in searches(PINS) if search.kind == "pulse"], ids=lambda search: f"{search.constrained}-{search.edge}")
def test_each_pulse_width_is_driven_on_its_own_pin(search):
    width = 0.9
    event = constraints.T_EVENT
    waves = constraints.waveforms(search, PINS, width, 0.01, 0.01, 1.8)
    # Keep the moves near the event; the clear's release and the loading clock pulse come well before
    moves = {pin: [time for time in half_swing_crossings(waves[pin], 1.8) if time > event - 2e-9] for pin in (PINS.clock, PINS.clear)}
    other = PINS.clear if search.constrained == PINS.clock else PINS.clock

    # The clock's low pulse ends on the capturing rise at the event; the other pulses start there
    first = event - width * constraints.NS if (search.constrained, search.edge) == (PINS.clock, "fall") else event
    assert moves[search.constrained] == pytest.approx([first, first + width * constraints.NS])
    assert moves[other] == []


@pytest.mark.parametrize("clear_level, release", [(0, "rise"), (1, "fall")], ids=["active low", "active high"])
def test_recovery_and_removal_are_searched_on_the_release_edge(clear_level, release):
    pins = FlopPins("CLK", "D", "CLR", clear_level, "Q")
    found = {search.kind: search for search in searches(pins) if search.constrained == "CLR"}
    assert found["recovery"].edge == release and found["removal"].edge == release
    # The clear's pulse width is taken on the asserting edge, the other one
    assert found["pulse"].edge != release

    # In the waveform, the clear moves to its released level at the constrained instant
    offset = 0.3
    clear = constraints.waveforms(found["recovery"], pins, offset, 0.01, 0.01, 1.8)["CLR"]
    event = constraints.T_EVENT - offset * constraints.NS
    before = [value for time, value in clear if time < event - 0.1e-9][-1]
    after = [value for time, value in clear if time > event + 0.1e-9][0]
    assert before == pytest.approx(clear_level * 1.8) and after == pytest.approx((1 - clear_level) * 1.8)


@pytest.mark.parametrize("search", searches(PINS), ids=lambda search: f"{search.kind}-{search.table}-{search.constrained}")
def test_every_waveform_fits_the_run_at_the_extremes(search):
    span = constraints.PULSE_SPAN if search.kind == "pulse" else constraints.SPAN
    reference = constraints.PULSE_REFERENCE if search.kind == "pulse" else constraints.REFERENCE_OFFSET
    end = constraints.T_END_PULSE if search.kind == "pulse" else constraints.T_END
    for offset in (*span, reference):
        for related, constrained in ((0.01, 0.01), (1.5, 1.5), (0.01, 1.5), (1.5, 0.01)):
            waves = constraints.waveforms(search, PINS, offset, related, constrained, 1.8)
            for pin, points in waves.items():
                times = [time for time, _ in points[:-1]]
                assert times == sorted(times), (pin, offset)
                assert times[-1] < end - 0.3e-9, (pin, offset, related, constrained)


@pytest.mark.parametrize("search", searches(PINS), ids=lambda search: f"{search.kind}-{search.table}-{search.constrained}")
def test_every_search_lands_just_above_its_boundary(search):
    span = constraints.PULSE_SPAN if search.kind == "pulse" else constraints.SPAN
    boundary = span[0] + 0.37 * (span[1] - span[0])
    bench = FakeBench(boundary)
    value, _ = bench.search(search, 0.5, 0.01)
    step = resolution(span[1] - span[0], constraints.ROUNDS)
    assert boundary <= value < boundary + step * 1.0001


def test_the_next_grid_point_is_guessed_from_its_neighbours():
    assert constraints.predict([], []) is None
    assert constraints.predict([], [0.1]) == 0.1
    assert constraints.predict([], [0.1, 0.3]) == pytest.approx(0.5)
    assert constraints.predict([[0.1, 0.3, 0.6]], []) == 0.1
    # The row below sits 0.05 lower at its first point, so its second is guessed 0.05 below the one above
    assert constraints.predict([[0.1, 0.3, 0.6]], [0.05]) == pytest.approx(0.25)


class SweepBench(FakeBench):
    """Q takes its new level from one offset and meets the delay criterion from a later one."""

    def __init__(self, captured, works):
        super().__init__(works)
        self.capture_boundary = captured

    def trial(self, search, offsets, related_slew, constrained_slew):
        self.captured = [offset >= self.capture_boundary for offset in offsets]
        return super().trial(search, offsets, related_slew, constrained_slew)


def test_the_sweep_finds_both_boundaries_on_its_fine_step():
    step = (constraints.SWEEP_SPAN[1] - constraints.SWEEP_SPAN[0]) / (constraints.COPIES - 1) / (constraints.COPIES + 1) ** (constraints.SWEEP_ROUNDS - 1)
    captured, works = SweepBench(0.0267, 0.0450).sweep(SETUP, 0.01, 0.01)
    assert 0.0267 <= captured < 0.0267 + step * 1.0001 and 0.0450 <= works < 0.0450 + step * 1.0001
    assert step < 0.3e-3
