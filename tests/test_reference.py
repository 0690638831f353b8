# Reading signoff's reference check and leaving out the furthest cell
import json
import statistics
from pathlib import Path

import pytest

from ketline import reference
from ketline.reference import ReferenceError, Verdict


def item(corner, median, cell, furthest, status=None, bound=10):
    status = status or ("pass" if median <= bound else "fail")
    text = f"{median:.4f} % (at most {bound}), the median of 100 entries; {cell} is furthest, at {furthest:.3g}%"
    return {"name": f"{corner}/extracted", "status": status, "text": text, "gate": True}


def write_report(tmp_path, items, figures=None, name="report.json"):
    figures = figures if figures is not None else {
        f"kit_median_error_{entry['name'].split('/')[0]}_extracted_pct": float(entry["text"].split()[0]) for entry in items if "/" in entry["name"]
    }
    path = tmp_path / name
    path.write_text(json.dumps({"verdict": "FAIL", "figures": figures, "checks": {"reference": {"status": "fail", "items": items}}}))
    return path


# Reading the report
def test_verdicts_are_read_for_each_corner(tmp_path):
    report = write_report(tmp_path, [item("tt_027", 8.1, "sky130_fd_sc_hd__inv_1", 10.0), item("ff_n40", 17.01, "sky130_fd_sc_hd__inv_1", 24.6)])
    verdicts = reference.read_verdicts(report, ["tt_027", "ff_n40"])
    assert verdicts["tt_027"].passed and not verdicts["ff_n40"].passed
    assert verdicts["ff_n40"].median_pct == pytest.approx(17.01) and verdicts["ff_n40"].furthest_pct == pytest.approx(24.6)
    assert verdicts["ff_n40"].furthest == "sky130_fd_sc_hd__inv_1" and verdicts["ff_n40"].bound_pct == 10


def test_the_verdict_is_signoff_s_status_not_the_project_s_reading(tmp_path):
    # Just past the bound on either side, the item's own status decides
    report = write_report(tmp_path, [item("tt_027", 10.0001, "a", 12, status="fail"), item("ss_n40", 9.9999, "b", 12, status="pass")])
    verdicts = reference.read_verdicts(report, ["tt_027", "ss_n40"])
    assert not verdicts["tt_027"].passed and verdicts["ss_n40"].passed


@pytest.mark.parametrize(
    "case, report",
    [
        ("missing file", None),
        ("not json", "{ checks"),
        ("no reference section", json.dumps({"figures": {}, "checks": {"arcs": {"items": []}}})),
        ("no figures", json.dumps({"checks": {"reference": {"items": []}}})),
        ("items not a list of groups", json.dumps({"figures": {}, "checks": {"reference": {"items": [3]}}})),
    ],
)
def test_a_missing_or_garbled_report_fails(tmp_path, case, report):
    path = tmp_path / "report.json"
    if report is not None:
        path.write_text(report)
    with pytest.raises(ReferenceError):
        reference.read_verdicts(path, ["tt_027"])


def test_a_corner_without_an_item_fails(tmp_path):
    report = write_report(tmp_path, [item("tt_027", 8.1, "a", 10.0), {"name": "run", "status": "error", "text": "lib of corner ss_n40: there is no file"}])
    with pytest.raises(ReferenceError, match="no reference item for ss_n40 .*there is no file"):
        reference.read_verdicts(report, ["tt_027", "ss_n40"])


def test_an_item_that_did_not_run_fails(tmp_path):
    report = write_report(tmp_path, [{"name": "tt_027/extracted", "status": "error", "text": "crashed"}], figures={})
    with pytest.raises(ReferenceError, match="did not run"):
        reference.read_verdicts(report, ["tt_027"])


def test_an_item_text_that_is_not_understood_fails(tmp_path):
    garbled = {"name": "tt_027/extracted", "status": "pass", "text": "8.1 % of something else"}
    with pytest.raises(ReferenceError, match="not understood"):
        reference.read_verdicts(write_report(tmp_path, [garbled], figures={"kit_median_error_tt_027_extracted_pct": 8.1}), ["tt_027"])


def test_a_figure_that_disagrees_with_its_item_fails(tmp_path):
    report = write_report(tmp_path, [item("tt_027", 8.1, "a", 10.0)], figures={"kit_median_error_tt_027_extracted_pct": 9.1})
    with pytest.raises(ReferenceError, match="disagrees"):
        reference.read_verdicts(report, ["tt_027"])


# Per-cell medians from signoff's table
def write_table(tmp_path, rows, header="cell,arc,timing_type,table,index,own_ps,kit_ps"):
    path = tmp_path / "reference.tt_027.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_cell_medians_by_hand(tmp_path):
    rows = [
        "inv,A-Y,combinational,cell_rise,0 0,110,100",   # +10 %
        "inv,A-Y,combinational,cell_fall,0 0,95,100",    # -5 %
        "inv,A-Y,combinational,rise_transition,0 0,130,100",  # +30 %
        "dff,CLK-Q,rising_edge,cell_rise,0 0,80,100",    # -20 %
        "dff,CLK-Q,clear,cell_fall,0 0,104,100",         # +4 %
        "dff,D-CLK,setup_rising,rise_constraint,0 0,500,100",  # a constraint, not in the median
    ]
    medians = reference.cell_medians(write_table(tmp_path, rows))
    assert medians["inv"] == (pytest.approx(10.0), 3)
    assert medians["dff"] == (pytest.approx(statistics.median([20.0, 4.0])), 2)


@pytest.mark.parametrize(
    "rows, header",
    [
        (["inv,A-Y,combinational,cell_rise,0 0,abc,100"], None),
        (["inv,A-Y,combinational,cell_rise,0 0,110"], None),
        (["inv,A-Y,combinational,cell_rise,0 0,110,0"], None),
        (["inv,A-Y,sideways,cell_rise,0 0,110,100"], None),
        (["inv,A-Y,combinational,cell_rise,0 0,110,100"], "cell,arc,type,table,index,own,kit"),
        (["dff,D-CLK,setup_rising,rise_constraint,0 0,500,100"], None),
    ],
    ids=["not a number", "short row", "zero kit entry", "unknown timing type", "other header", "no delay row"],
)
def test_a_garbled_table_fails(tmp_path, rows, header):
    path = write_table(tmp_path, rows, **({"header": header} if header else {}))
    with pytest.raises(ReferenceError):
        reference.cell_medians(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ReferenceError, match="missing"):
        reference.cell_medians(tmp_path / "reference.tt_027.csv")


# The loop, on a made-up library whose corner median is that of its cells' errors
class FakeKit:
    def __init__(self, errors, bound=10.0):
        self.errors = {corner: dict(cells) for corner, cells in errors.items()}
        self.bound = bound
        self.kept = {corner: set(cells) for corner, cells in errors.items()}
        self.runs = 0

    def write(self, corner, excluded):
        self.kept[corner] = set(self.errors[corner]) - set(excluded)
        return f"{corner}.lib" if self.kept[corner] else None

    def medians(self, corner):
        return {cell: (statistics.median(self.errors[corner][cell]), len(self.errors[corner][cell])) for cell in self.kept[corner]}

    def judge(self, corners):
        self.runs += 1
        verdicts = {}
        for corner in corners:
            every = [error for cell in self.kept[corner] for error in self.errors[corner][cell]]
            median = statistics.median(every)
            cell, (furthest, _) = max(self.medians(corner).items(), key=lambda entry: entry[1][0])
            verdicts[corner] = Verdict(corner, median <= self.bound, median, self.bound, len(every), cell, round(furthest, 1))
        return verdicts


def settle(fake):
    return reference.settle(list(fake.errors), fake.write, fake.judge, fake.medians, log=lambda message: None)


def test_a_corner_that_passes_keeps_every_cell():
    fake = FakeKit({"tt_027": {"inv": [5, 9], "buf": [7, 11]}})
    outcome = settle(fake)
    assert not outcome.left_out and fake.kept["tt_027"] == {"inv", "buf"} and outcome.runs == 1
    assert outcome.cell_medians["tt_027"]["buf"] == (9, 2)


def test_a_corner_passes_after_its_furthest_cell_goes():
    fake = FakeKit({"ss_n40": {"buf": [20, 24], "inv": [4, 6], "dff": [10, 14]}})
    outcome = settle(fake)
    (record,) = outcome.left_out
    assert (record.cell, record.corner, record.key) == ("buf", "ss_n40", "cells:liberty:buf/ss_n40/present")
    assert record.cell_median_pct == 22 and record.corner_before_pct == 12 and record.corner_after_pct == 8
    assert "22.0%" in record.reason and "12.00% with it, 8.00% after" in record.reason
    assert fake.kept["ss_n40"] == {"inv", "dff"} and outcome.runs == 2


@pytest.mark.parametrize("order", [0, 1])
def test_each_corner_loses_its_own_furthest_cell_in_either_order(order):
    corners = {"tt_027": {"inv": [30, 40, 50], "buf": [1, 12], "dff": [3, 14]}, "ff_n40": {"inv": [2, 13], "buf": [40, 50, 60], "dff": [4, 14]}}
    if order:
        corners = dict(reversed(list(corners.items())))
    outcome = settle(FakeKit(corners))
    assert sorted((record.corner, record.cell) for record in outcome.left_out) == [("ff_n40", "buf"), ("tt_027", "inv")]


def test_a_corner_that_never_passes_ends_with_no_cell():
    fake = FakeKit({"ff_n40": {"inv": [30, 40], "buf": [20, 25], "dff": [12, 14]}})
    outcome = settle(fake)
    assert [record.cell for record in outcome.left_out] == ["inv", "buf", "dff"]
    assert outcome.left_out[-1].corner_after_pct is None and "no cell left" in outcome.left_out[-1].reason
    assert fake.kept["ff_n40"] == set()


def test_a_furthest_cell_whose_median_disagrees_with_the_table_fails():
    fake = FakeKit({"ss_n40": {"buf": [20, 24], "inv": [4, 6], "dff": [10, 14]}})
    judge = fake.judge

    def misreported(corners):
        verdicts = judge(corners)
        verdicts["ss_n40"].furthest_pct *= 2
        return verdicts

    with pytest.raises(ReferenceError, match="signoff gives"):
        reference.settle(["ss_n40"], fake.write, misreported, fake.medians, log=lambda message: None)


def test_a_furthest_cell_already_left_out_fails():
    fake = FakeKit({"ss_n40": {"buf": [20, 24], "inv": [14, 16], "dff": [18, 22]}})
    judge = fake.judge

    def stuck(corners):
        verdicts = judge(corners)
        verdicts["ss_n40"].furthest = "buf"
        verdicts["ss_n40"].furthest_pct = 22
        return verdicts

    with pytest.raises(ReferenceError):
        reference.settle(["ss_n40"], fake.write, stuck, lambda corner: {**fake.medians(corner), "buf": (22, 2)}, log=lambda message: None)


# Configuration of a corner
def configs(tmp_path, ci_text, full_text):
    (tmp_path / "signoff" / "full").mkdir(parents=True)
    (tmp_path / "signoff" / "cells.toml").write_text(ci_text)
    (tmp_path / "signoff" / "full" / "cells.toml").write_text(full_text)
    return tmp_path


def test_each_corner_takes_the_one_configuration_that_names_it(tmp_path):
    root = configs(tmp_path, 'name = "cells"\n[[corner]]\nname = "tt_027"\n', 'name = "cells-full"\n[[corner]]\nname = "ss_n40"\n[[corner]]\nname = "ss_125"\n')
    assert reference.config_of(root, "tt_027") == reference.Config(Path("signoff/cells.toml"), "cells", ("tt_027",))
    found = reference.config_of(root, "ss_125")
    assert (found.path, found.name, found.corners) == (Path("signoff/full/cells.toml"), "cells-full", ("ss_n40", "ss_125"))


def test_a_corner_named_by_no_configuration_or_by_two_fails(tmp_path):
    root = configs(tmp_path, '[[corner]]\nname = "tt_027"\n', '[[corner]]\nname = "tt_027"\n[[corner]]\nname = "ss_125"\n')
    with pytest.raises(reference.ReferenceError, match="2 of the signoff configurations .* judged twice"):
        reference.config_of(root, "tt_027")
    with pytest.raises(reference.ReferenceError, match="0 of the signoff configurations .* judged never"):
        reference.config_of(root, "nokit_n40")
    # A configuration without a name is named after its file
    assert reference.config_of(root, "ss_125").name == "cells"


@pytest.mark.parametrize("text", ["[[corner]\nname = 1\n", 'name = "cells"\n', '[[corner]]\nprocess = "tt"\n'])
def test_a_garbled_or_missing_configuration_fails(tmp_path, text):
    root = configs(tmp_path, text, '[[corner]]\nname = "ss_125"\n')
    with pytest.raises(reference.ReferenceError, match="signoff/cells.toml"):
        reference.config_of(root, "ss_125")
    (root / "signoff" / "cells.toml").unlink()
    with pytest.raises(reference.ReferenceError, match="is missing"):
        reference.config_of(root, "ss_125")


def test_a_left_out_cell_is_keyed_under_its_configuration():
    record = reference.LeftOut("sky130_fd_sc_hd__buf_8", "ss_n40", 21.7, 10.37, config="cells-full")
    assert record.key == "cells-full:liberty:sky130_fd_sc_hd__buf_8/ss_n40/present"
