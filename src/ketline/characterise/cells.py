# Cell views for the benches
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty import function
from . import stimulus as stimuli

# Bench nets for each kind of supply pin
SUPPLY_NETS = {"primary_power": "vpwr", "primary_ground": "vgnd", "nwell": "vpb", "pwell": "vnb"}


class CellError(Exception):
    pass


@dataclass
class ArcSpec:
    related: str
    output: str
    side: dict
    sense: str
    # Side states that also sensitise the arc, with the one taken first
    alternatives: list = field(default_factory=list)
    timing_type: str = "combinational"
    stimulus: object = None
    # What a clear stimulus needs besides the side state
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.stimulus is None and self.timing_type == "combinational":
            self.stimulus = stimuli.combinational(self.related, self.output, self.side, self.sense)

    @property
    def states(self):
        return [self.side] + list(self.alternatives)

    def with_side(self, side):
        """The same arc at another side state."""
        if self.timing_type == "combinational":
            stimulus = stimuli.combinational(self.related, self.output, side, self.sense)
        elif self.timing_type == "clear":
            params = self.params
            stimulus = stimuli.clear(self.related, params["clear_level"], self.output, params["clock"], params["data"], side[params["clock"]])
        else:
            raise ValueError(f"{self.label}: a {self.timing_type} arc has no side states")
        return ArcSpec(self.related, self.output, dict(side), self.sense, [], self.timing_type, stimulus, dict(self.params))

    @property
    def label(self):
        side = "".join(f" {pin}={value}" for pin, value in sorted(self.side.items()))
        kind = "" if self.timing_type == "combinational" else f" {self.timing_type}"
        return f"{self.related}->{self.output}{kind}{side}"


@dataclass
class CellView:
    name: str
    netlist: Path
    ports: list
    area: float
    pg_pins: list
    inputs: list
    outputs: dict
    pins: dict
    ff: dict = None

    def supply_net(self, port):
        for name, pg_type, _ in self.pg_pins:
            if name == port:
                if pg_type not in SUPPLY_NETS:
                    raise CellError(f"{self.name}: supply pin {port} has the unknown type {pg_type}")
                return SUPPLY_NETS[pg_type]
        return None

    def instance(self, label, nets):
        """One X line; `nets` maps signal pins to nets, supplies come from their type."""
        connections = []
        for port in self.ports:
            net = self.supply_net(port) or nets.get(port)
            if net is None:
                raise CellError(f"{self.name}: no net for port {port} in instance {label}")
            connections.append(net)
        return f"x{label} {' '.join(connections)} {self.name}"


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CellError(f"{netlist} holds no subcircuit {cell}")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def view(name, netlist, kit_cell):
    """Joins the netlist's port order with the kit's pin directions and functions."""
    ports = subckt_ports(netlist, name)
    pins = {pin.name: pin for pin in kit_cell.pins}
    pg_pins = [(pin.name, pin.pg_type, pin.voltage_name) for pin in kit_cell.pg_pins]
    declared = {pin for pin, _, _ in pg_pins} | set(pins)
    if set(ports) != declared:
        raise CellError(f"{name}: the netlist ports {sorted(ports)} differ from the kit's pins {sorted(declared)}")
    inputs = [pin for pin in ports if pin in pins and pins[pin].direction == "input"]
    outputs = {pin: pins[pin].function for pin in ports if pin in pins and pins[pin].direction == "output"}
    return CellView(name, Path(netlist), ports, kit_cell.area, pg_pins, inputs, outputs, pins, getattr(kit_cell, "ff", None))


def enabling_state(cell, output):
    """Levels of a three-state output's control pins that enable it, or {} for an ordinary output."""
    text = cell.pins[output].three_state if output in cell.pins else None
    if not text:
        return {}
    tree = function.parse(text)
    used = sorted(function.pins(tree))
    for combination in itertools.product((0, 1), repeat=len(used)):
        state = dict(zip(used, combination))
        if not function.evaluate(tree, state):
            return state
    raise CellError(f"{cell.name}: no state of {', '.join(used)} enables {output}")


def combinational_arcs(cell):
    """Every input to every output, each at the side states that let it through."""
    arcs = []
    for output, text in cell.outputs.items():
        if not text or text.strip() in ("0", "1") or cell_is_sequential(cell, text):
            continue
        tree = function.parse(text)
        enable = enabling_state(cell, output)
        used = sorted(function.pins(tree))
        for related in used:
            others = [pin for pin in used if pin != related]
            states = []
            for combination in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combination))
                low = function.evaluate(tree, {**side, related: 0})
                high = function.evaluate(tree, {**side, related: 1})
                if low != high:
                    states.append((side, "positive_unate" if high else "negative_unate"))
            if not states:
                raise CellError(f"{cell.name}: no side state lets {related} through to {output}")
            side, sense = states[0]
            arcs.append(ArcSpec(related, output, {**side, **enable}, sense, [{**state, **enable} for state, _ in states[1:]]))
    return arcs


def cell_is_sequential(cell, text):
    return cell.ff is not None and text.strip() in cell.ff["names"]


def sequential_arcs(cell):
    """Clock to output and clear to output of a flip-flop whose output follows its state."""
    if cell.ff is None:
        return []
    ff = cell.ff
    clock = ff["clocked_on"].strip()
    data = ff["next_state"].strip()
    if not re.fullmatch(r"\w+", clock) or not re.fullmatch(r"\w+", data):
        raise CellError(f"{cell.name}: only a plain clock and data pin are handled, not {clock!r} and {data!r}")
    clear_text = ff.get("clear")
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", clear_text or "")
    if not match:
        raise CellError(f"{cell.name}: only a single clear pin is handled, not {clear_text!r}")
    clear_pin, clear_level = match.group(2), 0 if match.group(1) else 1
    arcs = []
    for output, text in cell.outputs.items():
        if text is None or text.strip() != ff["names"][0]:
            continue
        arcs.append(
            ArcSpec(clock, output, {}, "non_unate", timing_type="rising_edge",
                    stimulus=stimuli.rising_edge(clock, output, data, clear_pin, clear_level))
        )
        states = [{clock: level} for level in (0, 1)]
        arcs.append(
            ArcSpec(clear_pin, output, states[0], "positive_unate" if clear_level == 0 else "negative_unate",
                    alternatives=states[1:], timing_type="clear",
                    stimulus=stimuli.clear(clear_pin, clear_level, output, clock, data, 0),
                    params={"clear_level": clear_level, "clock": clock, "data": data})
        )
    return arcs


def flop_pins(cell):
    """The pins of a rising-edge flip-flop with an asynchronous clear, for the constraint searches."""
    for spec in sequential_arcs(cell):
        if spec.timing_type == "clear":
            return spec.params["clock"], spec.params["data"], spec.related, spec.params["clear_level"], spec.output
    return None


def three_state_arcs(cell):
    """Enable of each three-state output by its control pin, with the data pin sensitised."""
    arcs = []
    for output, text in cell.outputs.items():
        enable = enabling_state(cell, output)
        if not enable:
            continue
        data_pins = sorted(function.pins(function.parse(text)))
        if len(enable) != 1 or len(data_pins) != 1:
            raise CellError(f"{cell.name}: only one control and one data pin are handled for {output}")
        (control, level), = enable.items()
        stimulus = stimuli.three_state_enable(control, output, data_pins[0], level)
        arcs.append(ArcSpec(control, output, {}, stimulus.sense, timing_type="three_state_enable", stimulus=stimulus))
        stimulus = stimuli.three_state_disable(control, output, data_pins[0], level)
        arcs.append(ArcSpec(control, output, {}, stimulus.sense, timing_type="three_state_disable", stimulus=stimulus))
    return arcs


def table_arcs(cell):
    return combinational_arcs(cell) + sequential_arcs(cell) + three_state_arcs(cell)
