# Inverter on a line and on its lumped capacitance
from dataclasses import dataclass

import numpy as np

from ..fit.playback import FAR_END, START
from ..spice.deck import render
from ..spice.measure import Trace, Value
from ..spice.session import Point, Session, SessionBench, tran
from .model import from_z0_td
from .staircase import Lumped, matched_units

NS = 1e-9
PF = 1e-12

# Gated points, all unseen by the fit; the drift sweep runs the ramp past the round trip and is
# only reported
RATIOS = (0.2, 0.3, 0.5, 0.75, 1.0, 1.2)
IMPEDANCES = (30.0, 50.0, 75.0)
DELAYS_NS = (0.5, 1.0, 2.0)
RAMP_SHARES = (0.1, 0.25, 0.5)
# Gated bands between the grid's widths and lines, where the later steps start near the edge of
# saturation: (W/W_M, Z0, T_D in ns, tau / T_D)
BANDS = (
    ((0.4, 0.58, 0.65, 0.9), (35.0, 40.0, 45.0, 60.0), (0.75, 1.5), (0.1, 0.2)),
    ((0.45, 0.55, 0.62, 0.7, 0.8), (38.0, 55.0), (1.2,), (0.15,)),
)
DRIFT_SHARES = (1.2, 1.5, 1.8)
DRIFT_DELAY_NS = 1.0

PLATEAUS = 6
# TMAX as a share of the ramp, and the bound on accepted time points over the expected count
TMAX_PER_RAMP = 20
POINTS_SPARE = 20000
# Waveforms handed back for the plots hold this many points
PLOT_POINTS = 800


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One inverter: its width as a share of the matched width, its line, its input ramp and output edge."""

    ratio: float
    z0: float
    td_ns: float
    ramp_share: float
    edge: str

    @property
    def gated(self):
        return self.ramp_share not in DRIFT_SHARES

    @property
    def lc(self):
        return from_z0_td(self.z0, self.td_ns * NS)

    @property
    def label(self):
        return f"{self.edge}, W/W_M {self.ratio:g}, {self.z0:g} ohm, T_D {self.td_ns:g} ns, tau {self.ramp_share:g} T_D"


def groups():
    """The cases of each transient, keyed by line delay, ramp and edge ("both" where one transient holds both)."""
    both = ("rise", "fall")
    found = {}
    for td in DELAYS_NS:
        for share in RAMP_SHARES:
            found[(td, share, "both")] = [Case(ratio, z0, td, share, edge) for ratio in RATIOS for z0 in IMPEDANCES for edge in both]
    # Give each edge of the band its own transient: at ss_125, T_D 0.75 ns and tau 0.1 T_D, its 32 cases
    # in one transient collapsed the time step 5 ps into the input ramp, while either edge alone ran in 5 s
    for ratios, impedances, delays, shares in BANDS:
        for td in delays:
            for share in shares:
                for edge in both:
                    found[(td, share, edge)] = [Case(ratio, z0, td, share, edge) for ratio in ratios for z0 in impedances]
    for share in DRIFT_SHARES:
        found[(DRIFT_DELAY_NS, share, "both")] = [Case(ratio, z0, DRIFT_DELAY_NS, share, edge) for ratio in RATIOS for z0 in IMPEDANCES for edge in both]
    return found


def widths(case, laws, vddio):
    """Units of the p and n devices: the case's share of each one's matched width of eq. (15).

    The width is part of the point, set from the Z0 that names it, so the decks take nothing from
    the model's own Z0 of (L_t, C_t).
    """
    return {polarity: case.ratio * matched_units(laws[polarity], vddio, case.z0) for polarity in "pn"}


def _copy(number, case, units, width, vddio):
    """SPICE lines of one case: its input, an inverter on the line and a second one on C_t."""
    inductance, capacitance = case.lc
    td = case.td_ns * NS
    ramp = case.ramp_share * td
    start_level, end_level = (vddio, 0.0) if case.edge == "rise" else (0.0, vddio)
    k = number
    lines = [
        f"* {case.label}",
        f".param lt{k}={inductance:.9g} ct{k}={capacitance:.9g}",
        f"vin{k} in{k} 0 pwl(0 {start_level:g} {START:.6g} {start_level:g} {START + ramp:.6g} {end_level:g})",
    ]
    for kind in ("t", "c"):
        out = f"out_{kind}{k}"
        lines += [
            units["p"].instance(f"p{kind}{k}", out, f"in{k}", "vddio", "vddio", width["p"]),
            units["n"].instance(f"n{kind}{k}", out, f"in{k}", "0", "0", width["n"]),
        ]
    lines += [
        f"t{k} out_t{k} 0 far{k} 0 z0={{sqrt(lt{k}/ct{k})}} td={{sqrt(lt{k}*ct{k})}} rel=10 abs=10",
        f"cf{k} far{k} 0 {FAR_END:.6g}",
        f"cl{k} out_c{k} 0 {{ct{k}+{FAR_END:.6g}}}",
    ]
    return lines


class LineBench(SessionBench):
    """Every case of one line delay and ramp in one transient, each inverter on its own line and on C_t."""

    def __init__(self, units, laws, corner, header_text, cases, workdir, cache, given_widths=None):
        self.cases = list(cases)
        self.name = "line" if given_widths is None else "matched"
        delays = {case.td_ns for case in self.cases}
        shares = {case.ramp_share for case in self.cases}
        if len(delays) != 1 or len(shares) != 1:
            raise BenchError("one transient holds one line delay and one ramp")
        self.td = delays.pop() * NS
        self.ramp = shares.pop() * self.td
        self.vddio = corner.vddio
        self.widths = list(given_widths) if given_widths is not None else [widths(case, laws, self.vddio) for case in self.cases]
        if len(self.widths) != len(self.cases):
            raise BenchError(f"{len(self.widths)} widths were given for {len(self.cases)} cases")
        lines, saves = [], []
        for number, (case, width) in enumerate(zip(self.cases, self.widths)):
            lines += _copy(number, case, units, width, self.vddio)
            saves += [f"v(out_t{number})", f"v(out_c{number})"]
        values = {"corner": corner.name, "header": header_text, "vddio": f"{self.vddio:g}", "copies": "\n".join(lines), "saves": " ".join(saves)}
        context = {"bench": self.name, "corner": corner.name, "T_D": f"{self.td / NS:g} ns", "tau": f"{self.ramp / NS:g} ns"}
        deck = render("inverter_line", values, context)
        self.session = Session(deck, workdir, cache)

    @property
    def stop(self):
        return START + self.ramp + (2 * PLATEAUS + 1) * self.td

    def run(self):
        """The time axis and each case's near end on the line and on C_t."""
        tmax = self.ramp / TMAX_PER_RAMP
        measures = [Trace("time", "time")]
        for number in range(len(self.cases)):
            measures += [Trace(f"t{number}", f"out_t{number}"), Trace(f"c{number}", f"out_c{number}")]
        point = Point(f"{len(self.cases)} cases", tran(tmax / 10, self.stop, tmax), int(4 * self.stop / tmax) + POINTS_SPARE, measures)
        values = self.session.run(point)
        time = np.asarray(values["time"])
        return time, [(np.asarray(values[f"t{number}"]), np.asarray(values[f"c{number}"])) for number in range(len(self.cases))]


# Small-signal frequency of the capacitance run: far below any pole of a unit
AC_FREQUENCY = 1e6


class CapacitanceBench(SessionBench):
    """Per unit of each device: the drain's own capacitance and the gate-to-drain transcapacitance, at
    the drain biased to half the supply, with the gate at either input level."""

    def __init__(self, units, corner, header_text, workdir, cache):
        self.vddio = corner.vddio
        self.keys = []
        lines = []
        for polarity, rail in (("p", "vddio"), ("n", "0")):
            for gate in (0.0, self.vddio):
                for driven in ("drain", "gate"):
                    k = len(self.keys)
                    drain_ac, gate_ac = (1, 0) if driven == "drain" else (0, 1)
                    lines += [
                        f"* {polarity} unit, gate at {gate:g} V, signal on the {driven}",
                        f"vg{k} g{k} 0 {gate:g} ac {gate_ac}",
                        f"vd{k} d{k} 0 {self.vddio / 2:g} ac {drain_ac}",
                        units[polarity].instance(f"u{k}", f"d{k}", f"g{k}", rail, rail, 1),
                    ]
                    self.keys.append((polarity, gate, driven))
        values = {"corner": corner.name, "header": header_text, "vddio": f"{self.vddio:g}", "copies": "\n".join(lines)}
        deck = render("driver_capacitance", values, {"bench": "capacitance", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def run(self):
        """{(polarity, gate level, 'drain' or 'gate'): farads}, each a magnitude."""
        values = ac_capacitances(self.session, [f"vd{k}#branch" for k in range(len(self.keys))], "unit capacitances")
        found = {}
        for key, value in zip(self.keys, values):
            if not (np.isfinite(value) and value > 0):
                raise BenchError(f"the {key[0]} unit's {key[2]} capacitance at gate {key[1]:g} V reads {value!r}")
            found[key] = value
        return found


def ac_capacitances(session, branches, label):
    """Each source current's imaginary part over omega, in farads, from one ac point at AC_FREQUENCY."""
    omega = f"(2*pi*{AC_FREQUENCY:g})"
    after = [f"let c{k} = abs(imag({branch}))/{omega}" for k, branch in enumerate(branches)]
    measures = [Value(f"c{k}", f"c{k}") for k in range(len(branches))]
    point = Point(label, f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", 100, measures, after=after)
    values = session.run(point)
    return [float(values[f"c{k}"]) for k in range(len(branches))]


def lumped_load(case, width, capacitances, vddio):
    """The lumped node of a case: C_t, the far end and the driver's drain capacitance at the final
    input level, and the gate-to-drain capacitance averaged over the two input levels."""
    _, capacitance = case.lc
    final = 0.0 if case.edge == "rise" else vddio
    own = sum(width[p] * capacitances[(p, final, "drain")] for p in "pn")
    miller = sum(width[p] * 0.5 * (capacitances[(p, 0.0, "gate")] + capacitances[(p, vddio, "gate")]) for p in "pn")
    return Lumped(capacitance + FAR_END + own, miller)
