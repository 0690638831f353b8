# The fitted law on a line against eq. (6) by hand
from pathlib import Path

import pytest
from spawn import in_fresh_process

from ketline import corners
from ketline.fit import playback
from ketline.fit.law import Law
from ketline.line.model import LineError, line_parameters

CORNER = corners.corner("tt_027")
P_LAW = Law(B=1.7e-5, n=1.4, K=0.95, m=0.67, lam=0.13, vt=0.98, w_over_l=10 / 0.6)
N_LAW = Law(B=5.1e-5, n=1.2, K=0.85, m=0.5, lam=0.07, vt=0.96, w_over_l=10 / 0.6)


def law_only(workdir, cases):
    from ketline.fit import devices
    from ketline.spice.cache import NoCache
    from ketline.spice.deck import Deck
    from ketline.spice.measure import Plateaus
    from ketline.spice.session import Point, Session, tran

    units = devices.driver_units()
    lines, measures, stop = [f"* fitted law alone on a line\nvdd vddio 0 {CORNER.vddio:g}"], [], 0.0
    for number, case in enumerate(cases):
        copy, td = playback._copy(number, case, units, {"p": P_LAW, "n": N_LAW}, CORNER.vddio)
        # Keep the input, the law and its line; leave the transistors out, so no model is needed
        lines += [line for line in copy if not line.startswith(("x", "tt", "cft"))]
        initial = 0.0 if case.edge == "rise" else CORNER.vddio
        measures.append(Plateaus(f"v{number}", f"out_b{number}", initial, case.edge, 0.02 * CORNER.vddio, td, 1, playback.START))
        stop = max(stop, playback.START + 3 * td)
    deck = Deck("law only", "\n".join(lines + [".option method=gear reltol=1e-5", ".end"]))
    with Session(deck, Path(workdir), NoCache()) as session:
        values = session.run(Point("law only", tran(1e-12, stop, 5e-12), 1_000_000, measures))
    return [values[f"v{number}"][1] for number in range(len(cases))]


def hand_v1(law, units, z0, vdd):
    # Eq. (6): V1 = I_ps1 (1 + lam V_DD) Z0 / (1 + lam I_ps1 Z0), with I_ps1 the saturation current without lam
    current = units * law.w_over_l * law.B * (vdd - law.vt) ** law.n
    return current * (1 + law.lam * vdd) * z0 / (1 + law.lam * current * z0)


@pytest.mark.spice
def test_the_first_plateau_of_the_law_is_eq_6(tmp_path):
    cases = [playback.Case(50.0, 1.0, 4, "rise"), playback.Case(50.0, 1.0, 4, "fall")]
    measured = in_fresh_process(law_only, str(tmp_path), cases)
    rise = hand_v1(P_LAW, 4, 50.0, CORNER.vddio)
    fall = CORNER.vddio - hand_v1(N_LAW, 4, 50.0, CORNER.vddio)
    print(f"V1 rising {measured[0]:.4f} V against {rise:.4f} V by hand; falling {measured[1]:.4f} V against {fall:.4f} V")
    # Both stay saturated, where eq. (6) holds
    assert CORNER.vddio - rise > P_LAW.vdsat(CORNER.vddio) and fall > N_LAW.vdsat(CORNER.vddio)
    assert measured[0] == pytest.approx(rise, rel=0.005)
    assert measured[1] == pytest.approx(fall, rel=0.005)


def test_the_line_parameters_by_hand():
    z0, td = line_parameters(25e-9, 10e-12)
    assert z0 == pytest.approx(50.0) and td == pytest.approx(0.5e-9)
    z0, td = line_parameters(*playback.Case(75.0, 2.0, 4, "rise").lc)
    assert z0 == pytest.approx(75.0) and td == pytest.approx(2e-9)


@pytest.mark.parametrize("inductance, capacitance", [(-25e-9, 10e-12), (25e-9, 0.0), ("25n", 10e-12), (float("nan"), 10e-12), (None, 1e-12)])
def test_a_bad_line_fails(inductance, capacitance):
    with pytest.raises(LineError):
        line_parameters(inductance, capacitance)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_plateau_in_either_order(order):
    rows = [{"error_pct": 1.2, "k": 1}, {"error_pct": 3.4, "k": 2}]
    if order:
        rows.reverse()
    assert playback.worst(rows)["k"] == 2
    with pytest.raises(playback.PlaybackError):
        playback.worst([])
