# Pad input pin capacitance
import time as clock
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..characterise import stimulus as stimuli
from ..liberty.parse import LibertyError, read_cell
from ..spice.measure import Charge, Settled
from ..spice.session import Point, tran
from .bench import CELL, NS, PF, POINTS_SPARE, REFERENCE, STRONG, SUPPLIES, PadArcBench, PadBenchError, node, schematic_ports

LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"

# Each edge gets its ramp and then SETTLE before the next edge starts; the last TAIL of that window
# may hold at most TAIL_SHARE of the window's charge
RAMP = 0.5 * NS
SETTLE = 4.0 * NS
LEAD = 2.0 * NS
TAIL = 1.0 * NS
TAIL_SHARE = 0.01
# At tt_027 a TMAX of 50 ps moves no pin more than 0.4 % from 20 ps, in some 60 % of the time
TMAX_PER_RAMP = 10
# OUT's and OE_N's windows wait for PAD, which with no load settles some 5 ns after OUT's ramp at
# tt_027: PAD's edge couples back into the pin's current (OE_N's fall window held 1.3 % of its charge
# in its last ns after 4 ns at ss_125), and the check that PAD followed OUT reads it at each window's end
OUT_SETTLE = 12.0 * NS
PAD_TOLERANCE = 0.02


class PinCapError(PadBenchError):
    pass


@dataclass(frozen=True)
class KitPin:
    direction: str
    rail: str
    capacitance: float | None


def kit_path():
    return kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / LIBERTY


def kit_pins(path=None):
    """Direction, related power pin and capacitance of each pin of the kit's cell, bus bits included."""
    path = Path(path or kit_path())
    if not path.is_file():
        raise PinCapError(f"the kit's pad Liberty {path} is missing")
    try:
        cell = read_cell(path, CELL)
    except LibertyError as error:
        raise PinCapError(f"the kit's pad Liberty {path} cannot be read: {error}") from None

    # Collect pins, and bus bits under their bus's defaults
    found = {}

    def collect(group, inherited):
        direction = str(group.attribute("direction", inherited.get("direction", "")))
        rail = str(group.attribute("related_power_pin", inherited.get("rail", "")))
        capacitance = group.attribute("capacitance")
        found[str(group.name)] = KitPin(direction, rail, float(capacitance) if capacitance is not None else None)

    for group in cell.groups:
        if group.kind == "pin":
            collect(group, {})
        elif group.kind == "bus":
            defaults = {"direction": group.attribute("direction", ""), "rail": group.attribute("related_power_pin", "")}
            for bit in group.subgroups("pin"):
                collect(bit, defaults)
    return found


@dataclass(frozen=True)
class Swing:
    """One pin taken from its held level to the other rail and back, each edge with its own window."""

    pin: str
    held: float
    other: float
    start: float
    ramp: float = RAMP
    settle: float = SETTLE

    @property
    def source(self):
        return f"v{node(self.pin)}"

    @property
    def size(self):
        return abs(self.other - self.held)

    @property
    def end(self):
        return self.start + 2 * (self.ramp + self.settle)

    def windows(self):
        """(edge, start, stop) of the edge that leaves the held level, then of the one that returns."""
        leave = "rise" if self.other > self.held else "fall"
        back = "fall" if leave == "rise" else "rise"
        turn = self.start + self.ramp + self.settle
        return [(leave, self.start, turn), (back, turn, self.end)]

    def corners(self, stop):
        turn = self.start + self.ramp + self.settle
        points = [(0.0, self.held), (self.start, self.held), (self.start + self.ramp, self.other), (turn, self.other), (turn + self.ramp, self.held)]
        return points + [(stop, self.held)]


def levels(corner, pins, static=STRONG):
    """Held and other level of each swung pin: the rail that `static` gives it, else its related power pin's."""
    supply = {"vccd": corner.vccd, "vddio": corner.vddio}
    found = {}
    for pin, rail in pins.items():
        held = static.get(pin, "0")
        if held != "0":
            found[pin] = (supply[held], 0.0)
            continue
        if SUPPLIES.get(rail, "0") == "0":
            raise PinCapError(f"pin {pin} relates to {rail or 'no power pin'}, which is no supply of the pad")
        found[pin] = (0.0, supply[SUPPLIES[rail]])
    return found


def schedule(held_and_other, ramp=RAMP, settle=SETTLE, lead=LEAD, settles=None):
    """The swings one after another in the given order, and the run's stop time; `settles` gives some pins their own."""
    settles = settles or {}
    swings = []
    at = lead
    for pin, (held, other) in held_and_other.items():
        swing = Swing(pin, held, other, at, ramp, settles.get(pin, settle))
        swings.append(swing)
        at = swing.end
    return swings, at


def swing_point(swings, stop, label, measures=(), tmax_scale=1.0):
    """One transient that drives every swing, with the charge of each edge window and of its tail."""
    commands = [f"alter @{swing.source}[pwl] = {stimuli.pwl(swing.corners(stop))}" for swing in swings]
    charges = []
    for swing in swings:
        branch = f"{swing.source}#branch"
        for edge, start, end in swing.windows():
            charges += [Charge(f"{swing.pin} {edge}", branch, start, end), Charge(f"{swing.pin} {edge} tail", branch, end - TAIL, end)]
    tmax = tmax_scale * min(swing.ramp for swing in swings) / TMAX_PER_RAMP
    return Point(label, tran(tmax / 10, stop, tmax), int(4 * stop / tmax) + POINTS_SPARE, charges + list(measures), commands)


def capacitances(swings, values):
    """Rise and fall capacitance of each swing in pF, refusing an edge that draws no charge or has not settled."""
    found = {}
    for swing in swings:
        found[swing.pin] = {}
        for edge, start, end in swing.windows():
            charge = values[f"{swing.pin} {edge}"]
            tail = values[f"{swing.pin} {edge} tail"]

            # Flip the sign: ngspice counts the source's current from the pin into it
            into = -charge if edge == "rise" else charge
            if not into > 0:
                raise PinCapError(f"pin {swing.pin} draws no charge on its {edge} ({into:.4g} C from {start / NS:g} to {end / NS:g} ns)")
            if abs(tail) > TAIL_SHARE * abs(charge):
                raise PinCapError(
                    f"pin {swing.pin} has not settled by the end of its {edge} window at {end / NS:g} ns: "
                    f"{abs(tail) / abs(charge):.1%} of the window's charge flows in its last {TAIL / NS:g} ns"
                )
            found[swing.pin][edge] = into / swing.size / PF
    return found


def liberty_capacitance(measured):
    """Liberty's capacitance, rise_capacitance and fall_capacitance of each pin, in pF."""
    return {
        pin: {"capacitance": 0.5 * (values["rise"] + values["fall"]), "rise_capacitance": values["rise"], "fall_capacitance": values["fall"]}
        for pin, values in measured.items()
    }


def follow_checks(out, vddio):
    """PAD at VDDIO at the end of OUT's rise window and at ground at the end of its fall window."""
    (_, _, turn), (_, _, end) = out.windows()
    tolerance = PAD_TOLERANCE * vddio
    return [Settled("pad high", "pad", vddio, tolerance, turn), Settled("pad low", "pad", 0.0, tolerance, end)]


class PadPinCapBench(PadArcBench):
    """Each input that the mode holds, then OUT, swung in turn from one transient of the pad."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=STRONG, ports=None, liberty=None, ramp=RAMP, settle=SETTLE, out_settle=OUT_SETTLE, log=print, setting=REFERENCE):
        netlist = Path(netlist)
        if not netlist.is_file():
            raise PinCapError(f"the pad netlist {netlist} is missing")
        self.log = log

        # Pick the swung pins: the held inputs in the mode's order, then OUT
        pins = kit_pins(liberty)
        inputs = [pin for pin in static if pin in pins and pins[pin].direction == "input"]
        if "OUT" not in pins:
            raise PinCapError("the kit's pad Liberty has no pin OUT")
        swung = {pin: pins[pin].rail for pin in inputs + ["OUT"]}
        ports = ports or schematic_ports()
        missing = [pin for pin in swung if pin not in ports]
        if missing:
            raise PinCapError(f"the pad's ports lack the swung {', '.join(missing)}")
        self.swings, self.stop = schedule(levels(corner, swung, static), ramp, settle, settles={"OUT": out_settle, "OE_N": out_settle})

        held = {pin: rail for pin, rail in static.items() if pin not in swung}
        driven = "\n".join(f"{swing.source} {node(swing.pin)} 0 pwl(0 {swing.held:g} 1 {swing.held:g})" for swing in self.swings)
        saves = " ".join(["v(pad)"] + [f"i({swing.source})" for swing in self.swings])
        super().__init__(corner, header_text, netlist, workdir, cache, static=held, ports=ports, driven=driven, load="", name="input capacitance", saves=saves, setting=setting)

    def measure(self):
        """Rise and fall capacitance of each swung pin, in pF."""
        names = ", ".join(swing.pin for swing in self.swings)
        self.log(f"{self.corner.name}: swinging {len(self.swings)} pins over {self.stop / NS:.1f} ns: {names}")

        # Check PAD follows OUT, so the pad came back to its mode after every other pin
        follows = follow_checks(self.swings[-1], self.vddio)

        started = clock.monotonic()
        values = self.session.run(swing_point(self.swings, self.stop, "input swings", follows, self.setting.tmax_scale))
        self.log(f"{self.corner.name}: the swings took {clock.monotonic() - started:.0f} s")
        found = capacitances(self.swings, values)
        for pin, value in found.items():
            self.log(f"  {pin:17s} rise {value['rise']:.4f} pF, fall {value['fall']:.4f} pF")
        return found


def measure(corner, netlist, workdir, header_text, cache, log=print, setting=REFERENCE):
    """{pin: {"rise": pF, "fall": pF}} of the pad's inputs in the strong mode at one corner."""
    with PadPinCapBench(corner, header_text, netlist, workdir, cache, log=log, setting=setting) as pincap_bench:
        return pincap_bench.measure()
