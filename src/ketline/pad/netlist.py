# Extracted pad netlist
import os
import re
import shutil
import string
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ketline import kit
from ketline.files import replace_text

CELL = "sky130_fd_io__top_gpiov2"
FLAT_CELL = "gpiov2_flat"
LIBRARY = "sky130_fd_io"
TEMPLATE = Path(__file__).resolve().parents[3] / "decks" / "magic_extract.tcl"
MAGIC = "magic"
MAGIC_SECONDS = 900

# ESD nfets of the input path are 5.57 um wide, below the kit's only bin
ESD_DEVICE = "sky130_fd_pr__esd_nfet_g5v0d10v5"
ESD_COPY = "ketline_esd_nfet_g5v0d10v5"
ESD_WMIN = 1e-6
STAND_INS = {ESD_COPY: ESD_DEVICE}

TIE_NET = "VSSD"
TIE_OHMS = 1e12
# An island with more neighbours than this is tied instead of removed, because its star-mesh
# adds a capacitor for every pair of them
NEIGHBOUR_LIMIT = 50

# Lines of Magic's log that mean a cell was not read as it stands
_MAGIC_FAULTS = re.compile(
    r"couldn't be read|format error|must be \"magic\"|Creating new cell|nothing here to extract|"
    r"segmentation|core dumped|^Error",
    re.IGNORECASE,
)
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
# Magic marks floating nets with an inline comment ("$ **FLOATING")
_INLINE_COMMENT = re.compile(r"\s\$.*$")
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


# Kit paths
def layout_dir():
    return kit.kit_dir() / "libs.ref" / LIBRARY / "mag"


def schematic_path():
    return kit.kit_dir() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def output_dir(root):
    return Path(root) / "build" / "netlists"


# SPICE text
def spice_lines(text):
    """Logical lines: continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = _INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the text: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(text):
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def schematic_ports(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the schematic netlist {path} is missing")
    for line in spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path} holds no subcircuit {cell}")


# Layout
def check_layout(folder, cell=CELL):
    folder = Path(folder)
    if not folder.is_dir():
        raise NetlistError(f"the layout folder {folder} does not exist")
    path = folder / f"{cell}.mag"
    if not path.is_file():
        raise NetlistError(f"the layout {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "magic":
        raise NetlistError(f"{path} is not a Magic layout: its first line must be 'magic'")
    if not any(line.startswith("tech ") for line in lines[:5]) or lines[-1].strip() != "<< end >>":
        raise NetlistError(f"{path} is not a complete Magic layout: it lacks its tech line or its closing '<< end >>'")
    return path


def magic_script(folder, workdir, cell=CELL):
    if not TEMPLATE.is_file():
        raise NetlistError(f"the Magic script template {TEMPLATE} is missing")
    values = {"layout": Path(folder).resolve(), "cell": cell, "flat": FLAT_CELL, "workdir": Path(workdir).resolve()}
    return string.Template(TEMPLATE.read_text()).substitute(values)


def extract(folder, workdir, log=print, cell=CELL):
    """Runs Magic on the layout in `folder` and returns the flat netlist it wrote to `workdir`."""
    layout = check_layout(folder, cell)
    rc_file = kit.kit_dir() / "libs.tech" / "magic" / f"{kit.kit_dir().name}.magicrc"
    if not rc_file.is_file():
        raise NetlistError(f"the kit's Magic start-up file {rc_file} is missing")
    if shutil.which(MAGIC) is None:
        raise NetlistError(f"{MAGIC} was not found on the PATH")

    # Start from an empty work folder
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    script = workdir / "extract.tcl"
    script.write_text(magic_script(folder, workdir, cell))
    log_path = workdir / "magic.log"
    netlist = workdir / f"{FLAT_CELL}.spice"

    # Run Magic in batch mode
    log(f"extracting {layout} with Magic")
    started = time.monotonic()
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)]
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()))
    with open(log_path, "w") as output:
        try:
            result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=MAGIC_SECONDS)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"Magic did not finish in {MAGIC_SECONDS} s on {layout}; see {log_path}") from None
    seconds = time.monotonic() - started

    # Check the log and the result
    text = log_path.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if _MAGIC_FAULTS.search(line)]
    if result.returncode != 0:
        raise NetlistError(f"Magic stopped with code {result.returncode} on {layout}; see {log_path}")
    if faults:
        shown = "; ".join(faults[:4])
        raise NetlistError(f"Magic did not read {layout} and its subcells cleanly ({shown}); see {log_path}")
    if not netlist.is_file():
        raise NetlistError(f"Magic wrote no netlist {netlist} for {layout}; see {log_path}")
    warnings = re.search(r"Total of (\d+) warnings", text)
    log(f"{magic_version(log_path)} took {seconds:.1f} s" + (f", {warnings.group(1)} extraction warnings" if warnings else ""))
    return netlist


def magic_version(log_path):
    match = re.search(r"^Magic (\S+ revision \S+)", Path(log_path).read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise NetlistError(f"{log_path} does not name Magic's version")
    return f"Magic {match.group(1)}"


# Flat netlist
@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.rest])

    def parameter(self, key):
        for word in self.rest:
            name, _, value = word.partition("=")
            if name.lower() == key:
                return spice_number(value)
        raise NetlistError(f"{self.name} ({self.model}) gives no {key}")


@dataclass
class Flat:
    cell: str
    ports: list
    elements: list
    capacitors: list

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found


def element(words, line, path):
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"{path}: an instance without nodes or subcircuit: {line}")
        count = len(positional) - 1
        rest = words[count + 2 :]
        # A bare word among the parameters would otherwise be read as the subcircuit's name
        for word in rest:
            name, sign, value = word.partition("=")
            if not (sign and name and value):
                raise NetlistError(f"{path}: {words[0]} has a parameter without a value ('{word}'): {line}")
        return Element(words[0], positional[:-1], positional[-1], rest)
    counts = {"m": 4, "r": 2, "d": 2}
    if kind not in counts or len(words) < counts[kind] + 2:
        raise NetlistError(f"{path}: unparsed line: {line}")
    count = counts[kind]
    return Element(words[0], words[1 : count + 1], words[count + 1], words[count + 2 :])


def read_flat(path):
    path = Path(path)
    cell = None
    ports = None
    elements = []
    capacitors = []
    for line in spice_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path} holds more than one subcircuit")
            cell, ports = words[1], words[2:]
        elif keyword in (".ends", ".end"):
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"{path}: unparsed line: {line}")
        elif cell is None:
            raise NetlistError(f"{path}: an element outside the subcircuit: {line}")
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{path}: unparsed capacitor: {line}")
            capacitors.append((words[1], words[2], spice_number(words[3])))
        else:
            elements.append(element(words, line, path))
    if cell is None:
        raise NetlistError(f"{path} holds no subcircuit")
    return Flat(cell, ports, elements, capacitors)


def multiplier(device):
    """How many devices one element stands for: its `m`, which a `mult` must match."""
    values = {}
    for word in device.rest:
        name, _, value = word.partition("=")
        if name.lower() in ("m", "mult"):
            values[name.lower()] = spice_number(value)
    if "mult" in values and "m" not in values:
        raise NetlistError(f"{device.name} ({device.model}) carries mult without m, and mult alone does not scale the device in ngspice")
    count = values.get("m", 1.0)
    if not (count >= 1 and count == int(count)):
        raise NetlistError(f"{device.name} ({device.model}) has m = {count:g}, which counts no whole number of devices")
    if values.get("mult", count) != count:
        raise NetlistError(f"{device.name} ({device.model}) has mult = {values['mult']:g} and m = {count:g}, which must be equal")
    return int(count)


def device_counts(path):
    """Devices a model in a written netlist, each element counted `m` times, with project stand-ins
    counted as the kit device they replace."""
    counts = Counter()
    inside = False
    for line in spice_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].lower().startswith(("c", ".")):
            device = element(words, line, path)
            counts[STAND_INS.get(device.model, device.model)] += multiplier(device)
    return counts


# Island clean-up
@dataclass
class Cleanup:
    capacitors: list
    removed: list
    tied: list
    zero_only: int
    zero_values: int


def merge(capacitors):
    """Parallel capacitors summed a pair of nets; self-capacitors and zero values dropped."""
    network = {}
    for first, second, value in capacitors:
        if first == second or value == 0:
            continue
        if value < 0:
            raise NetlistError(f"a negative capacitor of {value:g} F between {first} and {second}")
        pair = (first, second) if first < second else (second, first)
        network[pair] = network.get(pair, 0.0) + value
    return network


def remove_islands(capacitors, kept, limit=NEIGHBOUR_LIMIT):
    """Star-mesh removal of every net that only capacitors reach; `kept` holds the device and port nets."""
    islands = {net for first, second, _ in capacitors for net in (first, second)} - set(kept)

    # Build the neighbour maps of the merged network
    neighbours = {}
    for (first, second), value in merge(capacitors).items():
        neighbours.setdefault(first, {})[second] = value
        neighbours.setdefault(second, {})[first] = value
    zero_only = sum(1 for net in islands if net not in neighbours)

    # Remove the island with the fewest neighbours first, to keep the fill small
    pending = {net for net in islands if net in neighbours}
    removed = sorted(islands - pending)
    while pending:
        island = min(pending, key=lambda net: (len(neighbours[net]), net))
        links = neighbours[island]
        if len(links) > limit:
            break
        pending.remove(island)
        removed.append(island)
        del neighbours[island]
        for net in links:
            del neighbours[net][island]
        total = sum(links.values())
        ordered = sorted(links)
        for index, first in enumerate(ordered):
            for second in ordered[index + 1 :]:
                value = links[first] * links[second] / total
                neighbours[first][second] = neighbours[first].get(second, 0.0) + value
                neighbours[second][first] = neighbours[second].get(first, 0.0) + value

    result = sorted((first, second, value) for first, links in neighbours.items() for second, value in links.items() if first < second)
    zero_values = sum(1 for _, _, value in capacitors if value == 0)
    return Cleanup(result, removed, sorted(pending), zero_only, zero_values)


# ESD device copy
def _sections(library):
    """The files that each section of the kit's model library includes directly."""
    sections = {}
    name = None
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            name = words[1]
            sections[name] = []
        elif words[:1] and words[0].lower() == ".endl":
            name = None
        elif name and words[:1] and words[0].lower() in (".include", ".inc") and len(words) > 1:
            sections[name].append((library.parent / words[1].strip("\"'")).resolve())
    return sections


def esd_copy(library, corners=("tt", "ss")):
    """The kit's ESD nfet subcircuit renamed, with its bin's lower width limit moved to ESD_WMIN."""
    library = Path(library)
    sections = _sections(library)
    opening = re.compile(rf"^\.subckt\s+{ESD_DEVICE}\s", re.IGNORECASE)

    # Find the one file that defines the device for every corner
    holders = {}
    for corner in corners:
        if corner not in sections:
            raise NetlistError(f"{library} has no section {corner}")
        found = [path for path in sections[corner] if path.is_file() and any(opening.match(line) for line in path.read_text().splitlines())]
        if len(found) != 1:
            raise NetlistError(f"section {corner} of {library} defines {ESD_DEVICE} in {len(found)} files, not one")
        holders[corner] = found[0]
    if len(set(holders.values())) != 1:
        raise NetlistError(f"the corners of {library} take {ESD_DEVICE} from different files: {holders}")
    source = holders[corners[0]]

    # Cut the subcircuit out
    lines = source.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if opening.match(line))
    closing = re.compile(rf"^\.ends\b(\s+{ESD_DEVICE}\b)?", re.IGNORECASE)
    end = next((index for index in range(start + 1, len(lines)) if closing.match(lines[index])), None)
    if end is None:
        raise NetlistError(f"{source}: {ESD_DEVICE} has no .ends")
    block = lines[start : end + 1]
    models = [line for line in block if line.lower().startswith(".model")]
    if len(models) != 1:
        raise NetlistError(f"{source}: {ESD_DEVICE} holds {len(models)} model bins, and the copy needs exactly one")

    # Rename the subcircuit and its model, and move wmin
    model_name = re.compile(rf"\b{ESD_DEVICE}_model\b")
    width_limit = re.compile(r"\bwmin\s*=\s*(\S+)", re.IGNORECASE)
    copied = []
    old_wmin = None
    for line in block:
        if opening.match(line) or closing.match(line):
            line = re.sub(rf"\b{ESD_DEVICE}\b", ESD_COPY, line, count=1)
        elif model_name.search(line):
            line = model_name.sub(f"{ESD_COPY}_model", line)
        elif width_limit.search(line):
            if old_wmin is not None:
                raise NetlistError(f"{source}: {ESD_DEVICE} sets wmin twice")
            old_wmin = spice_number(width_limit.search(line).group(1))
            line = width_limit.sub(f"wmin = {ESD_WMIN:g}", line)
        copied.append(line)
    if old_wmin is None:
        raise NetlistError(f"{source}: {ESD_DEVICE} sets no wmin")
    if not old_wmin > ESD_WMIN:
        raise NetlistError(f"{source}: {ESD_DEVICE} already starts at wmin = {old_wmin:g} m")
    return "\n".join(copied) + "\n", source, old_wmin


# Written netlist
def wrapped(words, first, width=8):
    lines = [first]
    for start in range(0, len(words), width):
        lines.append("+ " + " ".join(words[start : start + width]))
    return lines


def check_ports(flat, ports, extracted_path, schematic):
    missing = [port for port in ports if port not in flat.ports]
    if missing:
        raise NetlistError(f"the extraction {extracted_path} lacks the ports {', '.join(missing)} of {CELL} in {schematic}")
    extra = [port for port in flat.ports if port not in ports]
    if extra:
        raise NetlistError(f"the extraction {extracted_path} has ports that {CELL} in {schematic} lacks: {', '.join(extra)}")


def render(flat, ports, cleanup, esd_text, sources):
    lines = [f"* {CELL} extracted from the kit's layout, capacitance only", *[f"* {source}" for source in sources], ""]
    lines += [f"* {ESD_DEVICE} with its bin widened down to {ESD_WMIN * 1e6:g} um", esd_text.rstrip(), ""]
    lines += wrapped(ports, f".subckt {CELL}")
    for element in flat.elements:
        if element.model == ESD_DEVICE:
            element = Element(element.name, element.nodes, ESD_COPY, element.rest)
        lines.append(element.line())
    for index, (first, second, value) in enumerate(cleanup.capacitors):
        lines.append(f"C{index} {first} {second} {value:.9g}")
    for index, net in enumerate(cleanup.tied):
        lines.append(f"Rtie{index} {net} {TIE_NET} {TIE_OHMS:g}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def _picofarads(capacitors):
    return sum(value for _, _, value in capacitors) * 1e12


def build(root, log=print):
    """Extracts the pad, repairs it for ngspice and writes build/netlists/sky130_fd_io__top_gpiov2.spice."""
    folder = output_dir(root)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Extract the flat layout
    extracted = extract(layout_dir(), folder / "magic", log)
    flat = read_flat(extracted)
    models = Counter(element.model for element in flat.elements)
    mos = sum(count for model, count in models.items() if "fet" in model)
    log(f"extracted {mos} MOS devices, {len(flat.elements) - mos} other devices and {len(flat.capacitors)} capacitors ({_picofarads(flat.capacitors):.3f} pF)")

    # Wrap in the schematic's port order
    schematic = schematic_path()
    ports = schematic_ports(schematic)
    check_ports(flat, ports, extracted, schematic)
    if TIE_NET not in ports:
        raise NetlistError(f"{CELL} has no port {TIE_NET} to tie islands to")

    # Remove the capacitor-only islands
    cleanup = remove_islands(flat.capacitors, flat.nets())
    star = len(cleanup.removed) - cleanup.zero_only
    log(f"islands: {len(cleanup.removed)} removed ({star} by star-mesh, {cleanup.zero_only} held only zero-valued capacitors), {len(cleanup.tied)} tied to {TIE_NET} through {TIE_OHMS:g} Ohm")
    log(
        f"capacitors: {len(flat.capacitors)} ({_picofarads(flat.capacitors):.4f} pF) before the clean-up, "
        f"{len(cleanup.capacitors)} ({_picofarads(cleanup.capacitors):.4f} pF) after, {cleanup.zero_values} zero-valued ones dropped"
    )

    # Map the narrow ESD nfets onto the widened copy
    esd_text, esd_source, old_wmin = esd_copy(kit.model_library())
    esd = [element for element in flat.elements if element.model == ESD_DEVICE]
    for element in esd:
        width = element.parameter("w")
        if width * 1e-6 < ESD_WMIN:
            raise NetlistError(f"{element.name} is {width:g} um wide, below even the widened limit of {ESD_WMIN * 1e6:g} um")
    log(f"{len(esd)} {ESD_DEVICE} mapped to {ESD_COPY}, wmin {old_wmin * 1e6:g} um moved to {ESD_WMIN * 1e6:g} um ({esd_source})")

    # Write the netlist whole
    path = folder / f"{CELL}.spice"
    sources = [f"layout {layout_dir() / (CELL + '.mag')}, {magic_version(extracted.parent / 'magic.log')}", f"ports of {schematic}", f"ESD model copied from {esd_source}"]
    replace_text(path, render(flat, ports, cleanup, esd_text, sources))
    log(f"wrote {path} in {time.monotonic() - started:.1f} s")
    return path


if __name__ == "__main__":
    try:
        build(Path(__file__).resolve().parents[3])
    except (NetlistError, kit.KitError) as error:
        sys.exit(f"pad netlist: {error}")
