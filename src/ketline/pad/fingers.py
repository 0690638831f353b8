# Parallel fingers merged
from dataclasses import dataclass
from pathlib import Path

from ..files import replace_text
from . import netlist as pad_netlist
from . import reduce

# Junction area and perimeter of each diffusion terminal
DRAIN_SIDE = ("ad", "pd")
SOURCE_SIDE = ("as", "ps")
COUNTS = ("m", "mult")


class FingerError(Exception):
    pass


@dataclass(frozen=True)
class Summary:
    mos: int
    mos_kept: int
    groups: int
    others: int

    def describe(self):
        return f"{self.mos} MOS devices become {self.mos_kept} ({self.groups} groups of parallel fingers merged), {self.others} other devices kept"


def is_mos(device):
    return "fet" in device.model


def parameters(device):
    """A MOS device's parameters in their order; one without a value, or a count already set, fails."""
    found = []
    for word in device.rest:
        name, sign, value = word.partition("=")
        if not (sign and name and value):
            raise FingerError(f"{device.name} ({device.model}) has a parameter without a value: '{word}'")
        if name.lower() in COUNTS:
            raise FingerError(f"{device.name} ({device.model}) already carries {word}, so its fingers cannot be counted")
        if name.lower() in (known.lower() for known, _ in found):
            raise FingerError(f"{device.name} ({device.model}) gives {name} twice")
        found.append((name, value))
    if len(device.nodes) != 4:
        raise FingerError(f"{device.name} ({device.model}) has {len(device.nodes)} terminals, not drain, gate, source and bulk")
    return found


def _value(text):
    try:
        return pad_netlist.spice_number(text)
    except pad_netlist.NetlistError:
        return text.lower()


def group_key(device, found):
    """Fingers in parallel share this: model, every parameter but the junctions', gate, bulk and the
    unordered pair of diffusion nets."""
    drain, gate, source, bulk = device.nodes
    junctions = DRAIN_SIDE + SOURCE_SIDE
    rest = tuple(sorted((name.lower(), _value(value)) for name, value in found if name.lower() not in junctions))
    return device.model, rest, gate, bulk, frozenset((drain, source))


def _junctions(found):
    values = {name.lower(): pad_netlist.spice_number(value) for name, value in found if name.lower() in DRAIN_SIDE + SOURCE_SIDE}
    return [values.get(name, 0.0) for name in DRAIN_SIDE], [values.get(name, 0.0) for name in SOURCE_SIDE]


def merged_device(fingers):
    """One device for fingers of one group, with `m` and `mult` set to their count.

    Each net keeps the junction area and perimeter that the fingers put on it: a finger listed with
    drain and source the other way round gives its drain's share to the first finger's source net.
    """
    first, first_found = fingers[0]
    drain = first.nodes[0]
    on_drain, on_source = [0.0, 0.0], [0.0, 0.0]
    for device, found in fingers:
        own_drain, own_source = _junctions(found)
        if device.nodes[0] != drain:
            own_drain, own_source = own_source, own_drain
        on_drain = [total + value for total, value in zip(on_drain, own_drain)]
        on_source = [total + value for total, value in zip(on_source, own_source)]

    count = len(fingers)
    shares = dict(zip(DRAIN_SIDE + SOURCE_SIDE, [value / count for value in on_drain + on_source]))
    rest = [f"{name}={shares.pop(name.lower()):.12g}" if name.lower() in shares else f"{name}={value}" for name, value in first_found]
    rest += [f"{name}={value:.12g}" for name, value in shares.items() if value]
    rest += [f"m={count}", f"mult={count}"]
    return pad_netlist.Element(first.name, list(first.nodes), first.model, rest)


def merge(devices):
    """The devices with each group of parallel MOS fingers written as one, in the first finger's place."""
    groups = {}
    order = []
    for device in devices:
        if not is_mos(device):
            order.append(device)
            continue
        found = parameters(device)
        key = group_key(device, found)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((device, found))

    result = []
    for item in order:
        if isinstance(item, pad_netlist.Element):
            result.append(item)
        elif len(groups[item]) == 1:
            result.append(groups[item][0][0])
        else:
            result.append(merged_device(groups[item]))
    mos = sum(1 for device in devices if is_mos(device))
    summary = Summary(mos, len(groups), sum(1 for fingers in groups.values() if len(fingers) > 1), len(devices) - mos)
    return result, summary


def write(full, path, log=print):
    """The full netlist with its parallel fingers merged, written to `path`."""
    try:
        written = reduce.read(full)
    except reduce.ReduceError as error:
        raise FingerError(f"the fingers of {full} cannot be merged: {error}") from None
    devices, summary = merge(written.devices)
    merged = reduce.Written(written.head, written.ports, devices, written.capacitors, written.tail)
    comment = [f"parallel fingers merged by ketline pad from {Path(full).name}: {summary.describe()}"]
    replace_text(path, reduce.render(merged, comment))
    log(f"fingers: {summary.describe()}; wrote {path}")
    return Path(path), summary
