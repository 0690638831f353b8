# Pad netlist reduction
from pathlib import Path

import pytest

from ketline import corners
from ketline.files import replace_text
from ketline.pad import bench, reduce, run, tasks
from ketline.pad.run import PadRunError
from ketline.spice.cache import NoCache

CELL = reduce.CELL
PORTS = ["VSSD", "VCCD", "VDDIO", "OUT", "PAD", "OE_N"]

# A made-up cell: an inverter from OUT to a moving net, a still net at VDDIO and one at a leakage level
NETLIST = f"""* made-up pad for the reduction tests
.subckt nokit_esd d g s b
.ends nokit_esd
.subckt {CELL}
+ VSSD VCCD VDDIO OUT PAD OE_N
X0 mid OUT VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 mid OUT VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 PAD mid VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6
X3 high OE_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6
X4 leak high VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6
R0 high tail sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
C0 mid high 2e-15
C1 mid VDDIO 1e-15
C2 high VCCD 3e-15
C3 PAD mid 4e-15
C4 PAD tail 0.5e-15
C5 mid leak 1e-15
.ends {CELL}
"""

# Spans of one run at tt_027: mid and PAD swing, high and tail sit at VDDIO, leak at 0.3 V
SPANS = {
    "VSSD": (0.0, 0.0), "VCCD": (1.8, 1.8), "VDDIO": (3.3, 3.3), "OE_N": (0.0, 0.0),
    "OUT": (0.0, 1.8), "PAD": (0.0, 3.3), "mid": (0.0, 1.8), "high": (3.295, 3.3), "tail": (3.29, 3.305), "leak": (0.3, 0.301),
}
HELD = {"VSSD", "VCCD", "VDDIO", "OE_N"}


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text(NETLIST)
    return reduce.read(path)


# Reading
def test_the_cell_is_read_apart_from_the_lines_around_it(written):
    assert written.ports == PORTS
    assert [device.name for device in written.devices] == ["X0", "X1", "X2", "X3", "X4", "R0"]
    assert written.devices[5].nodes == ["high", "tail"]
    assert len(written.capacitors) == 6 and written.capacitors[4] == ("PAD", "tail", 0.5e-15)
    assert written.head[1] == ".subckt nokit_esd d g s b"
    assert written.nets() == set(PORTS) | {"mid", "high", "tail", "leak"}


@pytest.mark.parametrize("text, message", [
    ("", "once"),
    (NETLIST.replace(f".ends {CELL}", ""), "once"),
    (NETLIST.replace("C3 PAD mid 4e-15", "C3 PAD mid"), "unparsed capacitor"),
    (NETLIST.replace("X2 PAD mid VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6", "X2"), "instance"),
    (NETLIST.replace("C0 mid high 2e-15", "C0 mid high twofemto"), "SPICE number"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "pad.spice"
    path.write_text(text)
    with pytest.raises((reduce.ReduceError, Exception), match=message):
        reduce.read(path)
    with pytest.raises(reduce.ReduceError, match="missing"):
        reduce.read(tmp_path / "nokit.spice")


def test_every_net_is_watched_by_its_vector(written):
    watched = reduce.vectors(written, bench.node)
    assert watched["OE_N"] == "oe_n" and watched["PAD"] == "pad" and watched["mid"] == "xpad.mid"


# Still nets
def test_spans_merge_to_the_lowest_and_highest_in_either_order():
    first = {"mid": (0.1, 1.2), "high": (3.29, 3.3)}
    second = {"mid": (-0.05, 1.8), "high": (3.295, 3.31)}
    for runs in ([first, second], [second, first]):
        assert reduce.merge_spans(runs) == {"mid": (-0.05, 1.8), "high": (3.29, 3.31)}


@pytest.mark.parametrize(
    "low, high, port",
    [
        (3.2821, 3.3, "VDDIO"), (3.2819, 3.3, None), (3.3, 3.3179, "VDDIO"), (3.3, 3.3181, None),
        (0.0, 0.0179, "VSSD"), (-0.0181, 0.0, None), (1.79, 1.8, "VCCD"), (0.3, 0.301, None),
    ],
)
def test_a_net_is_tied_only_within_one_per_cent_of_vccd_of_a_rail(low, high, port):
    # 1 % of VCCD at tt_027 is 18 mV; a still net at 0.3 V sits at a leakage level and stays
    assert reduce.ties({"net": (low, high)}, 1.8, 3.3, set()) == ({"net": port} if port else {})


def test_ports_are_never_tied_and_a_bad_span_fails():
    assert reduce.ties(SPANS, 1.8, 3.3, set(PORTS)) == {"high": "VDDIO", "tail": "VDDIO"}
    with pytest.raises(reduce.ReduceError, match="no range"):
        reduce.ties({"net": (1.0, 0.9)}, 1.8, 3.3, set())


def test_a_held_port_that_moved_or_was_not_watched_fails():
    reduce.held_still(SPANS, HELD, 1.8)
    with pytest.raises(reduce.ReduceError, match="OE_N"):
        reduce.held_still({**SPANS, "OE_N": (0.0, 0.0181)}, HELD, 1.8)
    with pytest.raises(reduce.ReduceError, match="watched the held ports OE_N"):
        reduce.held_still({key: value for key, value in SPANS.items() if key != "OE_N"}, HELD, 1.8)


# Reduction
def test_still_nets_are_tied_their_devices_removed_and_couplings_grounded(written):
    tied = reduce.ties(SPANS, 1.8, 3.3, set(PORTS))
    reduced, summary = reduce.reduce(written, tied, HELD)

    # X3 and R0 join still nets only; X4 keeps its moving-free drain at the leakage net, which is not tied
    kept = {device.name: device.nodes for device in reduced.devices}
    assert sorted(kept) == ["X0", "X1", "X2", "X4"]
    assert kept["X4"] == ["leak", "VDDIO", "VSSD", "VSSD"]

    # By hand: mid sees 2 fF to high and 1 fF to VDDIO, PAD 0.5 fF to tail, all now to VSSD; C2 goes
    capacitors = {(first, second): value for first, second, value in reduced.capacitors}
    assert capacitors == pytest.approx({("VSSD", "mid"): 3e-15, ("PAD", "mid"): 4e-15, ("PAD", "VSSD"): 0.5e-15, ("leak", "mid"): 1e-15})
    assert (summary.tied, summary.devices, summary.devices_kept, summary.capacitors, summary.capacitors_kept) == (2, 6, 4, 6, 4)
    print(summary.describe())


def test_a_tie_to_a_missing_port_or_of_a_port_fails(written):
    with pytest.raises(reduce.ReduceError, match="no ports VSSIO"):
        reduce.reduce(written, {"high": "VSSIO"}, HELD)
    with pytest.raises(reduce.ReduceError, match="cannot be tied: PAD"):
        reduce.reduce(written, {"PAD": "VSSD"}, HELD)


def test_the_reduced_netlist_reads_back_and_is_written_once(written, tmp_path):
    reduced, _ = reduce.reduce(written, reduce.ties(SPANS, 1.8, 3.3, set(PORTS)), HELD)
    text = reduce.render(reduced, ["reduced for a test"])
    path = replace_text(tmp_path / "tt_027" / "pad.spice", text)
    again = reduce.read(path)
    assert again.ports == PORTS and [device.line() for device in again.devices] == [device.line() for device in reduced.devices]
    assert "* reduced for a test" in path.read_text()

    # The same text leaves the file untouched, a new one replaces it
    stamp = path.stat().st_mtime_ns
    replace_text(path, text)
    assert path.stat().st_mtime_ns == stamp
    replace_text(path, text + "* changed\n")
    assert path.read_text().endswith("* changed\n")


# The table's netlist
class Outcome:
    def __init__(self, task, result):
        self.task, self.result, self.seconds, self.cpu_seconds, self.error = task, result, 1.0, 1.0, None


def fake_runs(spans, moved_pct, ran, merge_moved_pct=0.0, weak_spans=None):
    """Results of every pad task by its kind; the reduced netlist's points move by `moved_pct` and the
    merged netlist's own by `merge_moved_pct`, the weak mode's watched runs give `weak_spans` where
    given, and each task's function and netlist folder go to `ran`."""
    def result(task):
        payload = task.payload
        folder = Path(payload["netlist"]).parent.name
        ran.append((task.function, folder))
        if task.function is tasks.capacitance_task:
            return {"rise": 1.95, "fall": 1.95}
        if task.function is tasks.drive_task:
            return {"rise": 60.0, "fall": 23.0}
        if task.function is tasks.pincap_task:
            return {"OUT": {"rise": 0.045, "fall": 0.045}}
        values = {"cell_rise": 4.0, "cell_fall": 5.0, "rise_transition": 1.5, "fall_transition": 2.0}
        if folder == "merged":
            values["cell_rise"] *= 1 + merge_moved_pct / 100
        if folder == "tt_027":
            values["cell_fall"] *= 1 + moved_pct / 100
        if task.function is tasks.weak_point_task:
            edge = payload["edge"]
            values = {name: value for name, value in values.items() if edge in name}
        if task.function is tasks.weak_point_task and payload.get("watch") and weak_spans is not None:
            return {**values, "spans": weak_spans}
        if task.function is tasks.motion_task or payload.get("watch"):
            return {**values, "spans": spans}
        return values

    return lambda tasks, jobs, log: {task.name: Outcome(task, result(task)) for task in tasks}


def netlists(tmp_path):
    """The unmerged full extraction and a merged netlist that differs from it in one device."""
    full = tmp_path / "build" / "netlists" / f"{CELL}.spice"
    merged = tmp_path / "build" / "netlists" / "merged" / f"{CELL}.spice"
    merged.parent.mkdir(parents=True)
    full.write_text(NETLIST)
    merged.write_text(NETLIST.replace("X4 leak high VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6", "X4 leak high VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 m=2 mult=2"))
    return full, merged


@pytest.fixture
def stand_in_mode(monkeypatch):
    monkeypatch.setattr(bench, "SUPPLIES", {"VSSD": "0", "VCCD": "vccd", "VDDIO": "vddio"})
    monkeypatch.setattr(bench, "STRONG", {"OE_N": "0"})
    monkeypatch.setattr(bench, "WEAK", {"OE_N": "0"})


@pytest.mark.parametrize("moved_pct, reduced", [(0.499, True), (-0.501, False)])
def test_the_table_runs_on_the_reduced_merged_netlist_only_where_it_holds(tmp_path, monkeypatch, stand_in_mode, moved_pct, reduced):
    full, merged = netlists(tmp_path)
    ran = []
    monkeypatch.setattr(run, "run_tasks", fake_runs(SPANS, moved_pct, ran))

    record = run.characterise(corners.corner("tt_027"), full, merged, tmp_path, log=print)
    worst = max(abs(row["move_pct"]) for row in record["netlist"]["check"])
    assert record["netlist"]["reduced"] is reduced and worst == pytest.approx(abs(moved_pct))

    # The merged netlist is watched in both modes and reduced, and PAD, the drives and the pins run on
    # it; both it and its reduction are held to the unmerged full extraction in both modes
    assert record["netlist"]["merged"] and len(record["netlist"]["merge_check"]) == 8
    assert {row["item"].split()[0] for row in record["netlist"]["check"]} == {"DM=110", "DM=010"}
    for function in (tasks.motion_task, tasks.capacitance_task, tasks.pincap_task):
        assert [folder for done, folder in ran if done is function] == ["merged"]
    assert [folder for done, folder in ran if done is tasks.drive_task] == ["merged", "merged"]
    weak = [folder for done, folder in ran if done is tasks.weak_point_task]
    assert sorted(weak[:4]) == ["merged", "merged", "netlists", "netlists"] and set(weak[4:]) == ({"tt_027"} if reduced else {"tt_027", "netlists"})
    corner_file = tmp_path / "build" / "netlists" / "tt_027" / f"{CELL}.spice"
    if reduced:
        assert "m=2 mult=2" in corner_file.read_text() and "with its fingers merged" in corner_file.read_text()

    # Where the reduction misses, the table comes from the unmerged full extraction, which signoff then reads
    table = [folder for done, folder in ran if done is tasks.point_task]
    assert table[0] == "netlists" and set(table[1:]) == ({"tt_027"} if reduced else {"tt_027", "netlists"})
    expected = 5.0 * (1 + moved_pct / 100) if reduced else 5.0
    for mode in record["modes"]:
        assert mode["tables"]["cell_fall"] == [[pytest.approx(expected)] * tasks.LOAD_COUNT] * len(tasks.SLEWS)
    assert [mode["name"] for mode in record["modes"]] == ["DM=110", "DM=010"] and record["modes"][1]["loads_pf"][-1] == tasks.WEAK_LOAD_TOP
    assert (corner_file.read_text() == NETLIST) is not reduced
    assert record["netlist"]["file"] == f"build/netlists/tt_027/{CELL}.spice"
    assert set(record["cpu_seconds"]) >= {"PAD capacitance", "drive", "input pins", "watched merged netlist", "full extraction at the check points", "tables on the reduced netlist"}


def test_a_net_that_moves_in_one_mode_only_is_kept(tmp_path, monkeypatch, stand_in_mode):
    full, merged = netlists(tmp_path)
    corner_file = tmp_path / "build" / "netlists" / "tt_027" / f"{CELL}.spice"

    # Both modes leave high and tail at VDDIO: both are tied and the devices between still nets go
    monkeypatch.setattr(run, "run_tasks", fake_runs(SPANS, 0.0, []))
    run.characterise(corners.corner("tt_027"), full, merged, tmp_path, log=print)
    assert " high " not in corner_file.read_text() and "R0 " not in corner_file.read_text()

    # The weak mode swings high alone: it stays, with the devices on it and its couplings
    weak_spans = {**SPANS, "high": (0.0, 3.3)}
    monkeypatch.setattr(run, "run_tasks", fake_runs(SPANS, 0.0, [], weak_spans=weak_spans))
    record = run.characterise(corners.corner("tt_027"), full, merged, tmp_path, log=print)
    text = corner_file.read_text()
    assert " high " in text and text.count("high") >= 4 and "R0 high VDDIO" in text
    assert record["netlist"]["summary"]["tied"] == 1


def test_a_control_held_at_another_level_in_each_mode_keeps_what_it_drives(tmp_path, monkeypatch, stand_in_mode):
    full, merged = netlists(tmp_path)
    corner_file = tmp_path / "build" / "netlists" / "tt_027" / f"{CELL}.spice"
    monkeypatch.setattr(run, "run_tasks", fake_runs(SPANS, 0.0, []))

    # OE_N low in both modes: X3 between still nets goes
    assert "OE_N" in run.held_in_every_mode()
    run.characterise(corners.corner("tt_027"), full, merged, tmp_path, log=print)
    assert "X3 " not in corner_file.read_text()

    # OE_N high in the second mode moves between the modes, so the device that it gates stays
    monkeypatch.setattr(bench, "WEAK", {"OE_N": "vccd"})
    assert "OE_N" not in run.held_in_every_mode() and "VDDIO" in run.held_in_every_mode()
    run.characterise(corners.corner("tt_027"), full, merged, tmp_path, log=print)
    assert "X3 VDDIO OE_N VDDIO VDDIO" in corner_file.read_text()


@pytest.mark.parametrize("merge_moved_pct, merged", [(-0.499, True), (0.501, False)])
def test_every_run_takes_the_full_extraction_where_the_merged_netlist_misses(tmp_path, monkeypatch, stand_in_mode, merge_moved_pct, merged):
    full, merged_path = netlists(tmp_path)
    ran = []
    monkeypatch.setattr(run, "run_tasks", fake_runs(SPANS, 0.0, ran, merge_moved_pct))
    lines = []
    record = run.characterise(corners.corner("tt_027"), full, merged_path, tmp_path, log=lines.append)
    furthest = max(record["netlist"]["merge_check"], key=lambda row: abs(row["move_pct"]))
    assert furthest["quantity"] == "cell_rise" and furthest["move_pct"] == pytest.approx(merge_moved_pct)
    assert record["netlist"]["merged"] is merged and any("MISS: the merged netlist" in line for line in lines) is not merged

    # After a miss PAD, the drive, the pins, the watched run and the reduction take the unmerged extraction
    if not merged:
        for function in (tasks.motion_task, tasks.capacitance_task, tasks.pincap_task):
            assert [folder for done, folder in ran if done is function] == ["merged", "netlists"]
        assert [folder for done, folder in ran if done is tasks.drive_task] == ["merged", "merged", "netlists", "netlists"]
        corner_file = tmp_path / "build" / "netlists" / "tt_027" / f"{CELL}.spice"
        assert "m=2" not in corner_file.read_text() and record["netlist"]["reduced"]
        assert "watched full extraction" in record["cpu_seconds"] and "full extraction at the check points" not in record["cpu_seconds"]


def test_the_reduction_is_checked_at_one_or_three_loads_only(tmp_path):
    with pytest.raises(PadRunError, match="1 or 3 loads, not 2"):
        run.characterise(corners.corner("tt_027"), tmp_path / "pad.spice", tmp_path / "merged.spice", tmp_path, check_loads=2)


# tau on the reduced netlist
MODE_NAMES = ("DM=110", "DM=010")


def tau_rows(moves_pct):
    """tau at every mode, Z0 and edge; the points named in `moves_pct` are moved by that many per cent."""
    return {
        (mode, z0, edge): {"tau_ns": 4.0 * (1 + moves_pct.get((mode, z0, edge), 0.0) / 100), "initial_v": 0.0, "final_v": 1.4, "share_at_10ns": 0.8}
        for mode in MODE_NAMES
        for z0 in bench.IMPEDANCES
        for edge in ("rise", "fall")
    }


def checked(rows):
    return {point: row for point, row in rows.items() if point[1] == 50.0}


@pytest.mark.parametrize("moved_pct, within", [(0.499, True), (-0.499, True), (0.501, False), (-0.501, False)])
@pytest.mark.parametrize("mode", MODE_NAMES)
def test_tau_holds_within_the_reduction_limit_and_not_past_it(moved_pct, within, mode):
    rows, furthest, held = run.held_tau(corners.corner("tt_027"), checked(tau_rows({})), tau_rows({(mode, 50.0, "fall"): moved_pct}))
    assert len(rows) == 4 and held is within
    assert furthest["item"] == f"{mode} fall into 50 ohm" and furthest["move_pct"] == pytest.approx(moved_pct)


@pytest.mark.parametrize(
    "first, second",
    [(("DM=110", 50.0, "rise"), ("DM=110", 50.0, "fall")), (("DM=110", 50.0, "fall"), ("DM=110", 50.0, "rise")), (("DM=010", 50.0, "rise"), ("DM=110", 50.0, "rise")), (("DM=110", 50.0, "rise"), ("DM=010", 50.0, "rise"))],
)
def test_the_furthest_tau_is_taken_in_either_order(first, second):
    _, furthest, held = run.held_tau(corners.corner("tt_027"), checked(tau_rows({})), tau_rows({first: -0.2, second: 0.7}))
    assert furthest["item"] == f"{second[0]} {second[2]} into 50 ohm" and furthest["move_pct"] == pytest.approx(0.7) and not held


@pytest.mark.parametrize(
    "reduced, message",
    [
        ({}, "no value to hold"),
        ({**tau_rows({}), ("DM=010", 50.0, "rise"): {"tau_ns": float("nan")}}, "no measured value"),
        ({**tau_rows({}), ("DM=010", 50.0, "rise"): {"slew": 4.0}}, "cannot be held"),
        ({point: row for point, row in tau_rows({}).items() if point[0] == "DM=110"}, "no value to hold"),
    ],
)
def test_a_missing_or_garbled_tau_fails(reduced, message):
    with pytest.raises(PadRunError, match=message):
        run.held_tau(corners.corner("tt_027"), checked(tau_rows({})), reduced)


def fake_tau(moved_pct):
    """tau of every task, the reduced netlist's fall into 50 ohm moved by `moved_pct`, and the task names of each run."""
    def result(task):
        payload = task.payload
        moved = {("DM=010", 50.0, "rise"): moved_pct} if payload["netlist"].endswith("reduced.spice") else {}
        return tau_rows(moved)[(payload["mode"], payload["z0"], payload["edge"])]

    ran = []

    def fake(tasks, jobs, log):
        ran.append([task.name for task in tasks])
        return {task.name: Outcome(task, result(task)) for task in tasks}

    return fake, ran


@pytest.mark.parametrize("moved_pct, reduced", [(0.3, True), (0.8, False)])
def test_tau_runs_on_the_reduced_netlist_only_where_it_holds(tmp_path, monkeypatch, moved_pct, reduced):
    fake, ran = fake_tau(moved_pct)
    monkeypatch.setattr(run, "run_tasks", fake)
    lines = []
    record, path = run.measure_tau(corners.corner("tt_027"), tmp_path / "reduced.spice", tmp_path, log=lines.append, full=tmp_path / "full.spice")

    # Six points a mode on the reduced netlist beside the checks at 50 ohm (both edges of DM=110 and
    # the rise of DM=010), then six a mode on the full one after a miss
    assert [len(names) for names in ran] == ([15] if reduced else [15, 12])
    assert record["netlist"]["reduced"] is reduced and record["netlist"]["file"].endswith("reduced.spice" if reduced else "full.spice")
    rise = next(row for row in record["rows"] if row["mode"] == "DM=010" and row["z0"] == 50.0 and row["edge"] == "rise")
    assert rise["tau_ns"] == pytest.approx(4.0 * (1 + moved_pct / 100) if reduced else 4.0)
    assert {(row["item"].split()[0], row["item"].split()[1]) for row in record["netlist"]["check"]} == {("DM=110", "rise"), ("DM=110", "fall"), ("DM=010", "rise")}
    assert any("MISS" in line for line in lines) is not reduced
    assert path == tmp_path / "build" / "tau" / "tt_027.json" and path.is_file()


def test_tau_without_a_full_extraction_runs_as_given_and_checks_one_or_three_loads_z0(tmp_path, monkeypatch):
    fake, ran = fake_tau(0.0)
    monkeypatch.setattr(run, "run_tasks", fake)
    record, _ = run.measure_tau(corners.corner("tt_027"), tmp_path / "full.spice", tmp_path, log=print)
    assert [len(names) for names in ran] == [12] and record["netlist"] == {"file": str(tmp_path / "full.spice"), "reduced": False}
    record, _ = run.measure_tau(corners.corner("tt_027"), tmp_path / "reduced.spice", tmp_path, log=print, full=tmp_path / "full.spice", check_loads=3)
    assert len(ran[-1]) == 21 and len(record["netlist"]["check"]) == 9
    with pytest.raises(PadRunError, match="1 or 3 loads' Z0, not 2"):
        run.measure_tau(corners.corner("tt_027"), tmp_path / "reduced.spice", tmp_path, full=tmp_path / "full.spice", check_loads=2)


# The furthest value at the check points
def check_values(moves_pct, load=15.35):
    base = {"cell_rise": 4.0, "cell_fall": 5.0, "rise_transition": 1.5, "fall_transition": 2.0}
    return {quantity: value * (1 + moves_pct.get(quantity, 0.0) / 100) for quantity, value in base.items()}


@pytest.mark.parametrize("first, second", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_the_furthest_check_value_is_taken_in_either_order(first, second):
    full = {"DM=110": {15.35: check_values({})}}
    values = {"DM=110": {(run.REDUCTION_SLEW, 15.35): check_values({first: 0.2, second: -0.45})}}
    rows, furthest = run._held(corners.corner("tt_027"), full, values)
    assert len(rows) == 4 and furthest["quantity"] == second and furthest["move_pct"] == pytest.approx(-0.45)


@pytest.mark.parametrize("strong, weak", [(0.3, -0.45), (-0.45, 0.3)])
def test_the_furthest_check_value_is_taken_across_the_modes_in_either_order(strong, weak):
    full = {"DM=110": {15.35: check_values({})}, "DM=010": {10.84: check_values({})}}
    values = {
        "DM=110": {(run.REDUCTION_SLEW, 15.35): check_values({"cell_fall": strong})},
        "DM=010": {(run.REDUCTION_SLEW, 10.84): check_values({"cell_fall": weak})},
    }
    rows, furthest = run._held(corners.corner("tt_027"), full, values)
    assert len(rows) == 8 and furthest["move_pct"] == pytest.approx(-0.45)
    assert furthest["item"].startswith("DM=110" if strong < weak else "DM=010")


def test_a_check_value_missing_or_garbled_fails():
    full = {"DM=110": {15.35: check_values({})}, "DM=010": {10.84: check_values({})}}
    garbled = {"DM=110": {(run.REDUCTION_SLEW, 15.35): {**check_values({}), "cell_fall": float("nan")}}, "DM=010": {(run.REDUCTION_SLEW, 10.84): check_values({})}}
    with pytest.raises(PadRunError, match="the merged netlist cannot be held"):
        run._held(corners.corner("tt_027"), full, garbled, "the merged netlist")
    with pytest.raises(PadRunError, match="the reduced netlist cannot be held .*DM=110"):
        run._held(corners.corner("tt_027"), full, {})
    one_mode = {"DM=110": garbled["DM=110"] | {(run.REDUCTION_SLEW, 15.35): check_values({})}}
    with pytest.raises(PadRunError, match="the reduced netlist cannot be held .*DM=010"):
        run._held(corners.corner("tt_027"), full, one_mode)


# A reduction that drops a moving net, simulated: a stand-in pad whose drive follows OUT through an
# inner net mid (1 kOhm into 1 pF), against the same pad with mid dropped and its drive on OUT itself
def stand_in_point(workdir, drops_mid):
    from pathlib import Path

    ports = bench.schematic_ports()
    follows = "v(OUT)" if drops_mid else "v(mid)"
    inner = "" if drops_mid else "rmid OUT mid 1k\ncmid mid VSSD 1p\n"
    netlist = Path(workdir) / "stand_in.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(
        f"* stand-in pad, mid {'dropped' if drops_mid else 'kept'}\n.subckt {CELL} {' '.join(ports)}\n{inner}"
        f"bdrive VSSD PAD i = ({follows} / 1.8) * (v(VDDIO) - v(PAD)) / 100 - (1 - {follows} / 1.8) * v(PAD) / 100\n"
        f"cpad PAD VSSD 1.96p\n.ends {CELL}\n"
    )
    with bench.PadArcBench(corners.corner("tt_027"), "* no models", netlist, Path(workdir) / "run", NoCache(), setting=bench.SETTINGS["reltol"]) as arc:
        return arc.run(run.REDUCTION_SLEW, 5.0, 1.96, {"rise": 100.0, "fall": 100.0})


def test_a_reduced_netlist_that_drops_a_moving_net_fails_its_check(tmp_path):
    from spawn import in_fresh_process

    full = in_fresh_process(stand_in_point, str(tmp_path / "full"), False)
    dropped = in_fresh_process(stand_in_point, str(tmp_path / "dropped"), True)
    rows, furthest = run._held(corners.corner("tt_027"), {"DM=110": {5.0: full}}, {"DM=110": {(run.REDUCTION_SLEW, 5.0): dropped}})
    print(f"kept {full}\ndropped {dropped}\nfurthest {furthest['quantity']} {furthest['move_pct']:+.2f}%")
    assert len(rows) == 4 and abs(furthest["move_pct"]) > reduce.LIMIT_PCT
    # The same pad against itself holds
    _, same = run._held(corners.corner("tt_027"), {"DM=110": {5.0: full}}, {"DM=110": {(run.REDUCTION_SLEW, 5.0): full}})
    assert same["move_pct"] == 0.0
