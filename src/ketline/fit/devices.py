# Pad driver units
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit

TOP = "sky130_fd_io__top_gpiov2"
# The strong output stage of each side, found by name under the top cell
STAGES = {"n": "pddrvr_strong", "p": "pudrvr_strong"}
MODEL = re.compile(r"^sky130_fd_pr__([np])fet_g5v0d10v5$")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    """One unit transistor of the strong stage, as the kit's netlist instantiates it."""

    polarity: str
    cell: str
    model: str
    w: float
    l: float
    m: int
    params: str
    count: int

    @property
    def width(self):
        return self.w * self.m

    @property
    def w_over_l(self):
        return self.width / self.l

    def instance(self, name, drain, gate, source, bulk, units=1):
        """A device line of `units` units in parallel, with the kit's own instance parameters."""
        return f"x{name} {drain} {gate} {source} {bulk} {self.model} w={self.w:g} l={self.l:g} m={self.m * units:g} {self.params}".rstrip()


def netlist_path():
    return kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"


def _subcircuits(path):
    """Each subcircuit's lines, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"the kit's pad netlist {path} is missing")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    subcircuits = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            subcircuits[current].append(words)
    return subcircuits


def _children(words):
    # The subcircuit of an X line is its last word that is not a parameter
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else None


def _stage(subcircuits, suffix):
    """The subcircuit under the top cell whose name ends with `suffix`."""
    seen = set()
    found = []
    stack = [TOP]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        for words in subcircuits.get(name, []):
            if words[0][:1].lower() == "x":
                child = _children(words)
                if child in subcircuits:
                    if child.endswith(suffix):
                        found.append(child)
                    stack.append(child)
    found = sorted(set(found))
    if len(found) != 1:
        raise DeviceError(f"{TOP} holds {len(found)} subcircuits ending in {suffix} ({', '.join(found) or 'none'}), not one")
    return found[0]


# Instance parameters that the models' subcircuits declare; the schematic's layout notes (topography,
# area, perim) are not among them
GEOMETRY = ("nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


def _parameters(words):
    values = {}
    rest = []
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in ("w", "l", "m"):
            values[key.lower()] = value
        elif key.lower() in GEOMETRY:
            rest.append(word)
    return values, " ".join(rest)


def driver_units(path=None):
    """The n and p units of the pad's strong output stage, read from the kit's netlist."""
    path = path or netlist_path()
    subcircuits = _subcircuits(path)
    if TOP not in subcircuits:
        raise DeviceError(f"{path} holds no subcircuit {TOP}")
    units = {}
    for polarity, suffix in STAGES.items():
        stage = _stage(subcircuits, suffix)
        counts = {}
        for words in subcircuits[stage]:
            if words[0][:1].lower() == "x":
                child = _children(words)
                counts[child] = counts.get(child, 0) + 1
        candidates = []
        for child, count in counts.items():
            devices = [words for words in subcircuits.get(child, []) if words[0][:1].lower() == "x"]
            if len(devices) != 1:
                continue
            words = devices[0]
            model = _children(words)
            match = MODEL.match(model or "")
            if match and match.group(1) == polarity:
                candidates.append((child, model, words, count))
        if len(candidates) != 1:
            raise DeviceError(f"{stage} holds {len(candidates)} kinds of {polarity}fet_g5v0d10v5 unit, not one; the pad's driver unit was not found")
        child, model, words, count = candidates[0]
        values, rest = _parameters(words[words.index(model) + 1:])
        try:
            w, l, m = float(values["w"]), float(values["l"]), int(float(values.get("m", "1")))
        except (KeyError, ValueError):
            raise DeviceError(f"{child} in {path}: the unit's device line gives no plain w, l and m: {' '.join(words)}") from None
        units[polarity] = Unit(polarity, child, model, w, l, m, rest, count)
    return units
