# Arc stimuli
from dataclasses import dataclass, field

NS = 1e-9

# Side pins move on fast ramps, well before the related pin's edge
SIDE_RAMP = 0.02 * NS
PREP = 1.5 * NS
LEAD = 0.1 * NS
# A held output is let go just before the edge that drives it
PULL_RELEASE = 0.05 * NS
PULL_SIEMENS = 1e-2


@dataclass
class Phase:
    related_edge: str
    name: str = None
    output_edge: str = None
    delay_table: str = None
    slew_table: str = None
    # (share of the prep time, pin, level) set on fast ramps before the related edge
    prep: list = field(default_factory=list)
    # The rail the output is held at until just before the related edge
    pull: int = None

    @property
    def measured(self):
        return self.name is not None


@dataclass
class Stimulus:
    related: str
    output: str
    timing_type: str
    sense: str
    initial: dict
    phases: list
    static: dict = field(default_factory=dict)
    when: str = None
    # Stimuli of their own transients, whose measured phases together make this one's
    split: list = None

    @property
    def parts(self):
        return self.split or [self]

    @property
    def driven(self):
        return list(self.initial)

    @property
    def tables(self):
        names = []
        for phase in self.phases:
            if phase.measured:
                names += [phase.delay_table, phase.slew_table]
        return names

    @property
    def pulled(self):
        return any(phase.pull is not None for phase in self.phases)


@dataclass
class Timeline:
    waveforms: dict
    pulls: dict
    windows: list
    stop: float


def _edge_tables(output_edge):
    return ("cell_rise", "rise_transition") if output_edge == "rise" else ("cell_fall", "fall_transition")


def _measured(name, related_edge, output_edge, **extra):
    delay_table, slew_table = _edge_tables(output_edge)
    return Phase(related_edge, name, output_edge, delay_table, slew_table, **extra)


def combinational(related, output, side, sense):
    rise_out = "rise" if sense == "positive_unate" else "fall"
    fall_out = "fall" if rise_out == "rise" else "rise"
    return Stimulus(
        related, output, "combinational", sense, {related: 0},
        [_measured("r", "rise", rise_out), _measured("f", "fall", fall_out)],
        static=dict(side),
    )


def rising_edge(clock, output, data, clear_pin, clear_level):
    """Clock to output: capture a 1, then a 0, each on a rising clock edge."""
    released = 1 - clear_level
    return Stimulus(
        clock, output, "rising_edge", "non_unate",
        {clock: 0, data: 1, clear_pin: clear_level},
        [
            _measured("r", "rise", "rise", prep=[(0.0, clear_pin, released)]),
            Phase("fall", prep=[(0.0, data, 0)]),
            _measured("f", "rise", "fall"),
        ],
    )


def clear(clear_pin, clear_level, output, clock, data, clock_level):
    """Clear to output: load a 1 with a clock pulse, then assert the clear with the clock at `clock_level`.

    The output is also pulled to the supply while the 1 is loaded, so that it starts from the rail
    whatever its load, without waiting six time constants of its own pull-up.
    """
    released = 1 - clear_level
    release_edge = "rise" if released else "fall"
    assert_edge = "fall" if released else "rise"
    pulse = [(0.0, clock, 1)] + ([] if clock_level else [(0.4, clock, 0)])
    return Stimulus(
        clear_pin, output, "clear", "positive_unate" if assert_edge == "fall" else "negative_unate",
        {clear_pin: clear_level, clock: 0, data: 1},
        [Phase(release_edge), _measured("f", assert_edge, "fall", prep=pulse, pull=1)],
    )


def three_state_enable(enable_pin, output, data, enabling_level):
    """Each edge in a transient of its own, the output held at the other rail from the operating point
    until just before the enabling edge, as on a bus held by another driver."""
    enable_edge = "rise" if enabling_level else "fall"
    sense = "negative_unate" if enable_edge == "fall" else "positive_unate"

    def part(data_level, name, output_edge, rail):
        initial = {enable_pin: 1 - enabling_level, data: data_level}
        return Stimulus(enable_pin, output, "three_state_enable", sense, initial, [_measured(name, enable_edge, output_edge, pull=rail)])

    rise, fall = part(1, "r", "rise", 0), part(0, "f", "fall", 1)
    return Stimulus(enable_pin, output, "three_state_enable", sense, dict(rise.initial), rise.phases + fall.phases, split=[rise, fall])


def three_state_disable(enable_pin, output, data, enabling_level):
    """Drive low, then turn off; drive high, then turn off. Output 0 to Z is cell_rise, as in Liberty."""
    enable_edge = "rise" if enabling_level else "fall"
    disable_edge = "fall" if enabling_level else "rise"
    return Stimulus(
        enable_pin, output, "three_state_disable", "positive_unate" if disable_edge == "rise" else "negative_unate",
        {enable_pin: enabling_level, data: 0},
        [
            Phase(disable_edge, "r", None, "cell_rise", "rise_transition", prep=[(0.0, data, 0)]),
            Phase(enable_edge, prep=[(0.0, data, 1)]),
            Phase(disable_edge, "f", None, "cell_fall", "fall_transition"),
        ],
    )


def _ramp_points(points, at, level, duration, vdd):
    # Step a waveform to `level` over `duration` from time `at`
    current = points[-1][1]
    target = level * vdd
    if abs(current - target) < 1e-12:
        return
    points.append((at, current))
    points.append((at + duration, target))


def timeline(stimulus, slew, window, vdd, quiet=None):
    """PWL points for each driven pin and pull, and the measurement window of each phase.

    A phase that measures nothing lasts `quiet` instead of `window`, since its edge does not
    move the output onto the load.
    """
    t_ramp = slew / 0.6 * NS
    waveforms = {pin: [(0.0, level * vdd)] for pin, level in stimulus.initial.items()}
    # The first phase's pull holds the output from the operating point on, so that the inner nodes
    # start settled: a disabled ebufn_2 held for only the prep time enabled 3.5 ps faster at 1 fF
    pulls = {0: [(0.0, 0.0)], 1: [(0.0, 0.0)]}
    windows = []
    start = LEAD
    for phase in stimulus.phases:
        prep = PREP if phase.prep or phase.pull is not None else 0.0
        for share, pin, level in phase.prep:
            _ramp_points(waveforms[pin], start + share * prep, level, SIDE_RAMP, vdd)
        edge = start + prep
        if phase.pull is not None:
            held = pulls[phase.pull]
            if not windows:
                held[:] = [(0.0, PULL_SIEMENS)]
            elif held[-1][1] == 0.0:
                held += [(start, 0.0), (start + SIDE_RAMP, PULL_SIEMENS)]
            held += [(edge - PULL_RELEASE - SIDE_RAMP, PULL_SIEMENS), (edge - PULL_RELEASE, 0.0)]
        level = 1 if phase.related_edge == "rise" else 0
        _ramp_points(waveforms[stimulus.related], edge, level, t_ramp, 1.0 * vdd)
        end = edge + (window if phase.measured or quiet is None else quiet)
        windows.append((phase, edge, end))
        start = end
    stop = start
    # Hold every level past the stop so that ngspice never extrapolates
    for points in list(waveforms.values()) + list(pulls.values()):
        points.append((2 * stop, points[-1][1]))
    return Timeline(waveforms, pulls, windows, stop)


# PWL corners are set on a 0.1 ps grid: two sources whose corners differ by a rounding error
# gave ngspice breakpoints 1e-23 s apart and a "timestep too small" abort
TIME_GRID = 1e-13


def pwl(points):
    times = [round(time / TIME_GRID) * TIME_GRID for time, _ in points]
    for before, after in zip(times, times[1:]):
        if not after > before:
            raise ValueError(f"PWL corners at {before:.4g} and {after:.4g} s are closer than the {TIME_GRID:g} s grid")
    return "[ " + " ".join(f"{time:.13g} {value:.12g}" for time, (_, value) in zip(times, points)) + " ]"
