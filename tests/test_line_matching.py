# Matched-width settling and the two sizing rules
import numpy as np
import pytest

from ketline.fit.law import Law
from ketline.line import matching
from ketline.line import staircase as model

VDD = 3.3
TIME = np.linspace(0.0, 10e-9, 10001)
CHECK = 2.5e-9


def wave(after):
    """A near end at 0 V until the check instant, then `after` (a function of time)."""
    return np.where(TIME < CHECK, 0.0, after(TIME))


@pytest.mark.parametrize("share, settled", [(0.0501, False), (0.0499, True)])
def test_a_near_end_just_either_side_of_five_per_cent(share, settled):
    near = wave(lambda t: np.full_like(t, VDD * (1 - share)))
    distance = matching.settling(TIME, near, VDD, VDD, CHECK)
    assert (distance <= matching.SETTLE_LIMIT_PCT) is settled


def test_a_near_end_that_comes_in_and_leaves_again_is_not_settled():
    near = wave(lambda t: np.where(t < 8e-9, VDD * 0.99, VDD * 0.9))
    assert matching.settling(TIME, near, VDD, VDD, CHECK) == pytest.approx(10.0)


def test_a_near_end_that_never_arrives_is_not_settled():
    near = wave(lambda t: np.full_like(t, VDD / 2))
    assert matching.settling(TIME, near, VDD, VDD, CHECK) == pytest.approx(50.0)


def test_a_falling_near_end_is_held_to_ground():
    near = np.where(TIME < CHECK, VDD, 0.1)
    assert matching.settling(TIME, near, 0.0, VDD, CHECK) == pytest.approx(0.1 / VDD * 100)


def test_a_run_that_ends_before_the_check_or_a_garbled_one_fails():
    with pytest.raises(matching.MatchingError):
        matching.settling(TIME, np.zeros_like(TIME), VDD, VDD, 11e-9)
    with pytest.raises(matching.MatchingError):
        matching.settling(TIME, np.zeros(5), VDD, VDD, CHECK)


def test_the_check_instant_in_closed_form():
    # 2 x 1 ns + 0.25 ns + 3 x 50 ohm x 0.1 pF after t0 = 0.3 ns
    assert matching.settle_time(0.3e-9, 1e-9, 0.25e-9, 50.0) == pytest.approx(2.565e-9)


def test_the_linear_rule_is_eq_15_where_half_the_supply_saturates_and_wider_where_it_does_not():
    saturating = Law(B=5e-5, n=1.2, K=0.85, m=0.5, lam=0.06, vt=0.96, w_over_l=10 / 0.6)
    # V_Dsat = 0.85 x 2.34^0.5 = 1.30 V, under VDD / 2
    assert model.linear_rule_units(saturating, VDD, 50.0) == pytest.approx(model.matched_units(saturating, VDD, 50.0))
    late = Law(B=2e-5, n=1.4, K=1.6, m=0.66, lam=0.12, vt=0.95, w_over_l=10 / 0.6)
    # V_Dsat = 1.6 x 2.35^0.66 = 2.81 V: at VDD / 2 the device is linear and passes less than eq. (15) assumes
    assert model.linear_rule_units(late, VDD, 50.0) > 1.05 * model.matched_units(late, VDD, 50.0)


def test_the_largest_distance_is_found_early_or_late():
    early = wave(lambda t: np.where(t < 3e-9, VDD * 0.92, VDD * 0.99))
    late = wave(lambda t: np.where(t < 8e-9, VDD * 0.99, VDD * 0.92))
    assert matching.settling(TIME, early, VDD, VDD, CHECK) == pytest.approx(8.0)
    assert matching.settling(TIME, late, VDD, VDD, CHECK) == pytest.approx(8.0)
