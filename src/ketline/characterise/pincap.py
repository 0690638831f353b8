# Pin capacitance
import itertools

from ..liberty import function
from ..spice.measure import Charge, Settled
from ..spice.session import Point, tran
from .bench import Bench

NS = 1e-9
PF = 1e-12

LEAD = 0.1 * NS
WINDOW = 2.0 * NS
TMAX_PER_RAMP = 20
POINTS_SPARE = 5000


def cases_for(cell, arcs):
    """Each input at the side state of its arc, or with the other inputs low (a clear pin released).

    A three-state output is measured too, with its driver off and its data pin low.
    """
    by_pin = {}
    for arc in arcs:
        if arc.timing_type == "combinational":
            by_pin.setdefault(arc.related, arc.side)
    released = {}
    if cell.ff and cell.ff.get("clear"):
        text = cell.ff["clear"].replace(" ", "")
        pin = text.lstrip("!")
        released[pin] = 1 if text.startswith("!") else 0
    cases = []
    for pin in cell.inputs:
        side = by_pin.get(pin)
        if side is None:
            side = {other: released.get(other, 0) for other in cell.inputs if other != pin}
        cases.append((pin, dict(side)))
    for output, text in cell.outputs.items():
        control = cell.pins[output].three_state
        if control:
            off = _disabling_state(cell, output)
            side = {pin: off.get(pin, 0) for pin in cell.inputs}
            cases.append((output, side))
    return cases


def _disabling_state(cell, output):
    tree = function.parse(cell.pins[output].three_state)
    used = sorted(function.pins(tree))
    for combination in itertools.product((0, 1), repeat=len(used)):
        state = dict(zip(used, combination))
        if function.evaluate(tree, state):
            return state
    raise ValueError(f"{cell.name}: no state turns {output} off")


class PinCapBench(Bench):
    """Charge drawn by each measured pin over a full swing, with the cell's outputs loaded."""

    def __init__(self, cell, cases, corner, models, workdir, cache, slew, load):
        self.cell = cell
        self.cases = list(cases)
        self.corner = corner
        self.vdd = corner.vdd
        self.slew = slew
        self.load = load

        lines = []
        saves = ["v(drv)"]
        for number, (pin, side) in enumerate(self.cases):
            nets = {other: ("high" if value else "low") for other, value in side.items()}
            label = f"{number}_{pin.lower()}"
            nets[pin] = f"p_{label}"
            for output in cell.outputs:
                nets.setdefault(output, f"o_{label}_{output.lower()}")
            missing = [other for other in cell.inputs if other not in nets]
            if missing:
                raise ValueError(f"{cell.name}: no level for {', '.join(missing)} while measuring {pin}")
            lines.append(f"vsense_{label} drv p_{label} 0")
            lines.append(cell.instance(f"_{label}", nets))
            for output in cell.outputs:
                if output != pin:
                    lines.append(f"cload_{label}_{output.lower()} o_{label}_{output.lower()} 0 {load * PF:.6g}")
            saves.append(f"i(vsense_{label})")

        values = {"pin": ", ".join(pin for pin, _ in self.cases), "duts": "\n".join(lines), "saves": " ".join(saves)}
        self.open_deck("pin_cap", cell, corner, models, workdir, cache, values, {"bench": "pin capacitance"})

    def measure(self):
        """Rise and fall capacitance of every measured pin, in pF."""
        return {pin: value for (pin, _), value in zip(self.cases, self.measure_all())}

    def measure_all(self, strict=True):
        """Rise and fall capacitance of each case in turn, in pF; `strict` refuses a charge that is not positive."""
        t_ramp = self.slew / 0.6 * NS
        t_rise = LEAD
        t_fall = t_rise + t_ramp + WINDOW
        stop = t_fall + t_ramp + WINDOW
        tmax = t_ramp / TMAX_PER_RAMP
        drive = [0, 0, t_rise, 0, t_rise + t_ramp, self.vdd, t_fall, self.vdd, t_fall + t_ramp, 0, stop * 2, 0]
        commands = ["alter @vdrv[pwl] = [ " + " ".join(f"{value:.12g}" for value in drive) + " ]"]
        measures = [Settled("high", "drv", self.vdd, 1e-6, t_fall * 0.999)]
        for number, (pin, _) in enumerate(self.cases):
            current = f"vsense_{number}_{pin.lower()}#branch"
            measures.append(Charge(f"q_rise_{number}", current, t_rise, t_fall))
            measures.append(Charge(f"q_fall_{number}", current, t_fall, stop))
        label = f"slew {self.slew:g} ns, load {self.load:g} pF"
        values = self.session.run(Point(label, tran(tmax, stop, tmax), int(4 * stop / tmax) + POINTS_SPARE, measures, commands))

        # ngspice counts a source's current from its positive node through it, so into the pin here
        capacitance = []
        for number, (pin, _) in enumerate(self.cases):
            rise = values[f"q_rise_{number}"] / self.vdd / PF
            fall = -values[f"q_fall_{number}"] / self.vdd / PF
            if strict and (rise <= 0 or fall <= 0):
                raise ValueError(f"{self.cell.name}: pin {pin} draws no charge ({rise:.4g} pF rising, {fall:.4g} pF falling)")
            capacitance.append({"rise": rise, "fall": fall})
        return capacitance
