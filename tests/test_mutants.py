# Mutants that earlier tests let through
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = Path(__file__).parent / "mutants"

# Each mutant and the test that must fail on it
MUTANTS = {
    "clear_release_edge": "tests/test_constraints.py::test_recovery_and_removal_are_searched_on_the_release_edge",
    "pulse_peak": "tests/test_constraints.py::test_a_pulse_crosses_half_swing_at_both_ends_from_either_level",
    "kitgap_unit": "tests/test_kitgap.py::test_delays_are_read_in_ns",
    "kitgap_folder": "tests/test_kitgap.py::test_each_parasitics_extracts_into_its_own_folder",
    "wave_edge_middle": "tests/test_constraints.py::test_an_edge_crosses_half_swing_at_its_middle",
    "clock_low_pulse_branch": "tests/test_constraints.py::test_each_pulse_width_is_driven_on_its_own_pin",
    "disable_sense": "tests/test_three_state.py::test_the_disable_sense_follows_the_disabling_edge",
    "unit_width": "tests/test_fit.py::test_the_unit_width_is_its_w_times_its_m",
    "peak_memory_unit": "tests/test_pool.py::test_the_peak_memory_is_the_worker_s_own_in_megabytes",
    "pad_follow_bound": "tests/test_pad_pincap.py::test_pad_follows_out_within_its_bound_and_not_just_past_it",
    "pad_swing_bound": "tests/test_pad_bench.py::test_pad_capacitance_reads_back_a_stand_in_and_its_run_is_bounded_within_reach",
}


def copy_of_project(folder):
    for part in ("src", "tests", "decks", "sta", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def run_in(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(folder / "src"))
    return subprocess.run([sys.executable, *arguments], cwd=folder, env=environment, capture_output=True, text=True)


def test_every_patch_has_a_test():
    assert sorted(path.stem for path in PATCHES.glob("*.patch")) == sorted(MUTANTS)


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_the_mutant_fails_its_test(tmp_path, name):
    patch = PATCHES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} must say first that it is a deliberate test bug"
    copy = copy_of_project(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} no longer applies:\n{applied.stdout}{applied.stderr}"

    # The copy's package must be the one imported, not the installed one
    where = run_in(copy, "-c", "import ketline; print(ketline.__file__)")
    assert where.stdout.strip().startswith(str(copy)), where.stdout + where.stderr

    print(f"{name}: running {MUTANTS[name]} on the patched copy")
    done = run_in(copy, "-m", "pytest", "-q", "-p", "no:cacheprovider", MUTANTS[name])
    # Exit status 1 is a failing test; anything else is a test that did not run
    assert done.returncode == 1, f"{MUTANTS[name]} did not fail on {name} (exit {done.returncode}):\n{done.stdout[-3000:]}"
