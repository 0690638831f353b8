# Short-circuit energy: eq. (21), the K_a fit, the bound and the ngspice reference
import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from spawn import in_fresh_process

from ketline import corners
from ketline.fit import run as fit_run
from ketline.fit.law import Law
from ketline.line import energy
from ketline.line import staircase as model

ROOT = Path(__file__).resolve().parents[1]
P_LAW = Law(B=2e-5, n=1.4, K=1.0, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
N_LAW = Law(B=5e-5, n=1.2, K=0.85, m=0.5, lam=0.06, vt=0.96, w_over_l=10 / 0.6)
P_DRIVE = model.Drive(P_LAW, 28, 3.3)
N_DRIVE = model.Drive(N_LAW, 12, 3.3)
TAU = 0.25e-9


def test_eq_20_times_in_closed_form():
    # t_n = 0.96 / 3.3 x 250 ps, t_p = (1 - 0.95 / 3.3) x 250 ps, t_s = t_n + 0.65 (t_p - t_n)
    start, at, stop = energy.ramp_times(P_LAW, N_LAW, 3.3, TAU)
    assert (start, at, stop) == pytest.approx((72.727e-12, 141.174e-12, 178.030e-12), rel=1e-4)


def test_peak_current_in_closed_form():
    # At t_s the input is 1.8635 V: the NMOS's 8.853 mA into 50 ohm has pulled the output down by
    # 0.5166 V (eq. (5)); the PMOS with 0.4865 V of overdrive has V_Dsat 0.6215 V, so it is linear:
    # 3.6147 mA x (2 - 0.8312) x 0.8312 = 3.5117 mA
    assert float(energy.output_swing(N_DRIVE, 50.0, TAU, 141.174e-12)) == pytest.approx(0.51660, rel=1e-4)
    assert energy.peak_current(P_DRIVE, N_DRIVE, 50.0, TAU) == pytest.approx(3.5117e-3, rel=1e-4)


def test_eq_21_in_closed_form():
    # Without I_GS the two triangles make VDD / 2 x I_p,max x (t_p - t_n) = 1.65 x 3.5117 mA x 105.30 ps
    assert energy.model_energy(P_DRIVE, N_DRIVE, 50.0, TAU, 0.0, 0.0) == pytest.approx(610.2e-15, rel=1e-3)
    # With C_GS of 100 fF and 80 fF: I_GS1 1.32 mA, I_GS2 1.056 mA; t_x 42.72 ps, t_y 25.77 ps;
    # 1.65 x (42.72 ps x 2.1917 mA + 25.77 ps x 2.4557 mA)
    assert energy.model_energy(P_DRIVE, N_DRIVE, 50.0, TAU, 100e-15, 80e-15) == pytest.approx(258.9e-15, rel=1e-3)


def test_a_gate_current_above_the_peak_adds_nothing():
    assert energy.model_energy(P_DRIVE, N_DRIVE, 50.0, TAU, 1e-12, 1e-12) == 0.0


def test_k_a_is_fitted_on_the_fit_widths_alone():
    model_values = {0.2: 1.0, 0.3: 2.0, 0.5: 3.0, 0.75: 4.0, 1.0: 5.0, 1.2: 6.0}
    reference = {0.2: 9.0, 0.3: 9.0, 0.5: 6.0, 0.75: 9.0, 1.0: 10.0, 1.2: 9.0}
    assert energy.fit_correction(model_values, reference, energy.RATIOS) == pytest.approx((3 * 6 + 5 * 10) / (9 + 25))
    # A gated width's values must not move K_a
    moved = {**reference, **{ratio: 1e3 for ratio in energy.gated_ratios()}}
    assert energy.fit_correction(model_values, moved, energy.RATIOS) == energy.fit_correction(model_values, reference, energy.RATIOS)
    assert not set(energy.FITTED) & set(energy.gated_ratios())
    assert energy.gated_ratios() == [0.2, 0.3, 0.75, 1.2]


def test_a_result_whose_fit_saw_a_gated_width_is_refused():
    from ketline.line import matching
    from ketline.line.model import LineError

    rows = [{"ratio": ratio, "gated": ratio not in (0.5, 1.0, 1.2)} for ratio in energy.RATIOS]
    with pytest.raises(LineError):
        matching.check_fit_points(rows)
    matching.check_fit_points([{"ratio": ratio, "gated": ratio not in energy.FITTED} for ratio in energy.RATIOS])


def test_no_energy_at_the_fit_widths_fails():
    with pytest.raises(energy.EnergyError):
        energy.fit_correction({ratio: 0.0 for ratio in energy.RATIOS}, {ratio: 1.0 for ratio in energy.RATIOS}, energy.RATIOS)


@pytest.mark.parametrize(
    "reference_fj, bound_fj",
    [(1187.6, 59.0), (1199.0, 59.0), (1200.0, 60.0), (99.9, 4.9), (20000.0, 1000.0)],
)
def test_the_bound_is_five_per_cent_rounded_down_to_two_figures(reference_fj, bound_fj):
    assert energy.bound_from_reference(reference_fj * energy.FJ) == pytest.approx(bound_fj)


def test_the_stated_bound_is_the_one_signoff_and_the_readme_hold():
    config = tomllib.loads((ROOT / "signoff" / "driver.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "energy")
    assert row["max"] == energy.BOUND_FJ and row["corners"] == [energy.GATED_CORNER] and row["unit"] == "fJ"
    readme = (ROOT / "README.md").read_text()
    assert re.search(rf"\b{energy.BOUND_FJ:g} fJ\b", readme)


def test_a_missing_or_garbled_fit_file_fails_with_its_path(tmp_path):
    corner = corners.corner("tt_027")
    missing = tmp_path / "tt_027.json"
    with pytest.raises(fit_run.DriverError, match=re.escape(str(missing))):
        fit_run.load_fit(missing, corner)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt_027", "devices": ')
    with pytest.raises(fit_run.DriverError, match=re.escape(str(garbled))):
        fit_run.load_fit(garbled, corner)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"corner": "tt_027", "temp": 27, "devices": {"n": {"law": N_LAW.as_dict()}, "p": {"law": {"B": 1e-5}}}}))
    with pytest.raises(fit_run.DriverError, match=re.escape(str(short))):
        fit_run.load_fit(short, corner)
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"corner": "ss_125", "temp": 125, "devices": {p: {"law": law.as_dict()} for p, law in (("n", N_LAW), ("p", P_LAW))}}))
    with pytest.raises(fit_run.DriverError, match="not tt_027"):
        fit_run.load_fit(other, corner)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"corner": "tt_027", "temp": 27, "devices": {p: {"law": law.as_dict()} for p, law in (("n", N_LAW), ("p", P_LAW))}}))
    _, laws = fit_run.load_fit(good, corner)
    assert laws["p"] == P_LAW


def one_width(workdir):
    from ketline import kit
    from ketline.fit import devices, sweep
    from ketline.spice.cache import NoCache

    corner = corners.corner("tt_027")
    units = devices.driver_units()
    header = sweep.header(corner, kit.model_library())
    laws = {"p": P_LAW, "n": N_LAW}
    with energy.EnergyBench(units, laws, corner, header, Path(workdir), NoCache(), ratios=(1.0,)) as bench:
        return bench.run()[1.0], bench.widths[0]


def law_energy(width):
    """VDDIO times the fitted PMOS law's current over the ramp, its V_SD the output's fall of eq. (5)."""
    p_drive, n_drive = model.Drive(P_LAW, width["p"], 3.3), model.Drive(N_LAW, width["n"], 3.3)
    time = np.linspace(0.0, TAU, 11)
    fall = energy.output_swing(n_drive, 50.0, TAU, time)
    current = [p_drive.current(3.3 - 3.3 * t / TAU, v) for t, v in zip(time, fall)]
    return 3.3 * float(np.trapezoid(current, time))


@pytest.mark.spice
def test_the_channel_energy_at_the_matched_width_against_the_law_and_the_supply(tmp_path):
    measured, width = in_fresh_process(one_width, str(tmp_path))
    from_law = law_energy(width)
    print(
        f"W/W_M 1 ({width['p']:.2f} p and {width['n']:.2f} n units): channel {measured['reference_j'] * 1e15:.1f} fJ, "
        f"from the law {from_law * 1e15:.1f} fJ; charges over the ramp: channel {measured['channel_charge_c'] * 1e15:.0f} fC, "
        f"source terminal {measured['source_charge_c'] * 1e15:.0f} fC, gate {measured['gate_charge_c'] * 1e15:.0f} fC"
    )
    # Within a third either way: a factor of 2, or the other edge's charging current, is caught
    assert 0.75 < measured["reference_j"] / from_law < 1.33
    # The supply's terminal returns gate charge while the input rises: its net charge is negative,
    # and it differs from the channel's by most of the gate charge
    difference = measured["channel_charge_c"] - measured["source_charge_c"]
    assert measured["source_charge_c"] < 0 < measured["channel_charge_c"]
    assert 0.5 * measured["gate_charge_c"] < difference < measured["gate_charge_c"]
