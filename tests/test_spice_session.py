# Session tests
import os
import pickle
import re
import string
from pathlib import Path

import pytest
from spawn import in_fresh_process

from ketline.spice.binding import BindingError, CountExceeded, open_binding
from ketline.spice.cache import Cache
from ketline.spice.deck import Deck, DeckError
from ketline.spice.measure import Delay, Slew
from ketline.spice.session import Point, SimulationError, tran

CASES = Path(__file__).parent / "cases" / "spice"

HAND_DELAY = 0.693147e-9
ANALYSIS = tran(5e-12, 10e-9, 5e-12)
LIMIT = 100_000


def rc_deck(context=None):
    template = string.Template((CASES / "rc.sp").read_text())
    text = template.substitute(
        resistance="1k", capacitance="1p", rise="1n", rise_end="1.001n", fall="20n", fall_end="20.001n", swing="1"
    )
    return Deck("rc", text, dict(context or {"r": "1k", "c": "1p"}))


def case_deck(name):
    return Deck(name, (CASES / f"{name}.sp").read_text(), {"case": name.replace("_", " ")})


def delay_measures():
    return [Delay("delay", "src", "rise", "out", "rise", 1.0, 0.0, 10e-9), Slew("slew", "out", "rise", 1.0, 0.0, 10e-9)]


def count_entries(root):
    return len([path for path in Path(root).rglob("*") if path.is_file()])


# Bindings
def measure_with_binding(workdir, binding_name, environment_binding):
    from ketline.spice.session import Session

    if environment_binding:
        os.environ["KETLINE_BINDING"] = environment_binding
    else:
        os.environ.pop("KETLINE_BINDING", None)
    with Session(rc_deck(), workdir, binding_name=binding_name) as session:
        name = session.binding.name
        print(f"running the rc delay through the {name} binding")
        values = session.run(Point("rc delay", ANALYSIS, LIMIT, delay_measures()))

    # Ask for the other binding in the same process
    other = "inspice" if name == "ctypes" else "ctypes"
    try:
        Session(rc_deck(), workdir, binding_name=other).open()
        refusal = None
    except BindingError as error:
        refusal = str(error)
    return {"binding": name, "values": values, "refusal": refusal}


@pytest.mark.spice
def test_bindings_give_the_same_delay(tmp_path):
    inspice = in_fresh_process(measure_with_binding, str(tmp_path / "inspice"), "inspice", None)
    fallback = in_fresh_process(measure_with_binding, str(tmp_path / "ctypes"), None, "ctypes")
    print(f"inspice {inspice['values']}, ctypes {fallback['values']}")

    assert inspice["binding"] == "inspice"
    assert fallback["binding"] == "ctypes"
    for name in ("delay", "slew"):
        assert fallback["values"][name] == pytest.approx(inspice["values"][name], rel=1e-9), name
    assert inspice["values"]["delay"] == pytest.approx(HAND_DELAY, rel=0.01)

    # Check each process refused a second binding
    assert "already holds the inspice binding" in inspice["refusal"]
    assert "already holds the ctypes binding" in fallback["refusal"]


def test_unknown_binding_name_is_refused():
    with pytest.raises(ValueError, match="unknown binding 'nobinding'"):
        open_binding("nobinding")


# Failing points
def rc_point(label, measures=None, limit=LIMIT):
    return Point(label, ANALYSIS, limit, measures or delay_measures())


FAILURES = {
    "unknown model": (lambda: case_deck("unknown_model"), None, "undefined_diode"),
    "unknown command": (lambda: case_deck("unknown_command"), None, "frobnicate"),
    "dropped line": (lambda: case_deck("dropped_line"), None, "r1 src out' is not a valid resistor instance line"),
    "aborted transient": (lambda: case_deck("parallel_sources"), None, "Timestep too small"),
    "missing crossing": (
        lambda: rc_deck({"case": "missing crossing"}),
        lambda: rc_point("window too short", [Delay("short", "src", "rise", "out", "rise", 1.0, 0.5e-9, 1.5e-9)]),
        r"short: out never crosses 50% \(rise\) in its window",
    ),
    "missing vector": (
        lambda: rc_deck({"case": "missing vector"}),
        lambda: rc_point("node not in the deck", [Slew("nowhere_slew", "nowhere", "rise", 1.0, 0.0, 10e-9)]),
        "no vector nowhere",
    ),
    "tiny limit": (
        lambda: rc_deck({"case": "tiny limit"}),
        lambda: rc_point("limit 5", limit=5),
        "passed its bound of 5 accepted time points",
    ),
}


def run_failing_point(root, case):
    from ketline.spice.session import Session

    make_deck, make_point, _ = FAILURES[case]
    deck = make_deck()
    cache = Cache(Path(root) / "cache")
    outcome = {"describe": deck.describe()}
    with Session(deck, Path(root) / "run", cache) as session:
        # Run a good point first where the deck allows one
        if make_point is not None:
            session.run(rc_point("good point"))
            point = make_point()
        else:
            point = rc_point(f"{case} point")
        outcome["label"] = point.label
        outcome["entries_before"] = count_entries(Path(root) / "cache")
        print(f"{case}: running {point.label} with {outcome['entries_before']} cache entries")
        try:
            outcome["values"] = session.run(point)
        except SimulationError as error:
            outcome.update(message=str(error), deck=error.deck, point=error.point)
    outcome["entries_after"] = count_entries(Path(root) / "cache")
    return outcome


@pytest.mark.spice
@pytest.mark.parametrize("case", list(FAILURES))
def test_failing_point_raises_and_caches_nothing(tmp_path, case):
    outcome = in_fresh_process(run_failing_point, str(tmp_path), case)
    print(outcome.get("message") or outcome)

    assert "message" in outcome, f"{case} gave values {outcome.get('values')}"
    assert outcome["describe"] in outcome["message"]
    assert outcome["label"] in outcome["message"]
    assert outcome["deck"] == outcome["describe"] and outcome["label"] in outcome["point"]
    assert re.search(FAILURES[case][2], outcome["message"]), outcome["message"]

    # Check the failed point left the cache as it was
    assert outcome["entries_after"] == outcome["entries_before"]
    assert outcome["entries_before"] == (0 if FAILURES[case][1] is None else 1)


def raise_from_worker(root):
    from ketline.spice.session import Session

    deck = rc_deck({"case": "raised"})
    with Session(deck, Path(root) / "run") as session:
        session.run(rc_point("limit 3", limit=3))


@pytest.mark.spice
def test_simulation_error_crosses_a_process_pool(tmp_path):
    with pytest.raises(SimulationError) as caught:
        in_fresh_process(raise_from_worker, str(tmp_path))
    print(caught.value)
    assert caught.value.deck == "deck rc (case raised)"
    assert caught.value.point == "limit 3"
    assert "passed its bound of 3" in caught.value.reason


# Bound on accepted time points
def run_near_the_limit(root):
    from ketline.spice.session import Session

    outcome = {}
    with Session(rc_deck(), Path(root) / "run") as session:
        session.run(rc_point("load"))

        # Count the accepted points of one run
        count = session.binding.run_counted(ANALYSIS, LIMIT)
        outcome["count"] = count
        outcome["samples"] = len(session.binding.vector("time"))
        session.binding.command("destroy all")
        print(f"the rc transient accepts {count} time points")

        for label, limit in (("at the limit", count), ("one past the limit", count - 1), ("after a halt", count)):
            try:
                outcome[label] = session.run(rc_point(label, limit=limit))
            except SimulationError as error:
                outcome[label] = str(error)
            outcome[label + " count"] = session.binding.points
    return outcome


@pytest.mark.spice
def test_limit_passes_at_the_count_and_fails_one_below(tmp_path):
    outcome = in_fresh_process(run_near_the_limit, str(tmp_path))
    count = outcome["count"]
    print(outcome)

    assert count > 100 and outcome["samples"] == count
    assert outcome["at the limit"]["delay"] == pytest.approx(HAND_DELAY, rel=0.01)
    assert outcome["at the limit count"] == count

    # Check one point fewer stops the run and names the deck and point
    failed = outcome["one past the limit"]
    assert isinstance(failed, str)
    assert "deck rc (r 1k, c 1p), point one past the limit" in failed
    assert f"bound of {count - 1} accepted time points" in failed
    assert outcome["one past the limit count"] == count

    # Check the halted run leaves nothing behind for the next point
    assert outcome["after a halt"] == outcome["at the limit"]
    assert outcome["after a halt count"] == count


def run_two_orders(root):
    from ketline.spice.session import Session

    with Session(rc_deck(), Path(root) / "run") as session:
        session.run(rc_point("count", limit=LIMIT))
        count = session.binding.points

    # Run a half share and a quarter share in each order
    shares = {}
    for order in ((2, 4), (4, 2)):
        with Session(rc_deck(), Path(root) / "run") as session:
            for factor in order:
                session.run(rc_point(f"limit {factor} times the count", limit=factor * count))
            shares[f"{order[0]} then {order[1]}"] = session.peak_share
    return shares


@pytest.mark.spice
def test_peak_share_keeps_the_greatest_in_either_order(tmp_path):
    shares = in_fresh_process(run_two_orders, str(tmp_path))
    print(shares)
    assert shares == {"2 then 4": pytest.approx(0.5), "4 then 2": pytest.approx(0.5)}


# Points and transients
def test_point_refuses_a_transient_without_tmax():
    for analysis in ("tran 1e-12 1e-08", "tran 1e-12 1e-08 0", "tran 1e-12 1e-08 0 1e-12 uic"):
        with pytest.raises(DeckError, match="point p: a transient must give step, stop, start and TMAX"):
            Point("p", analysis, LIMIT, [])
    assert Point("p", "tran 1e-12 1e-08 0 1e-12", LIMIT, []).limit == LIMIT
    assert Point("p", "op", 10, []).analysis == "op"


def test_point_refuses_a_limit_that_is_not_positive():
    for limit in (0, -1):
        with pytest.raises(DeckError, match="point p: the bound on accepted time points must be positive"):
            Point("p", ANALYSIS, limit, [])
    assert Point("p", ANALYSIS, 1, []).limit == 1


def test_tran_always_carries_tmax():
    assert tran(1e-12, 1e-8, 2e-12) == "tran 1e-12 1e-08 0 2e-12"
    assert tran(1e-12, 1e-8, 2e-12, start=1e-9).split() == ["tran", "1e-12", "1e-08", "1e-09", "2e-12"]
    for step, stop, tmax, start in ((0, 1e-8, 1e-12, 0), (1e-12, 1e-8, 0, 0), (1e-12, 1e-8, 1e-12, 1e-8), (1e-12, 1e-8, -1e-12, 0)):
        with pytest.raises(DeckError, match="bad transient"):
            tran(step, stop, tmax, start)


def test_describe_names_the_deck_and_its_context():
    assert rc_deck().describe() == "deck rc (r 1k, c 1p)"
    assert Deck("rc", "").describe() == "deck rc"


def test_errors_survive_pickling():
    for error in (
        SimulationError("deck rc (r 1k)", "p1", "why"),
        BindingError("load circuit", ["Error on line 4", "could not find a valid modelname"]),
        CountExceeded("tran 1e-12 1e-08 0 1e-12", 12, 5),
    ):
        copy = pickle.loads(pickle.dumps(error))
        assert type(copy) is type(error) and str(copy) == str(error)
        assert vars(copy) == vars(error)


# A circuit kept between sessions of one deck
def run_resident(root):
    from ketline.spice.session import Session

    def rc_with(resistance):
        template = string.Template((CASES / "rc.sp").read_text())
        text = template.substitute(resistance=resistance, capacitance="1p", rise="1n", rise_end="1.001n", fall="20n", fall_end="20.001n", swing="1")
        return Deck("rc", text, {"r": resistance})

    outcome = {}
    for step, (resistance, point) in enumerate([("1k", "good"), ("1k", "good"), ("2k", "good"), ("2k", "halted"), ("2k", "good")]):
        with Session(rc_with(resistance), Path(root) / "run") as session:
            try:
                values = session.run(rc_point(point, limit=5 if point == "halted" else LIMIT))
            except SimulationError:
                values = None
            outcome[step] = {"loaded": session.load_seconds > 0, "values": values}
    return outcome


@pytest.mark.spice
def test_a_session_of_the_same_deck_reuses_the_circuit(tmp_path):
    outcome = in_fresh_process(run_resident, str(tmp_path))
    print({step: entry["loaded"] for step, entry in outcome.items()})
    # The second session of the 1k deck parses nothing and gives the same delay
    assert outcome[0]["loaded"] and not outcome[1]["loaded"]
    assert outcome[1]["values"] == outcome[0]["values"]
    # Another deck is parsed afresh, and its delay doubles with its resistance
    assert outcome[2]["loaded"]
    assert outcome[2]["values"]["delay"] == pytest.approx(2 * outcome[0]["values"]["delay"], rel=0.01)
    # After a halted run the circuit is parsed again, and gives the same delay as before
    assert outcome[3]["values"] is None
    assert outcome[4]["loaded"] and outcome[4]["values"] == outcome[2]["values"]
