# Cell views for the benches
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty import function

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

    @property
    def label(self):
        side = "".join(f" {pin}={value}" for pin, value in sorted(self.side.items()))
        return f"{self.related}->{self.output}{side}"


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
    return CellView(name, Path(netlist), ports, kit_cell.area, pg_pins, inputs, outputs, pins)


def combinational_arcs(cell):
    """Every input to every output, each at the side states that let it through."""
    arcs = []
    for output, text in cell.outputs.items():
        if not text:
            continue
        tree = function.parse(text)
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
            arcs.append(ArcSpec(related, output, side, sense, [state for state, _ in states[1:]]))
    return arcs
