# Pending list tests
from pathlib import Path

import pytest

from ketline import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    rows = pending.read(write(tmp_path, "# note\n\ncells:liberty:x/tt_027/present   left out: 12% off\nketline:part3:line_driver  not built yet\n"))
    assert [(row.key, row.check) for row in rows] == [("cells:liberty:x/tt_027/present", "liberty"), ("ketline:part3:line_driver", "part3")]
    assert rows[0].reason == "left out: 12% off"
    assert not pending.problems(rows)


@pytest.mark.parametrize("text", ["cells:arcs:inv/tt_027/delay  open\n", "cells:reference:tt_027/extracted  too far\n", "ketline:kit_median:pad  later\n"])
def test_a_row_on_an_accuracy_gate_is_a_problem(tmp_path, text):
    assert pending.problems(pending.read(write(tmp_path, text)))


@pytest.mark.parametrize("text", ["just words without a key\n", "cells:liberty\n", "nokey reason here\n"])
def test_a_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")


def test_a_repeated_row_is_a_problem(tmp_path):
    rows = pending.read(write(tmp_path, "a:b:c  one\na:b:c  two\n"))
    assert pending.problems(rows)


def test_left_out_items_need_a_row(tmp_path):
    rows = pending.read(write(tmp_path, "cells:liberty:*/ss_n40/present  every cell out\n"))
    left_out = [
        {"key": "cells:liberty:sky130_fd_sc_hd__inv_1/ss_n40/present", "reason": "15%"},
        {"key": "cells:liberty:sky130_fd_sc_hd__inv_1/ff_n40/present", "reason": "22%"},
    ]
    problems = pending.unlisted(rows, left_out)
    assert len(problems) == 1 and "ff_n40" in problems[0]


def test_a_written_library_that_signoff_never_reads_is_a_problem(tmp_path):
    (tmp_path / "signoff" / "full").mkdir(parents=True)
    folder = tmp_path / "build" / "liberty"
    folder.mkdir(parents=True)
    for corner in ("tt_027", "ss_n40", "ss_125"):
        (folder / f"ketline_hd__{corner}.lib").write_text("library (x) { }\n")
    (tmp_path / "signoff" / "cells.toml").write_text('[[corner]]\nname = "tt_027"\nlib = ["build/liberty/ketline_hd__tt_027.lib"]\n[[corner]]\nname = "ss_n40"\n')
    (tmp_path / "signoff" / "full" / "cells.toml").write_text('[[corner]]\nname = "ss_125"\nlib = ["build/liberty/ketline_hd__ss_125.lib"]\n')
    configs = [Path("signoff/cells.toml"), Path("signoff/full/cells.toml")]
    problems = pending.unjudged(tmp_path, configs)
    assert len(problems) == 1 and "ss_n40" in problems[0]

    # The full configuration alone leaves tt_027 unjudged, and a missing one is named
    problems = pending.unjudged(tmp_path, configs[1:])
    assert sorted(problem.split()[0] for problem in problems) == ["ketline_hd__ss_n40.lib", "ketline_hd__tt_027.lib"]
    assert pending.unjudged(tmp_path, [Path("signoff/missing.toml")] + configs)[0] == "signoff/missing.toml is missing"

    # The pad's libraries are held to their own configurations
    (folder / "ketline_io__ss_125.lib").write_text("library (x) { }\n")
    (tmp_path / "signoff" / "pad.toml").write_text('[[corner]]\nname = "tt_027"\nlib = ["build/liberty/ketline_io__tt_027.lib"]\n')
    problems = pending.unjudged(tmp_path, [Path("signoff/pad.toml")], "ketline_io__*.lib")
    assert len(problems) == 1 and "ketline_io__ss_125" in problems[0]


def test_a_row_on_an_accuracy_spec_row_is_a_problem(tmp_path):
    config = tmp_path / "driver.toml"
    config.write_text('name = "driver"\n[[spec]]\nname = "playback"\nfigure = "driver.playback_error_pct"\nmax = 5\n')
    specs = pending.accuracy_specs([config])
    assert specs == ["driver:spec:playback"]
    for text in ("driver:spec:playback  later\n", "driver:spec:*  later\n", "driver:spec:playback/ss_125  later\n"):
        assert pending.problems(pending.read(write(tmp_path, text)), specs), text
    # Another configuration's row of the same name, and a row of another check, stand
    assert not pending.problems(pending.read(write(tmp_path, "pad:spec:playback  later\ndriver:faults:x  later\n")), specs)


@pytest.mark.parametrize("attempts, gate", [(2, True), (3, False)])
def test_a_spec_row_leaves_the_gates_only_with_three_attempts_out_of_reach(tmp_path, attempts, gate):
    config = tmp_path / "driver.toml"
    records = ", ".join(f'"attempt {number}: 2.4 of its limit"' for number in range(attempts))
    config.write_text(f'name = "driver"\n[[spec]]\nname = "crossing"\nfigure = "line.x"\nmax = 1\nout_of_reach = [{records}]\n')
    specs, unmet = pending.accuracy_specs([config]), pending.unmet_specs([config])
    assert (specs == ["driver:spec:crossing"]) is gate
    assert (unmet == ["driver:spec:crossing"]) is not gate
    rows = pending.read(write(tmp_path, "driver*:spec:crossing  unmet: 2.41 of its limit at tt_027\n"))
    assert bool(pending.problems(rows, specs, unmet)) is gate


def test_a_row_out_of_reach_must_give_its_figure(tmp_path):
    rows = pending.read(write(tmp_path, "driver*:spec:crossing  later\n"))
    assert pending.problems(rows, [], ["driver:spec:crossing"])


def test_a_garbled_configuration_fails(tmp_path):
    config = tmp_path / "driver.toml"
    config.write_text("name = \n")
    with pytest.raises(pending.PendingError):
        pending.accuracy_specs([config])
    with pytest.raises(pending.PendingError):
        pending.accuracy_specs([tmp_path / "missing.toml"])
    # A string of three letters is not three attempts
    config.write_text('[[spec]]\nname = "crossing"\nout_of_reach = "abc"\n')
    with pytest.raises(pending.PendingError):
        pending.unmet_specs([config])


@pytest.mark.parametrize("reason, allowed", [("tool: signoff loads the pin twice; the own check stands in", True), ("misses by 12%", False), ("a tool: in the middle", False)])
def test_only_a_tool_row_may_stand_on_an_accuracy_gate(tmp_path, reason, allowed):
    rows = pending.read(write(tmp_path, f"pad:arcs:cell/tt_027/table  {reason}\n"))
    assert (not pending.problems(rows)) == allowed
