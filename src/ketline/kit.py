# Kit paths
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def kit_dir():
    path = pdk_root() / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"the kit folder {path} does not exist")
    return path


def model_library():
    path = kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"the device model library {path} is missing")
    return path


def hd_liberty_dir():
    return kit_dir() / "libs.ref" / "sky130_fd_sc_hd" / "lib"


_HD_NAME = re.compile(r"^sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib$")


def hd_liberty_files(folder=None):
    # Read the corner of each kit hd library from its file name
    folder = Path(folder) if folder else hd_liberty_dir()
    found = []
    for path in sorted(folder.glob("sky130_fd_sc_hd__*.lib")):
        match = _HD_NAME.match(path.name)
        if not match:
            continue
        process, negative, degrees, volts, hundredths = match.groups()
        temp = -float(degrees) if negative else float(degrees)
        voltage = int(volts) + int(hundredths) / 100
        found.append((path, process, voltage, temp))
    return found


def nearest_hd_liberty(corner, folder=None):
    # Pick the same process, then the nearest voltage, then the nearest temperature
    candidates = [entry for entry in hd_liberty_files(folder) if entry[1] == corner.process]
    if not candidates:
        raise KitError(f"no kit hd Liberty of process {corner.process} in {folder or hd_liberty_dir()}")
    best = min(candidates, key=lambda entry: (round(abs(entry[2] - corner.vdd), 3), abs(entry[3] - corner.temp)))
    return best


def pad_liberty_dir():
    return kit_dir() / "libs.ref" / "sky130_fd_io" / "lib"


_PAD_NAME = re.compile(r"^sky130_fd_io__top_gpiov2_(tt|ss|ff)_(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)_(\d)v(\d\d)\.lib$")


def pad_liberty_files(folder=None):
    # Read the core and I/O corner of each kit pad library from its file name
    folder = Path(folder) if folder else pad_liberty_dir()
    found = []
    for path in sorted(folder.glob("sky130_fd_io__top_gpiov2_*.lib")):
        match = _PAD_NAME.match(path.name)
        if not match:
            continue
        core, io, negative, degrees, core_volts, core_hundredths, io_volts, io_hundredths = match.groups()
        temp = -float(degrees) if negative else float(degrees)
        found.append((path, core, io, int(core_volts) + int(core_hundredths) / 100, int(io_volts) + int(io_hundredths) / 100, temp))
    return found


def nearest_pad_liberty(corner, folder=None, voltage_tolerance=0.005):
    # Pick the corner's process on both sides and both of its supplies, then the nearest temperature
    candidates = [
        entry for entry in pad_liberty_files(folder)
        if entry[1] == entry[2] == corner.process
        and abs(entry[3] - corner.vccd) <= voltage_tolerance
        and abs(entry[4] - corner.vddio) <= voltage_tolerance
    ]
    if not candidates:
        raise KitError(
            f"no kit pad Liberty of process {corner.process} at VCCD {corner.vccd:g} V and VDDIO {corner.vddio:g} V in {folder or pad_liberty_dir()}"
        )
    return min(candidates, key=lambda entry: abs(entry[5] - corner.temp))


def kit_matches(corner, entry, temp_tolerance=2.0, voltage_tolerance=0.005):
    _, process, voltage, temp = entry
    return (
        process == corner.process
        and abs(voltage - corner.vdd) <= voltage_tolerance
        and abs(temp - corner.temp) <= temp_tolerance
    )
