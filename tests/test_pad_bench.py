# Pad bench: ports, the load index and the stimulus
import pytest

from ketline import corners
from ketline.pad import bench, run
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
    loads = run.load_index(1.05)
    assert loads[0] == pytest.approx(1.06) and loads[-1] == pytest.approx(120.0)
    assert len(loads) == run.LOAD_COUNT and all(b > a for a, b in zip(loads, loads[1:]))
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)
    with pytest.raises(run.PadRunError):
        run.load_index(0.0)
    with pytest.raises(run.PadRunError):
        run.load_index(130.0)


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
            arc.run(0.3, load, 1.05)
    else:
        with pytest.raises(Reached) as reached:
            arc.run(0.3, load, 1.05)
        commands = reached.value.args[0]
        # 1.051 pF less 1.05 pF of pin leaves 1 fF outside
        assert "alter cload = 1e-15" in commands


def test_the_out_edges_leave_each_window_time_to_settle():
    edges = bench.Edges(0.3e-9, bench.window(120e-12))
    times = edges.times()
    assert all(b - a == pytest.approx(bench.EDGE_TIME + 6 * bench.DRIVE_OHM * 120e-12) for a, b in zip(times, times[1:]))
    assert edges.ramp == pytest.approx(0.5e-9)
    assert edges.stop == pytest.approx(times[-1] + edges.window)


@pytest.mark.parametrize("initial, final", [(0.0, 1.6), (3.3, 1.2)])
def test_tau_of_an_ideal_source_through_a_known_resistance(initial, final):
    import numpy as np

    # A step through 50 ohm into 20 pF: 20 to 80 % takes R C ln 4, so tau = 1.386 ns / 0.6 = 2.310 ns
    resistance, capacitance, at = 50.0, 20e-12, 1e-9
    time = np.linspace(0.0, 20e-9, 20001)
    wave = np.where(time < at, initial, final + (initial - final) * np.exp(-(time - at) / (resistance * capacitance)))
    tau, start_level, end_level = bench.step_tau(time, wave, 0.5e-9, 19e-9)
    assert tau == pytest.approx(resistance * capacitance * np.log(4) / 0.6, rel=2e-3)
    assert start_level == pytest.approx(initial) and end_level == pytest.approx(final, abs=1e-4)


def test_tau_of_a_pad_that_does_not_move_or_a_window_outside_the_run_fails():
    import numpy as np

    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(bench.PadBenchError):
        bench.step_tau(time, np.full_like(time, 1.0), 1e-9, 9e-9)
    with pytest.raises(bench.PadBenchError):
        bench.step_tau(time, time * 1e8, 1e-9, 11e-9)
