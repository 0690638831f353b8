# Line benches: the points, the deck's own line and the unit capacitances
from pathlib import Path

import pytest
from spawn import in_fresh_process

from ketline import corners
from ketline.fit.law import Law
from ketline.line import bench

CORNER = corners.corner("tt_027")
P_LAW = Law(B=1.8e-5, n=1.37, K=0.98, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
N_LAW = Law(B=5.5e-5, n=1.19, K=0.87, m=0.5, lam=0.06, vt=0.96, w_over_l=10 / 0.6)


def test_the_gated_points_are_the_grid_and_its_bands_and_the_drift_sweep_is_not_gated():
    cases = [case for group in bench.groups().values() for case in group]
    gated = [case for case in cases if case.gated]
    grid = [case for case in gated if case.td_ns in (0.5, 1.0, 2.0)]
    assert len(grid) == 6 * 3 * 3 * 3 * 2
    assert {case.ratio for case in grid} == {0.2, 0.3, 0.5, 0.75, 1.0, 1.2}
    assert {case.z0 for case in grid} == {30.0, 50.0, 75.0}
    assert {case.ramp_share for case in grid} == {0.1, 0.25, 0.5}
    # The bands hold W/W_M 0.58 and 0.65 falling on 40 Ohm at T_D 0.75 ns and tau 0.15 ns, and 0.65 on 45 Ohm at 1.5 ns
    for ratio, z0, td, share in ((0.58, 40.0, 0.75, 0.2), (0.65, 40.0, 0.75, 0.2), (0.65, 45.0, 1.5, 0.1)):
        assert bench.Case(ratio, z0, td, share, "fall") in gated
    assert len(gated) == len(grid) + 4 * 4 * 2 * 2 * 2 + 5 * 2 * 2
    assert len(set(gated)) == len(gated)
    drift = [case for case in cases if not case.gated]
    assert drift and all(1 < case.ramp_share < 2 for case in drift)


def test_each_band_edge_has_a_transient_of_its_own():
    for (td, share, edges), cases in bench.groups().items():
        assert {case.edge for case in cases} == ({"rise", "fall"} if edges == "both" else {edges})
        assert {(case.td_ns, case.ramp_share) for case in cases} == {(td, share)}


def test_the_deck_takes_z0_and_t_d_from_its_own_parameters():
    from ketline.fit import devices

    case = bench.Case(0.5, 50.0, 1.0, 0.25, "rise")
    width = bench.widths(case, {"p": P_LAW, "n": N_LAW}, CORNER.vddio)
    lines = bench._copy(3, case, devices.driver_units(), width, CORNER.vddio)
    line = next(text for text in lines if text.startswith("t3 "))
    assert "z0={sqrt(lt3/ct3)}" in line and "td={sqrt(lt3*ct3)}" in line
    assert any(text.startswith(".param lt3=5e-08 ct3=2e-11") for text in lines)
    # The lumped copy holds C_t and the far end
    assert any(text.startswith("cl3 out_c3 0 {ct3+1e-13}") for text in lines)


def capacitances(workdir):
    from ketline import kit
    from ketline.fit import devices, sweep
    from ketline.spice.cache import NoCache

    units = devices.driver_units()
    header = sweep.header(CORNER, kit.model_library())
    with bench.CapacitanceBench(units, CORNER, header, Path(workdir) / "ac", NoCache()) as capacitance_bench:
        return capacitance_bench.run()


def ramp(workdir):
    """Second simulation: an off n unit whose drain is ramped 0.3 V in 1 ns about half the supply."""
    from ketline import kit
    from ketline.fit import devices, sweep
    from ketline.spice.cache import NoCache
    from ketline.spice.deck import Deck
    from ketline.spice.measure import Value
    from ketline.spice.session import Point, Session, tran

    units = devices.driver_units()
    header = sweep.header(CORNER, kit.model_library())
    half = CORNER.vddio / 2
    lines = [
        "* n unit drain ramp",
        header,
        "vg g 0 0",
        f"vd d 0 pwl(0 {half - 0.15:g} 1n {half - 0.15:g} 2n {half + 0.15:g} 3n {half + 0.15:g})",
        units["n"].instance("u", "d", "g", "0", "0", 1),
        ".option method=gear reltol=1e-5",
        ".end",
    ]
    with Session(Deck("ramp", "\n".join(lines)), Path(workdir) / "ramp", NoCache()) as session:
        values = session.run(Point("ramp", tran(1e-12, 1.5e-9, 5e-12), 100000, [Value("current", "vd#branch")]))
    return abs(values["current"]) * 1e-9 / 0.3


@pytest.mark.spice
def test_the_ac_drain_capacitance_matches_a_ramped_drain(tmp_path):
    # Load each circuit in its own libngspice: a second circuit in one takes some four times as long to load
    print("reading the unit capacitances from the ac run, then ramping an off n unit's drain")
    found = in_fresh_process(capacitances, str(tmp_path))
    ramped = in_fresh_process(ramp, str(tmp_path))
    ac = found[("n", 0.0, "drain")]
    print(f"off n unit drain: {ac * 1e15:.3f} fF from the ac run, {ramped * 1e15:.3f} fF from the ramp")
    assert ac == pytest.approx(ramped, rel=0.05)
    assert all(value > 0 for value in found.values()) and len(found) == 8
