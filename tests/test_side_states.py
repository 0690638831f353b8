# Side state choice tests
import pytest

from ketline.characterise import cells, run


class FakeBench:
    """Gives each side state made-up delays, in ns, at whatever point is asked."""

    def __init__(self, delays):
        self.delays = delays
        self.results = {}

    def select(self, spec):
        self.spec = spec
        self.results = {}
        return self

    def drive_resistance(self):
        self.resistance = 1000.0

    def load_index(self):
        return [0.001, 0.01, 0.1]

    def simulate(self, slews, loads):
        rise, fall = self.delays[tuple(sorted(self.spec.side.items()))]
        for slew in slews:
            for load in loads:
                self.results[(slew, load)] = {"cell_rise": rise, "cell_fall": fall, "rise_transition": 0.05, "fall_transition": 0.04}


def spec():
    return cells.ArcSpec("A1_N", "X", {"A2_N": 0, "B1": 0, "B2": 1}, "negative_unate", [{"A2_N": 0, "B1": 0, "B2": 0}])


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_slowest_side_state_wins_in_either_order(slow_first):
    slow, fast = (0.30, 0.20), (0.29, 0.15)
    delays = {
        (("A2_N", 0), ("B1", 0), ("B2", 1)): slow if slow_first else fast,
        (("A2_N", 0), ("B1", 0), ("B2", 0)): fast if slow_first else slow,
    }
    chosen, spread = run.slowest_side(FakeBench(delays), spec(), lambda message: None)
    expected = {"A2_N": 0, "B1": 0, "B2": 1} if slow_first else {"A2_N": 0, "B1": 0, "B2": 0}
    assert chosen.side == expected
    # The other state's fall is 25 % faster than the slowest's: (0.15 - 0.20) / 0.20
    others = {row["table"]: row["vs_slowest_pct"] for row in spread if row["side"] != expected}
    assert others["cell_fall"] == pytest.approx(-25.0)
    assert others["cell_rise"] == pytest.approx((0.29 - 0.30) / 0.30 * 100)


def test_an_arc_with_one_side_state_is_not_probed():
    single = cells.ArcSpec("A", "Y", {}, "negative_unate")
    chosen, spread = run.slowest_side(None, single, lambda message: None)
    assert chosen is single and spread == []
