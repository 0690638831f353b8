# Input pin capacitance
from ..spice.deck import render
from ..spice.measure import Charge, Settled
from ..spice.session import Point, Session, tran

NS = 1e-9
PF = 1e-12

LEAD = 0.1 * NS
WINDOW = 2.0 * NS
TMAX_PER_RAMP = 20
POINTS_SPARE = 5000


class PinCapBench:
    """Charge drawn by each input pin over a full swing, with the cell's output loaded."""

    def __init__(self, cell, arcs, corner, models, workdir, cache, slew, load):
        self.cell = cell
        self.arcs = {arc.related: arc for arc in arcs}
        self.corner = corner
        self.vdd = corner.vdd
        self.slew = slew
        self.load = load

        lines = []
        saves = ["v(drv)"]
        for pin in cell.inputs:
            arc = self.arcs.get(pin)
            if arc is None:
                raise ValueError(f"{cell.name}: input {pin} has no arc, so its side state is unknown")
            nets = {other: ("high" if value else "low") for other, value in arc.side.items()}
            nets[pin] = f"p_{pin.lower()}"
            for output in cell.outputs:
                nets[output] = f"o_{pin.lower()}_{output.lower()}"
            lines.append(f"vsense_{pin.lower()} drv p_{pin.lower()} 0")
            lines.append(cell.instance(f"_{pin.lower()}", nets))
            lines.append(f"cload_{pin.lower()} o_{pin.lower()}_{arc.output.lower()} 0 {load * PF:.6g}")
            saves.append(f"i(vsense_{pin.lower()})")

        deck = render(
            "pin_cap",
            {
                "cell": cell.name,
                "pin": ", ".join(cell.inputs),
                "corner": corner.name,
                "models": models,
                "process": corner.process,
                "netlist": cell.netlist.resolve(),
                "temp": corner.temp,
                "vdd": self.vdd,
                "duts": "\n".join(lines),
                "saves": " ".join(saves),
            },
            {"cell": cell.name, "bench": "pin capacitance", "corner": corner.name},
        )
        self.session = Session(deck, workdir, cache)

    def __enter__(self):
        self.session.open()
        return self

    def __exit__(self, *exc):
        self.session.close()

    def measure(self):
        """Rise and fall capacitance of every input, in pF."""
        t_ramp = self.slew / 0.6 * NS
        t_rise = LEAD
        t_fall = t_rise + t_ramp + WINDOW
        stop = t_fall + t_ramp + WINDOW
        tmax = t_ramp / TMAX_PER_RAMP
        drive = [0, 0, t_rise, 0, t_rise + t_ramp, self.vdd, t_fall, self.vdd, t_fall + t_ramp, 0, stop * 2, 0]
        commands = ["alter @vdrv[pwl] = [ " + " ".join(f"{value:.12g}" for value in drive) + " ]"]
        measures = [Settled("high", "drv", self.vdd, 1e-6, t_fall * 0.999)]
        for pin in self.cell.inputs:
            current = f"vsense_{pin.lower()}#branch"
            measures.append(Charge(f"q_rise_{pin}", current, t_rise, t_fall))
            measures.append(Charge(f"q_fall_{pin}", current, t_fall, stop))
        label = f"slew {self.slew:g} ns, load {self.load:g} pF"
        values = self.session.run(Point(label, tran(tmax, stop, tmax), int(4 * stop / tmax) + POINTS_SPARE, measures, commands))

        # ngspice counts a source's current from its positive node through it, so into the pin here
        capacitance = {}
        for pin in self.cell.inputs:
            rise = values[f"q_rise_{pin}"] / self.vdd / PF
            fall = -values[f"q_fall_{pin}"] / self.vdd / PF
            if rise <= 0 or fall <= 0:
                raise ValueError(f"{self.cell.name}: pin {pin} draws no charge ({rise:.4g} pF rising, {fall:.4g} pF falling)")
            capacitance[pin] = {"rise": rise, "fall": fall}
        return capacitance
