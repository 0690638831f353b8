# Device fit tests
import json
from pathlib import Path

import numpy as np
import pytest

from ketline import corners
from ketline.fit import devices, fit, run, sweep
from ketline.fit.law import Law
from ketline.fit.sweep import Sweep, SweepError

ROOT = Path(__file__).resolve().parents[1]
CORNER = corners.corner("tt_027")
KNOWN = Law(B=5.0e-5, n=1.25, K=0.85, m=0.5, lam=0.06, vt=0.95, w_over_l=5.0 * 2 / 0.6)


def made_up(law, offset=0.0, polarity="n", vmax=3.3):
    vgs = sweep.grid(vmax, offset)
    vds = sweep.grid(vmax, offset)
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    return Sweep(polarity, "tt_027", vgs, vds, law.current(grid_vgs, grid_vds))


# The law
def test_the_law_by_hand():
    # Saturation at V_GS 3.3, V_DS 3.3; the linear region halfway to V_Dsat
    overdrive = 3.3 - 0.95
    saturated = KNOWN.w_over_l * 5.0e-5 * overdrive**1.25 * (1 + 0.06 * 3.3)
    assert KNOWN.current(3.3, 3.3) == pytest.approx(saturated)
    vdsat = 0.85 * overdrive**0.5
    half = vdsat / 2
    linear = KNOWN.w_over_l * 5.0e-5 * overdrive**1.25 * (1 + 0.06 * half) * (2 - 0.5) * 0.5
    assert KNOWN.current(3.3, half) == pytest.approx(linear)
    assert KNOWN.current(0.9, 3.3) == 0.0
    # The two regions meet at V_Dsat
    assert KNOWN.current(3.3, vdsat * (1 - 1e-9)) == pytest.approx(KNOWN.current(3.3, vdsat * (1 + 1e-9)), rel=1e-6)


def test_below_zero_the_current_reverses_and_never_returns_to_zero():
    vds = np.linspace(-20.0, -0.01, 400)
    current = KNOWN.current(np.full_like(vds, 3.3), vds)
    assert np.all(current < 0) and np.all(np.diff(current) > 0)


def test_the_fit_recovers_known_parameters():
    fitted = fit.fit(made_up(KNOWN), KNOWN.w_over_l)
    for name in ("B", "n", "K", "m", "lam", "vt"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3), name
    found = fit.errors(fitted, made_up(KNOWN, 0.05), KNOWN.current(3.3, 3.3))
    assert found.relative_pct < 0.1 and found.on_pct < 0.01


def test_the_check_grid_never_enters_the_fit(tmp_path, monkeypatch):
    # Sweeps that come from the law itself, on the grid the bench was asked for
    class FakeBench:
        def __init__(self, *args, **kwargs):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            pass

        def sweep(self, polarity, offset=0.0):
            return made_up(KNOWN, offset, polarity)

    seen = []
    original = fit.fit

    def spy(data, w_over_l):
        seen.append(data)
        return original(data, w_over_l)

    monkeypatch.setattr(sweep, "SweepBench", FakeBench)
    monkeypatch.setattr(fit, "fit", spy)
    record, _, sweeps = run.fit_corner(CORNER, devices.driver_units(), CORNER.temp, tmp_path, None, log=print)
    assert len(seen) == 2
    for data in seen:
        assert data.vgs[0] == 0.0 and np.allclose(data.vgs / sweep.STEP, np.round(data.vgs / sweep.STEP))
    for fitted, checked in sweeps.values():
        assert checked.vgs[0] == pytest.approx(sweep.STEP / 2)
        assert not set(np.round(checked.vgs, 6)) & set(np.round(fitted.vgs, 6))
    assert record["temp"] == CORNER.temp


# The worst errors
def test_an_error_just_past_the_overdrive_limit_counts_relative(monkeypatch):
    law = Law(B=5.0e-5, n=1.25, K=0.85, m=0.5, lam=0.06, vt=1.0, w_over_l=KNOWN.w_over_l)
    on = 1e-3
    vgs = np.array([1.49999, 1.50001])
    check = Sweep("n", "tt_027", vgs, np.array([1.0]), np.array([[2e-5], [2e-5]]))
    found = fit.errors(law, check, on)
    model = law.current(vgs, np.array([1.0, 1.0]))
    # Just below V_T + 0.5 V the error is a share of I_on, just above it is relative to ngspice
    assert found.on_at == (1.49999, 1.0) and found.on_pct == pytest.approx(abs(model[0] - 2e-5) / on * 100)
    assert found.relative_at == (1.50001, 1.0) and found.relative_pct == pytest.approx(abs(model[1] - 2e-5) / 2e-5 * 100)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_of_two_unequal_errors_in_either_order(order):
    rows = [(3.0, (2.0, 1.0)), (7.5, (3.0, 0.5))]
    if order:
        rows.reverse()
    assert fit.worst(rows) == (7.5, (3.0, 0.5))
    assert fit.worst([]) is None


# Sweeps that must fail
@pytest.mark.parametrize(
    "case, change, message",
    [
        ("missing point", lambda raw: raw[:-1], "holds 15 points, not 16"),
        ("not a number", lambda raw: np.where(np.arange(raw.size) == 5, np.nan, raw), "not a number"),
        ("wrong sign", lambda raw: -raw, "its sign or its device is wrong"),
        ("reversed point", lambda raw: np.where(np.arange(raw.size) == 6, -0.5 * raw.min(), raw), "flows the wrong way"),
    ],
)
def test_a_bad_sweep_fails_with_its_device_and_corner(case, change, message):
    vgs = vds = np.array([0.0, 1.0, 2.0, 3.0])
    raw = -np.outer(vgs, vds).ravel() * 1e-4
    with pytest.raises(SweepError, match=message) as raised:
        sweep.check("n unit at ss_125 (fit grid)", vgs, vds, change(raw), sign=-1)
    assert "n unit at ss_125" in str(raised.value)


def test_the_grids_are_half_a_step_apart():
    assert list(sweep.grid(0.35)) == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert list(sweep.grid(0.35, 0.05)) == pytest.approx([0.05, 0.15, 0.25, 0.35])
    assert sweep.grid(3.3)[-1] == pytest.approx(3.3) and sweep.grid(3.3, 0.05)[-1] == pytest.approx(3.25)


# Headers
def test_the_sweep_header_puts_the_fit_temperature_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n")
    text = sweep.header(corners.corner("ss_125"), "models.lib", 27.0, header)
    assert text.splitlines() == [f'.include "{header.resolve()}"', ".temp 27"]
    assert sweep.header(corners.corner("ss_125"), "models.lib", path=header).splitlines() == [f'.include "{header.resolve()}"']
    own = sweep.header(corners.corner("ss_125"), "models.lib").splitlines()
    assert own == ['.lib "models.lib" ss', ".temp 125", ".param vddio=3"]


SS_125 = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_VDDIO": "3.0"}


@pytest.mark.parametrize(
    "change, message",
    [
        ({"SIGNOFF_TEMP": "27"}, "temp 27, the corner table 125"),
        ({"SIGNOFF_TEMP": "125.00001"}, "temp 125.00001"),
        ({"SIGNOFF_VDDIO": "3.3"}, "vddio 3.3"),
        ({"SIGNOFF_PROCESS": "tt"}, "process tt"),
        ({"SIGNOFF_VDDIO": "three"}, "not a number"),
        ({"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP is not set"),
    ],
)
def test_a_signoff_corner_unlike_the_table_is_refused(change, message):
    environ = {key: value for key, value in {**SS_125, **change}.items() if value is not None}
    with pytest.raises(run.DriverError, match=message):
        run.check_signoff_corner(corners.corner("ss_125"), environ)
    run.check_signoff_corner(corners.corner("ss_125"), {**SS_125, "SIGNOFF_TEMP": "125.0000001"})


def test_the_fit_temperature_is_each_corner_s_own():
    temps = {name: run.fit_temperature(corners.corner(name)) for name in ("tt_027", "ss_125", "ff_n40", "ss_150")}
    assert temps == {"tt_027": 27.0, "ss_125": 125.0, "ff_n40": -40.0, "ss_150": 150.0}


# Driver units from the kit
def test_the_driver_units_are_read_from_the_kit():
    units = devices.driver_units()
    assert units["n"].model == "sky130_fd_pr__nfet_g5v0d10v5" and units["p"].model == "sky130_fd_pr__pfet_g5v0d10v5"
    for unit in units.values():
        assert (unit.w, unit.l, unit.m) == (5.0, 0.6, 2) and unit.count > 10
        assert "topography" not in unit.params and "sa=" in unit.params


def test_the_unit_width_is_its_w_times_its_m():
    # The netlist's unit is w=5.0 l=0.6 m=2: two 5 um devices in parallel, 10 um over 0.6 um
    for unit in devices.driver_units().values():
        assert unit.width == pytest.approx(5.0 * 2)
        assert unit.w_over_l == pytest.approx(5.0 * 2 / 0.6)


def test_a_netlist_without_the_unit_fails(tmp_path):
    text = devices.netlist_path().read_text()
    broken = tmp_path / "pads.spice"
    broken.write_text(text.replace("sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6", "sky130_fd_pr__nfet_05v0 m=2 w=5.0 l=0.6"))
    with pytest.raises(devices.DeviceError, match="driver unit was not found"):
        devices.driver_units(broken)
    with pytest.raises(devices.DeviceError, match="is missing"):
        devices.driver_units(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(devices.DeviceError, match="holds no subcircuit"):
        devices.driver_units(tmp_path / "empty.spice")


# Written fits
@pytest.mark.built
def test_every_fitted_corner_has_a_fit_at_its_own_temperature(fitted_corners):
    folder = ROOT / "build" / "fit"
    print(f"fits of this run: {', '.join(fitted_corners)}")
    records = {path.stem: json.loads(path.read_text()) for path in folder.glob("*.json")} if folder.is_dir() else {}
    missing = sorted(set(fitted_corners) - set(records))
    assert not missing, f"no fit in {folder} for {', '.join(missing)}; run ketline fit first"
    for name in fitted_corners:
        record = records[name]
        assert record["temp"] == corners.corner(name).temp, name
        assert record["extrapolated"] == corners.corner(name).extrapolated
        assert (ROOT / "build" / "report" / "fit" / f"{name}_nfet.png").is_file()
    temps = {records[name]["temp"] for name in fitted_corners}
    assert temps == {corners.corner(name).temp for name in fitted_corners} and len(temps) > 1
