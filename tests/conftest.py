# Corners of the built tests
import pytest

from ketline import corners

# Parameters that name the corner a built test reads
CORNER_PARAMETERS = ("corner", "corner_name")


def pytest_addoption(parser):
    default = ",".join(dict.fromkeys(corners.CI_CELL_CORNERS + corners.CI_PAD_CORNERS))
    parser.addoption("--built-corners", default=default, help=f"corners that this run built, whose built tests run (default: CI's, {default})")
    fits = ",".join(corners.CI_FIT_CORNERS)
    parser.addoption("--fit-corners", default=fits, help=f"corners that this run fitted (default: CI's, {fits})")


def _corner_option(config, option):
    names = [name.strip() for name in config.getoption(option).split(",") if name.strip()]
    for name in names:
        corners.corner(name)
    return names


def built_corners(config):
    return _corner_option(config, "--built-corners")


@pytest.fixture
def fitted_corners(request):
    return _corner_option(request.config, "--fit-corners")


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(config, items):
    # Deselect a built test of a corner that this run did not build, and say so, after -m has chosen
    wanted = built_corners(config)
    kept, dropped = [], []
    for item in items:
        params = getattr(getattr(item, "callspec", None), "params", {})
        corner = next((params[name] for name in CORNER_PARAMETERS if name in params), None)
        if item.get_closest_marker("built") and corner is not None and corner not in wanted:
            dropped.append(item)
        else:
            kept.append(item)
    if dropped:
        config.hook.pytest_deselected(items=dropped)
        items[:] = kept
        reporter = config.pluginmanager.get_plugin("terminalreporter")
        if reporter:
            reporter.write_line(f"built corners of this run: {', '.join(wanted)}; {len(dropped)} built tests of other corners deselected: {', '.join(item.nodeid for item in dropped)}")
