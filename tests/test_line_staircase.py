# The staircase equations against their closed forms
import pytest

from ketline.fit.law import Law
from ketline.line import staircase as model
from ketline.line.model import LineError, from_z0_td, line_parameters

# A p device of the fitted kind; 10 units on a 50 ohm line at 3.3 V
LAW = Law(B=2e-5, n=1.4, K=1.0, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
DRIVE = model.Drive(LAW, 10, 3.3)
Z0 = 50.0


def test_saturation_current_and_voltage_in_closed_form():
    # 3.3 - 0.95 = 2.35 V; 2.35^1.4 = 3.3076; 10 x 16.667 x 2e-5 x 3.3076 = 11.025 mA; 2.35^0.66 = 1.7575
    assert DRIVE.saturation_current == pytest.approx(11.025e-3, rel=1e-4)
    assert DRIVE.saturation_voltage == pytest.approx(1.7575, rel=1e-4)


def test_eq_6_in_closed_form():
    # V1 = 11.025 mA x (1 + 0.12 x 3.3) x 50 / (1 + 0.12 x 11.025 mA x 50) = 0.76953 / 1.06615
    assert model.first_wave(DRIVE, Z0) == pytest.approx(0.72179, rel=1e-4)


def test_eq_7_in_closed_form():
    # V2 = 11.025 mA x (1 + 0.12 x (3.3 - 2 x 0.72179)) x 50 / 1.06615 = 0.67404 / 1.06615
    assert model.saturated_wave(DRIVE, Z0, 0.72179) == pytest.approx(0.63222, rel=1e-4)


def test_eq_9_in_closed_form():
    # After 1.2 V of waves: P = (3.3 - 2.4) / 1.7575 = 0.51208; 50 x 11.025 mA x (2 - P) P = 0.42008;
    # the denominator 1 + 2 x 50 x 11.025 mA x (1 - P) / 1.7575 = 1.30626
    assert model.linear_wave(DRIVE, Z0, 1.2) == pytest.approx(0.32159, rel=1e-4)


def test_the_linearisation_error_in_closed_form():
    # Same point: Z0 I_ps1 / V_dsp1 = 0.55124 / 1.7575 = 0.31365, u = 0.32159 / 1.7575 = 0.18298,
    # 0.31365 x 0.18298 / 1.30626 = 0.043936
    assert model.linearisation_error(DRIVE, Z0, 1.2, 0.32159) == pytest.approx(0.043936, rel=1e-3)


def test_the_linearisation_error_is_the_first_order_gap_to_eq_8():
    # Without lambda eq. (8) is solved exactly, and eq. (9) lies above it by about the stated share
    flat = model.Drive(Law(B=2e-5, n=1.4, K=1.0, m=0.66, lam=0.0, vt=0.95, w_over_l=10 / 0.6), 10, 3.3)
    linearised = model.linear_wave(flat, Z0, 1.2)
    solved = model.solved_wave(flat, Z0, 1.2)
    gap = linearised / solved - 1
    assert gap > 0
    assert model.linearisation_error(flat, Z0, 1.2, linearised) == pytest.approx(gap, rel=0.1)


def _total_at(drive, goal):
    """The sum of earlier waves at which eq. (9)'s linearisation error is `goal`, with P <= 1."""
    low = (drive.vdd - drive.saturation_voltage) / 2
    high = drive.vdd / 2
    for _ in range(100):
        middle = 0.5 * (low + high)
        error = model.linearisation_error(drive, Z0, middle, model.linear_wave(drive, Z0, middle))
        low, high = (middle, high) if error > goal else (low, middle)
    return 0.5 * (low + high)


@pytest.mark.parametrize("side, equation", [(-1e-6, "8"), (1e-6, "9")])
def test_eq_9_stands_only_within_its_linearisation_limit(side, equation):
    total = _total_at(DRIVE, model.LINEARISATION_LIMIT) + side
    assert model.linear_share(DRIVE, total) < 1
    assert model.linear_step(DRIVE, Z0, total)[1] == equation


def test_the_linear_step_does_not_jump_at_p_equal_to_one():
    # At P = 1 eq. (8) is solved on either side, so V_k is continuous there
    total = (DRIVE.vdd - DRIVE.saturation_voltage) / 2
    below, above = (model.linear_step(DRIVE, Z0, total + side) for side in (1e-7, -1e-7))
    assert model.linear_share(DRIVE, total + 1e-7) < 1 < model.linear_share(DRIVE, total - 1e-7)
    assert below[1] == above[1] == "8"
    assert below[0] == pytest.approx(above[0], rel=1e-5)


def test_eq_8_solved_meets_itself():
    wave = model.solved_wave(DRIVE, Z0, 0.3)
    assert wave == pytest.approx(Z0 * DRIVE.current(3.3, 3.3 - 0.6 - wave), rel=1e-7)


@pytest.mark.parametrize("side, region", [(-1e-4, "saturation"), (1e-4, "linear")])
def test_the_region_switches_on_each_side_of_its_condition(side, region):
    # Pick the sum of earlier waves so that VDD - 2 sum - V_k sits just above or below V_dsp1
    def margin(total):
        return 3.3 - 2 * total - model.saturated_wave(DRIVE, Z0, total) - DRIVE.saturation_voltage

    low, high = 0.0, 1.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if margin(middle) > 0 else (low, middle)
    total = low + side
    wave = model.saturated_wave(DRIVE, Z0, total)
    assert model.is_linear(DRIVE, total, wave) is (region == "linear")


def test_the_staircase_uses_each_equation_where_it_belongs():
    wide = model.Drive(LAW, 24, 3.3)
    steps = model.staircase(wide, Z0, 4)
    print([(step.k, step.equation, round(step.level, 4)) for step in steps])
    # 24 units saturate less than half the supply off the first wave, so the first step is linear and
    # the device is saturated at V_k = 0: eq. (8) is solved
    assert steps[0].equation == "8" and steps[0].region == "linear"
    # 4 units stay saturated for three steps and then enter the linear region just below P = 1, where
    # eq. (9) would overstate V_k, so eq. (8) is solved until the linearisation holds
    narrow = model.staircase(model.Drive(LAW, 4, 3.3), Z0, 8)
    print([(step.k, step.equation, round(step.level, 4)) for step in narrow])
    assert [step.equation for step in narrow] == ["6", "7", "7", "8", "8", "9", "9", "9"]
    # Each level is twice the earlier waves plus its own
    for step in narrow[1:]:
        assert step.level == pytest.approx(2 * sum(earlier.wave for earlier in narrow[: step.k - 1]) + step.wave)
    assert narrow[-1].level == pytest.approx(3.3, abs=0.3)


def test_eq_10_in_closed_form():
    assert model.ideal_levels(DRIVE, Z0, 3) == pytest.approx([0.55124, 1.65373, 2.75622], rel=1e-4)


def test_eq_15_in_closed_form():
    # 3.3 / (2 x 50 x 16.667 x 2e-5 x 3.3076 x (1 + 0.12 x 1.65))
    assert model.matched_units(LAW, 3.3, Z0) == pytest.approx(24.985, rel=1e-4)


def test_the_lumped_charge_of_a_constant_current_is_the_paper_s_crossing():
    # No lambda and a tiny V_Dsat make the device a current source once the ramp ends
    source = Law(B=2e-5, n=1.4, K=1e-3, m=0.66, lam=0.0, vt=0.95, w_over_l=10 / 0.6)
    drive = model.Drive(source, 10, 3.3)
    inductance, capacitance = from_z0_td(50.0, 1e-9)
    z0, td = line_parameters(inductance, capacitance)
    tau = 0.25e-9
    time, swing = model.lumped_charge(drive, tau, model.Lumped(capacitance, 0.0), 8e-9)
    delay = model.ramp_delay(source, 3.3, tau)
    for k in (1, 2, 3):
        level = (2 * k - 1) * drive.saturation_current * z0
        at = time[int((swing >= level).argmax())]
        assert at == pytest.approx((2 * k - 1) * td + delay, rel=2e-3)


def test_the_miller_charge_delays_the_lumped_crossing_by_its_charge_over_the_current():
    source = Law(B=2e-5, n=1.4, K=1e-3, m=0.66, lam=0.0, vt=0.95, w_over_l=10 / 0.6)
    drive = model.Drive(source, 10, 3.3)
    capacitance, miller, tau = 20e-12, 0.2e-12, 0.25e-9
    level = 1.0
    plain = model.lumped_charge(drive, tau, model.Lumped(capacitance, 0.0), 8e-9)
    coupled = model.lumped_charge(drive, tau, model.Lumped(capacitance, miller), 8e-9)
    first = plain[0][int((plain[1] >= level).argmax())]
    second = coupled[0][int((coupled[1] >= level).argmax())]
    # 0.2 pF x 3.3 V = 0.66 pC at 11.025 mA is 59.9 ps
    assert second - first == pytest.approx(59.9e-12, rel=0.01)


def test_ramp_delay_in_closed_form():
    # Without V_T or lambda and n = 1 the current rises linearly, so half the ramp is lost
    linear = Law(B=1e-4, n=1.0, K=1e-3, m=1.0, lam=0.0, vt=0.0, w_over_l=1.0)
    assert model.ramp_delay(linear, 3.3, 1e-9) == pytest.approx(0.5e-9, rel=1e-4)


@pytest.mark.parametrize("tau, capacitance, limit", [(0.0, 1e-12, 1e-9), (1e-10, -1e-12, 1e-9), (1e-10, 1e-12, 5e-11)])
def test_a_bad_lumped_case_fails(tau, capacitance, limit):
    with pytest.raises(LineError):
        model.lumped_charge(DRIVE, tau, model.Lumped(capacitance, 0.0), limit)


def test_a_supply_below_the_threshold_fails():
    with pytest.raises(LineError):
        model.Drive(LAW, 10, 0.9).saturation_current
