# Pad bench: ports, the load index and the stimulus
import pytest

from ketline import corners
from ketline.pad import bench, run, tasks
from ketline.spice.cache import NoCache


def test_the_schematic_ports_hold_every_rail_and_control():
    ports = bench.schematic_ports()
    print(f"{len(ports)} ports: {' '.join(ports)}")
    for pin in list(bench.SUPPLIES) + list(bench.STRONG) + ["OUT", "PAD"]:
        assert pin in ports
    assert ports.index("DM[2]") < ports.index("DM[1]") < ports.index("DM[0]")


def test_a_missing_kit_netlist_fails_with_its_path(tmp_path):
    with pytest.raises(bench.PadBenchError, match="nokit"):
        bench.schematic_ports(tmp_path / "nokit.spice")


def test_the_load_index_starts_just_above_the_pad_capacitance():
    loads = tasks.load_index(1.05)
    assert loads[0] == pytest.approx(1.06) and loads[-1] == pytest.approx(120.0)
    assert len(loads) == tasks.LOAD_COUNT and all(b > a for a, b in zip(loads, loads[1:]))
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)
    with pytest.raises(run.PadRunError):
        tasks.load_index(0.0)
    with pytest.raises(run.PadRunError):
        tasks.load_index(130.0)


DRIVE = {"rise": 60.0, "fall": 23.0}


@pytest.mark.parametrize("load, refused", [(1.049, True), (1.051, False)])
def test_a_total_load_below_the_pad_capacitance_is_refused_before_any_run(tmp_path, load, refused):
    corner = corners.corner("tt_027")
    arc = bench.PadArcBench(corner, "* no models", tmp_path / "pad.spice", tmp_path, NoCache())

    # Stop at the first simulation: reaching it means the load was accepted
    class Reached(Exception):
        pass

    def stop(point):
        raise Reached(point.commands)

    arc.session.run = stop
    if refused:
        with pytest.raises(bench.PadBenchError, match="below the PAD pin"):
            arc.run(0.3, load, 1.05, DRIVE)
    else:
        with pytest.raises(Reached) as reached:
            arc.run(0.3, load, 1.05, DRIVE)
        commands = reached.value.args[0]
        # 1.051 pF less 1.05 pF of pin leaves 1 fF outside
        assert "alter cload = 1e-15" in commands


def test_each_out_edge_is_followed_by_its_own_window():
    rise_window = bench.window(120e-12, DRIVE["rise"], 0.5e-9)
    fall_window = bench.window(120e-12, DRIVE["fall"], 0.5e-9)
    assert rise_window == pytest.approx(bench.EDGE_TIME + 0.5e-9 + 6 * 60.0 * 120e-12)
    assert fall_window == pytest.approx(bench.EDGE_TIME + 0.5e-9 + 6 * 23.0 * 120e-12)
    edges = bench.Edges(0.3e-9, rise_window, fall_window)
    first_rise, first_fall, rise, fall = edges.times()
    assert first_fall - first_rise == pytest.approx(rise_window) and fall - rise == pytest.approx(rise_window)
    assert rise - first_fall == pytest.approx(fall_window) and edges.stop - fall == pytest.approx(fall_window)
    assert edges.ramp == pytest.approx(0.5e-9)


def test_the_window_covers_a_resistor_settling_to_two_per_cent():
    import math

    # An ideal R C reaches 2 % of its step after R C ln 50 = 3.91 R C, inside the 6 R C given
    resistance, capacitance = 80.0, 50e-12
    settle = resistance * capacitance * math.log(50)
    assert bench.window(capacitance, resistance) - bench.EDGE_TIME >= settle
    for drive, load in ((0.0, 1e-12), (-5.0, 1e-12), (50.0, -1e-12)):
        with pytest.raises(bench.PadBenchError):
            bench.window(load, drive)


@pytest.mark.parametrize("initial, final", [(0.0, 1.6), (3.3, 1.2)])
def test_tau_of_an_ideal_source_through_a_known_resistance(initial, final):
    import numpy as np

    # A step through 50 ohm into 20 pF: 20 to 80 % takes R C ln 4, so tau = 1.386 ns / 0.6 = 2.310 ns
    resistance, capacitance, at = 50.0, 20e-12, 1e-9
    time = np.linspace(0.0, 20e-9, 20001)
    wave = np.where(time < at, initial, final + (initial - final) * np.exp(-(time - at) / (resistance * capacitance)))
    tau, start_level = bench.step_tau(time, wave, 0.5e-9, 19e-9, final)
    assert tau == pytest.approx(resistance * capacitance * np.log(4) / 0.6, rel=2e-3)
    assert start_level == pytest.approx(initial)


def test_tau_of_a_pad_that_does_not_move_or_a_window_outside_the_run_fails():
    import numpy as np

    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(bench.PadBenchError):
        bench.step_tau(time, np.full_like(time, 1.0), 1e-9, 9e-9, 1.0)
    with pytest.raises(bench.PadBenchError):
        bench.step_tau(time, time * 1e8, 1e-9, 11e-9, 1.0)


@pytest.mark.parametrize(
    "mode, edge, timing",
    [
        ("DM=010", "rise", (bench.WEAK_RISE_TAU_WINDOW, bench.WEAK_RISE_TAU_TMAX)),
        ("DM=010", "fall", (bench.TAU_WINDOW, bench.TAU_TMAX)),
        ("DM=110", "rise", (bench.TAU_WINDOW, bench.TAU_TMAX)),
        ("DM=110", "fall", (bench.TAU_WINDOW, bench.TAU_TMAX)),
    ],
)
def test_only_the_weak_rise_into_z0_runs_a_short_window_at_a_fine_tmax(tmp_path, monkeypatch, mode, edge, timing):
    asked = []

    class Recorder:
        def __init__(self, *arguments, **options):
            self.static = options["static"]

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def run(self, slew, z0, edge, window, tmax):
            asked.append((self.static, slew, z0, edge, window, tmax))
            return {}

    monkeypatch.setattr(bench, "PadTauBench", Recorder)
    payload = {**tasks.corner_payload(corners.corner("tt_027"), tmp_path / "pad.spice", tmp_path, None, False), "workdir": str(tmp_path), "mode": mode, "z0": 50.0, "edge": edge}
    tasks.tau_task(payload)
    static = bench.WEAK if mode == "DM=010" else bench.STRONG
    assert asked == [(static, tasks.TAU_SLEW, 50.0, edge, *timing)]


def test_a_tau_window_short_of_the_creep_sample_or_without_a_tmax_fails(tmp_path):
    tau = bench.PadTauBench(corners.corner("tt_027"), "* no models", tmp_path / "pad.spice", tmp_path, NoCache())
    with pytest.raises(bench.PadBenchError, match="does not reach"):
        tau.run(0.1, 50.0, "rise", window=bench.TAU_CREEP_AT * (1 - 1e-6))
    with pytest.raises(bench.PadBenchError, match="TMAX above zero"):
        tau.run(0.1, 50.0, "rise", window=bench.TAU_WINDOW, tmax=0.0)


def test_an_edge_that_stops_short_of_80_per_cent_of_its_dc_step_fails():
    import numpy as np

    # The wave settles at 0.7 V of a 1.0 V DC step, so 80 % is never passed
    time = np.linspace(0.0, 20e-9, 2001)
    wave = np.where(time < 1e-9, 0.0, 0.7 * (1 - np.exp(-(time - 1e-9) / 1e-9)))
    with pytest.raises(bench.PadBenchError, match="reached 0.7"):
        bench.step_tau(time, wave, 0.5e-9, 19e-9, 1.0)
    tau, _ = bench.step_tau(time, wave, 0.5e-9, 19e-9, 0.75)
    assert tau > 0


def test_a_point_that_fails_in_every_window_names_each_try(tmp_path):
    from ketline.spice.session import SimulationError

    corner = corners.corner("tt_027")
    arc = bench.PadArcBench(corner, "* no models", tmp_path / "pad.spice", tmp_path, NoCache())
    tried = []

    # Fail each run as a window cut short would, and note its stop time
    def short(point):
        tried.append(float(point.analysis.split()[2]))
        raise SimulationError("pad_arc", point.label, "low: pad never reaches its final level 0 V")

    arc.session.run = short
    with pytest.raises(bench.PadBenchError, match="load 20 pF failed in all 3 windows") as failed:
        arc.run(0.5, 20.0, 1.96, DRIVE)
    print(failed.value)
    assert len(tried) == bench.WINDOW_TRIES
    assert tried[1] - 1e-9 == pytest.approx(bench.WINDOW_GROWTH * (tried[0] - 1e-9))
    assert "windows x4" in str(failed.value) and "never reaches" in str(failed.value)


def test_a_point_that_settles_on_its_second_try_is_measured(tmp_path):
    from ketline.spice.session import SimulationError

    corner = corners.corner("tt_027")
    arc = bench.PadArcBench(corner, "* no models", tmp_path / "pad.spice", tmp_path, NoCache())
    tries = []

    def second(point):
        tries.append(point.label)
        if len(tries) == 1:
            raise SimulationError("pad_arc", point.label, "high: pad never reaches its final level")
        return {"cell_rise": 4e-9, "cell_fall": 5e-9, "rise_transition": 2e-9, "fall_transition": 3e-9}

    arc.session.run = second
    values = arc.run(0.5, 20.0, 1.96, DRIVE)
    assert len(tries) == 2 and values == pytest.approx({"cell_rise": 4.0, "cell_fall": 5.0, "rise_transition": 2.0, "fall_transition": 3.0})


@pytest.mark.parametrize("up, down, fails", [(0.0275, -0.0717, False), (-0.0275, -0.0717, True), (0.0275, 0.0717, True)])
def test_the_drive_resistance_is_half_swing_over_the_current_of_each_side(tmp_path, up, down, fails):
    corner = corners.corner("tt_027")
    drive = bench.PadDriveBench(corner, "* no models", tmp_path / "pad.spice", tmp_path, NoCache())

    # A pull-up sources current into the holding source and a pull-down sinks it
    def answer(point):
        return {"current": up if "alter vout = 1.8" in point.commands else down}

    drive.session.run = answer
    if fails:
        with pytest.raises(bench.PadBenchError, match="no current"):
            drive.measure()
        return
    found = drive.measure()
    assert found["rise"] == pytest.approx(1.65 / 0.0275) and found["fall"] == pytest.approx(1.65 / 0.0717)
    assert found["rise"] > found["fall"]


# PAD's capacitance on a stand-in pad: an ideal capacitor from PAD to ground and nothing else
STAND_IN_PF = 2.0


def capacitance_of_a_stand_in(workdir):
    from pathlib import Path

    ports = bench.schematic_ports()
    netlist = Path(workdir) / "stand_in.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* stand-in pad: {STAND_IN_PF:g} pF on PAD\n.subckt {bench.CELL} {' '.join(ports)}\ncpad PAD VSSD {STAND_IN_PF:g}p\n.ends {bench.CELL}\n")
    with bench.PadCapacitanceBench(corners.corner("tt_027"), "* no models", netlist, Path(workdir) / "run", NoCache()) as capacitance_bench:
        return capacitance_bench.measure(), capacitance_bench.session.peak_share


def test_pad_capacitance_reads_back_a_stand_in_and_its_run_is_bounded_within_reach(tmp_path):
    from spawn import in_fresh_process

    found, share = in_fresh_process(capacitance_of_a_stand_in, str(tmp_path))
    print(f"stand-in of {STAND_IN_PF:g} pF: {found['rise']:.5f} pF rising, {found['fall']:.5f} pF falling; the run took {share:.3%} of its bound on time points")
    assert found["rise"] == pytest.approx(STAND_IN_PF, rel=5e-3) and found["fall"] == pytest.approx(STAND_IN_PF, rel=5e-3)
    # A bound that no run comes near would never stop a run that goes astray
    assert 0.01 < share <= 1.0


# The weaker mode, DM = 3'b010: one measured edge a transient
WEAK_DRIVE = {"rise": 4800.0, "fall": 23.0}


def weak_point(tmp_path, edge, load=60.0, slew=0.5):
    weak = bench.PadWeakBench(corners.corner("tt_027"), "* no models", tmp_path / "pad.spice", tmp_path, NoCache())
    windows = {side: bench.window(load * 1e-12, WEAK_DRIVE[side], slew * 1e-9 / 0.6) for side in ("rise", "fall")}
    return weak.point(slew, load, load - 1.96, edge, windows), windows


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_weak_mode_point_steps_at_its_own_window_with_no_ceiling(tmp_path, edge):
    point, windows = weak_point(tmp_path, edge)
    step, stop, _, tmax = (float(word) for word in point.analysis.split()[1:])
    assert tmax == pytest.approx(windows[edge] / bench.TMAX_PER_WINDOW) and step == pytest.approx(tmax / 10)
    if edge == "rise":
        assert tmax > 10 * bench.TMAX_CEILING
    assert point.limit == bench.WEAK_POINTS_PER_TMAX * int(stop / tmax) + bench.POINTS_SPARE

    # OUT makes three edges for a rise and four for a fall, the last one measured up to the stop
    out = point.commands[0].split("= [")[1].split("]")[0].split()
    times = [float(value) for value in out[0::2]]
    levels = [float(value) for value in out[1::2]]
    edges = [at for at, before, after in zip(times[1:], levels, levels[1:]) if before != after]
    assert len(edges) == (3 if edge == "rise" else 4)
    measured = edges[-1] - 0.5e-9 / 0.6
    # The fall settles over twice its window and at its undoubled window's TMAX
    settle = windows[edge] * (bench.WEAK_FALL_GROWTH if edge == "fall" else 1.0)
    assert stop == pytest.approx(measured + settle, rel=1e-9)
    # Either edge follows a fall that had twice its window
    assert edges[2] - edges[1] == pytest.approx(2 * windows["fall"], rel=1e-9)
    # A corner with no step marks the end of the fast part, so the step can grow after it
    assert times[-2] == pytest.approx(measured + 0.5e-9 / 0.6 + bench.EDGE_TIME, rel=1e-9) and levels[-2] == levels[-3]

    # The precharge is on for each rise that is not measured and off for the measured edge
    helper = point.commands[1].split("= [")[1].split("]")[0].split()
    on = [float(at) for at, level in zip(helper[0::2], helper[1::2]) if float(level) == 1.0]
    assert len(on) == (2 if edge == "rise" else 4) and max(on) < measured - bench.PRECHARGE_SETTLE
    names = {measure.name for measure in point.measures}
    assert names == ({"low", "cell_rise", "rise_transition", "high"} if edge == "rise" else {"high", "cell_fall", "fall_transition", "low"})


def test_a_weak_mode_point_refuses_an_unknown_edge_and_a_load_below_the_pad(tmp_path):
    weak = bench.PadWeakBench(corners.corner("tt_027"), "* no models", tmp_path / "pad.spice", tmp_path, NoCache())
    with pytest.raises(bench.PadBenchError, match="rise or a fall"):
        weak.run(0.5, 20.0, 1.96, WEAK_DRIVE, "both")
    with pytest.raises(bench.PadBenchError, match="below the PAD pin"):
        weak.run(0.5, 1.9, 1.96, WEAK_DRIVE, "rise")


# A stand-in pad in DM = 3'b010: PAD pulled up through 4.8 kOhm as OUT rises and down through 23 ohm
# as it falls, each share following OUT, on 1.96 pF of its own
def weak_stand_in(workdir, edge, drive_ohm):
    from pathlib import Path

    ports = bench.schematic_ports()
    netlist = Path(workdir) / "stand_in.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    share = "(v(OUT) / 1.8)"
    netlist.write_text(
        f"* stand-in pad in DM = 3'b010\n.subckt {bench.CELL} {' '.join(ports)}\n"
        f"bdrive VSSD PAD i = {share} * (v(VDDIO) - v(PAD)) / 4800 - (1 - {share}) * v(PAD) / 23\n"
        f"cpad PAD VSSD 1.96p\n.ends {bench.CELL}\n"
    )
    with bench.PadWeakBench(corners.corner("tt_027"), "* no models", netlist, Path(workdir) / "run", NoCache()) as weak:
        try:
            return weak.run(0.5, 60.0, 1.96, drive_ohm, edge), weak.session.peak_share
        except bench.PadBenchError as error:
            return str(error), None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_weak_mode_point_at_the_top_load_settles_and_agrees_with_its_r_c(tmp_path, edge):
    import math

    from spawn import in_fresh_process

    found, share = in_fresh_process(weak_stand_in, str(tmp_path), edge, WEAK_DRIVE)
    assert share is not None, found
    print(f"stand-in {edge} at {tasks.WEAK_LOAD_TOP:g} pF: {found}, {share:.3%} of the bound on time points")
    assert 0.0 < share <= 1.0
    # By hand: R C ln 2 after OUT's midpoint and R C ln 4 from 20 to 80 %, R C = 288 ns rising and
    # 1.38 ns falling; the pull-down's share follows OUT over a ramp of 0.6 R C, so the fall is held
    # more loosely, still tightly enough to tell a doubled R or a rise
    resistance = WEAK_DRIVE[edge]
    time_constant = resistance * 60e-12 / 1e-9
    if edge == "rise":
        assert found["cell_rise"] == pytest.approx(time_constant * math.log(2), rel=0.01)
        assert found["rise_transition"] == pytest.approx(time_constant * math.log(4), rel=0.01)
    else:
        assert found["cell_fall"] == pytest.approx(time_constant * math.log(2), rel=0.15)
        assert found["fall_transition"] == pytest.approx(time_constant * math.log(4), rel=0.15)


def test_a_weak_rise_whose_window_is_cut_short_fails_with_the_deck_and_point_named(tmp_path):
    from spawn import in_fresh_process

    # A drive ten times too strong sizes every window, grown twice, short of the 2 % settling
    message, share = in_fresh_process(weak_stand_in, str(tmp_path), "rise", {"rise": 480.0, "fall": 23.0})
    print(message)
    assert share is None
    assert "DM=010, rise at slew 0.5 ns, load 60 pF failed in all 3 windows" in message
    assert "pad OUT to PAD, DM=010" in message and "DM=010 rise, slew 0.5 ns, load 60 pF" in message and "never reaches" in message
