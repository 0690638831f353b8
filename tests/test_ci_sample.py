# CI's corners against the configurations and the Makefile
import re
import tomllib
from pathlib import Path

import pytest

from ketline import corners

ROOT = Path(__file__).resolve().parents[1]


def corners_of(config):
    path = ROOT / "signoff" / config
    return tuple(corner["name"] for corner in tomllib.loads(path.read_text())["corner"])


def makefile_list(name):
    match = re.search(rf"^{name}\s*:=\s*(\S+)\s*$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, f"the Makefile sets no {name}"
    return tuple(match.group(1).split(","))


@pytest.mark.parametrize(
    "config, sample",
    [
        ("cells.toml", corners.CI_CELL_CORNERS),
        ("pad.toml", corners.CI_PAD_CORNERS),
        ("full/cells.toml", corners.FULL_CELL_CORNERS),
        ("full/pad.toml", corners.FULL_PAD_CORNERS),
    ],
)
def test_each_configuration_judges_exactly_its_sample(config, sample):
    print(f"signoff/{config}: {', '.join(corners_of(config))}")
    assert corners_of(config) == sample


def test_make_full_builds_the_corners_of_the_full_configurations():
    assert makefile_list("FULL_CELL_CORNERS") == corners.FULL_CELL_CORNERS
    assert makefile_list("FULL_PAD_CORNERS") == corners.FULL_PAD_CORNERS
    assert makefile_list("FULL_FIT_CORNERS") == tuple(corners.CORNERS)


def test_ci_holds_the_whole_chain_where_the_kit_ships_both_families():
    # The kit ships hd and pad tables at tt_027 only, so both kit checks run in CI
    assert corners.CI_CELL_CORNERS == corners.CI_PAD_CORNERS == ("tt_027",)
    assert not set(corners.CI_CELL_CORNERS) & set(corners.FULL_CELL_CORNERS)
    assert not set(corners.CI_PAD_CORNERS) & set(corners.FULL_PAD_CORNERS)
    # The device fit, the playback and the line driver stay in CI at the hot corner too
    assert corners_of("driver.toml") == corners.CI_FIT_CORNERS == ("tt_027", "ss_125")
