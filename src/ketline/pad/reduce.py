# Pad netlist reduced to the nets that move
from dataclasses import dataclass
from pathlib import Path

from . import netlist as pad_netlist

CELL = pad_netlist.CELL
# A net is still where every run held it within this share of VCCD of one rail
STILL_SHARE = 0.01
# The port that ties the still nets of each rail. The benches and signoff's bias hold every ground
# port at 0 V, VCCHIB at VCCD and VDDIO_Q, VDDA and VSWITCH at VDDIO, so one port a rail serves.
RAIL_PORTS = {"ground": "VSSD", "vccd": "VCCD", "vddio": "VDDIO"}
# Every delay and slew of the reduced netlist must lie this close to the full extraction's
LIMIT_PCT = 0.5


class ReduceError(Exception):
    pass


@dataclass
class Written:
    """A pad netlist as `ketline pad` writes it: the lines around the cell, its ports, devices and capacitors."""

    head: list
    ports: list
    devices: list
    capacitors: list
    tail: list

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for first, second, _ in self.capacitors:
            found.update((first, second))
        return found


@dataclass(frozen=True)
class Summary:
    nets: int
    tied: int
    devices: int
    devices_kept: int
    capacitors: int
    capacitors_kept: int

    def describe(self):
        return (
            f"{self.tied} of {self.nets} nets tied to their rail, {self.devices_kept} of {self.devices} devices "
            f"and {self.capacitors_kept} of {self.capacitors} capacitors kept"
        )


def read(path):
    """Splits a written pad netlist around the subcircuit of the cell."""
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"the pad netlist {path} is missing")
    lines = path.read_text().splitlines()
    opening = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    closing = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", CELL]]
    if len(opening) != 1 or len(closing) != 1 or not opening[0] < closing[0]:
        raise ReduceError(f"{path} does not hold the subcircuit {CELL} once, opened and closed")
    start, end = opening[0], closing[0]

    # Read the cell's ports, devices and capacitors
    body = pad_netlist.spice_lines("\n".join(lines[start : end + 1]))
    ports = body[0].split()[2:]
    devices, capacitors = [], []
    for line in body[1:-1]:
        words = line.split()
        if words[0][0].lower() == "c":
            if len(words) != 4:
                raise ReduceError(f"{path}: unparsed capacitor: {line}")
            capacitors.append((words[1], words[2], pad_netlist.spice_number(words[3])))
        else:
            try:
                devices.append(pad_netlist.element(words, line, path))
            except pad_netlist.NetlistError as error:
                raise ReduceError(str(error)) from None
    if not ports or not devices:
        raise ReduceError(f"{path}: the subcircuit {CELL} holds no port or no device")
    return Written(lines[:start], ports, devices, capacitors, lines[end + 1 :])


def vectors(written, port_node, instance="xpad"):
    """The bench's vector of every net: a port by its node in the bench, an inner net inside the instance."""
    return {net: port_node(net) if net in written.ports else f"{instance}.{net.lower()}" for net in written.nets()}


def merge_spans(runs):
    """Each net's lowest and highest voltage over several runs' spans."""
    spans = {}
    for run in runs:
        for net, (low, high) in run.items():
            if net in spans:
                low, high = min(low, spans[net][0]), max(high, spans[net][1])
            spans[net] = (low, high)
    return spans


def ties(spans, vccd, vddio, ports, share=STILL_SHARE):
    """Each inner net that every run held within `share` of VCCD of one rail, with the port that ties it.

    `spans` gives each net's lowest and highest voltage over the runs. A still net between the
    rails, held there by leakage, is left as it is.
    """
    tolerance = share * vccd
    levels = {"ground": 0.0, "vccd": vccd, "vddio": vddio}
    found = {}
    for net, (low, high) in spans.items():
        if net in ports:
            continue
        if not low <= high:
            raise ReduceError(f"net {net} spans {low!r} to {high!r} V, which is no range")
        for rail, level in levels.items():
            if abs(low - level) <= tolerance and abs(high - level) <= tolerance:
                found[net] = RAIL_PORTS[rail]
                break
    return found


def held_still(spans, held, vccd, share=STILL_SHARE):
    """Fails where a port that the bench holds at a fixed level moved in a run."""
    tolerance = share * vccd
    moved = [f"{port} ({spans[port][0]:.4g} to {spans[port][1]:.4g} V)" for port in sorted(held) if port in spans and spans[port][1] - spans[port][0] > tolerance]
    missing = sorted(port for port in held if port not in spans)
    if missing:
        raise ReduceError(f"no run watched the held ports {', '.join(missing)}")
    if moved:
        raise ReduceError(f"ports that the bench holds moved: {', '.join(moved)}")


def reduce(written, tied, held):
    """The netlist with the still nets tied, the devices among them removed and their couplings grounded.

    `tied` maps each still inner net to the port of its rail, and `held` names the ports that the
    benches hold at a fixed level. A device whose every terminal is still carries a fixed current
    that no measured node sees, so it goes; a coupling from a moving net to a still one becomes a
    capacitor from the moving net to the ground port, and one between still nets goes.
    """
    unknown = sorted(set(tied.values()) - set(written.ports)) + sorted(set(held) - set(written.ports))
    if unknown:
        raise ReduceError(f"the pad has no ports {', '.join(unknown)} to tie to or hold")
    ports = set(written.ports)
    inner = [net for net in tied if net in ports]
    if inner:
        raise ReduceError(f"ports cannot be tied: {', '.join(sorted(inner))}")
    still = set(tied) | set(held)

    # Keep each device with a moving terminal, its still terminals on their rail
    devices = [
        pad_netlist.Element(device.name, [tied.get(node, node) for node in device.nodes], device.model, device.rest)
        for device in written.devices
        if not all(node in still for node in device.nodes)
    ]

    # Ground the couplings to still nets and merge parallel capacitors
    ground = RAIL_PORTS["ground"]
    merged = {}
    for first, second, value in written.capacitors:
        if first in still and second in still:
            continue
        if first in still:
            first = ground
        elif second in still:
            second = ground
        if first == second:
            continue
        pair = (first, second) if first < second else (second, first)
        merged[pair] = merged.get(pair, 0.0) + value
    capacitors = sorted((first, second, value) for (first, second), value in merged.items())

    reduced = Written(written.head, written.ports, devices, capacitors, written.tail)
    summary = Summary(len(written.nets()), len(tied), len(written.devices), len(devices), len(written.capacitors), len(capacitors))
    return reduced, summary


def render(written, comment=()):
    lines = list(written.head) + [f"* {line}" for line in comment]
    lines += pad_netlist.wrapped(written.ports, f".subckt {CELL}")
    lines += [device.line() for device in written.devices]
    lines += [f"C{index} {first} {second} {value:.9g}" for index, (first, second, value) in enumerate(written.capacitors)]
    lines.append(f".ends {CELL}")
    return "\n".join(lines + list(written.tail)) + "\n"
