# Fitted law played back against the transistors
from dataclasses import dataclass

from ..line.model import from_z0_td, line_parameters
from ..spice.deck import render
from ..spice.measure import Plateaus
from ..spice.session import Point, Session, SessionBench, tran

NS = 1e-9
PF = 1e-12

# Line points as (Z0 ohm, T_D ns), stage widths in units, the ramp as a share of T_D
LINES = ((30.0, 0.5), (50.0, 1.0), (75.0, 2.0))
UNITS = (4, 12, 28)
RAMP_SHARE = 0.25
FAR_END = 0.1 * PF
PLATEAUS = 4

# The input starts to move here, the near end counts as leaving its level at this share of VDDIO
START = 0.2 * NS
LEAVE_SHARE = 0.02
TMAX_PER_TD = 50
POINTS_SPARE = 20000


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One copy: a line, a stage width and the output edge."""

    z0: float
    td_ns: float
    units: int
    edge: str

    @property
    def label(self):
        return f"{self.edge} into {self.z0:g} ohm, {self.td_ns:g} ns with {self.units} units"

    @property
    def lc(self):
        return from_z0_td(self.z0, self.td_ns * NS)


def cases():
    return [Case(z0, td, units, edge) for z0, td in LINES for units in UNITS for edge in ("rise", "fall")]


def _copy(number, case, units, laws, vddio):
    """SPICE lines of one copy: the input ramp, both inverters and their lines."""
    inductance, capacitance = case.lc
    z0, td = line_parameters(inductance, capacitance)
    ramp = RAMP_SHARE * td
    start_level, end_level = (vddio, 0.0) if case.edge == "rise" else (0.0, vddio)
    k = number
    vgs_p, vgs_n = f"v(vddio)-v(in{k})", f"v(in{k})"
    lines = [
        f"* {case.label}",
        f".param lt{k}={inductance:.9g} ct{k}={capacitance:.9g}",
        f"vin{k} in{k} 0 pwl(0 {start_level:g} {START:.6g} {start_level:g} {START + ramp:.6g} {end_level:g})",
        units["p"].instance(f"p{k}", f"out_t{k}", f"in{k}", "vddio", "vddio", case.units),
        units["n"].instance(f"n{k}", f"out_t{k}", f"in{k}", "0", "0", case.units),
        f"tt{k} out_t{k} 0 far_t{k} 0 z0={{sqrt(lt{k}/ct{k})}} td={{sqrt(lt{k}*ct{k})}} rel=10 abs=10",
        f"cft{k} far_t{k} 0 {FAR_END:.6g}",
        f"bp{k} vddio out_b{k} i={laws['p'].expression(vgs_p, f'v(vddio)-v(out_b{k})', case.units)}",
        f"bn{k} out_b{k} 0 i={laws['n'].expression(vgs_n, f'v(out_b{k})', case.units)}",
        f"tb{k} out_b{k} 0 far_b{k} 0 z0={{sqrt(lt{k}/ct{k})}} td={{sqrt(lt{k}*ct{k})}} rel=10 abs=10",
        f"cfb{k} far_b{k} 0 {FAR_END:.6g}",
    ]
    return lines, td


class PlaybackBench(SessionBench):
    """Every case as its own pair of copies in one transient."""

    def __init__(self, units, laws, corner, header_text, workdir, cache):
        self.units = units
        self.laws = laws
        self.corner = corner
        self.vddio = corner.vddio
        self.cases = cases()
        lines, saves, self.tds = [], [], []
        for number, case in enumerate(self.cases):
            copy, td = _copy(number, case, units, laws, self.vddio)
            lines += copy
            self.tds.append(td)
            saves += [f"v(out_t{number})", f"v(out_b{number})"]
        values = {"corner": corner.name, "header": header_text, "vddio": f"{self.vddio:g}", "copies": "\n".join(lines), "saves": " ".join(saves)}
        deck = render("inverter_line", values, {"bench": "playback", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def run(self):
        """Each case's plateaus from the transistors and from the law, and the worst error between them."""
        stop = START + max(RAMP_SHARE * td + (2 * PLATEAUS + 1) * td for td in self.tds)
        tmax = min(self.tds) / TMAX_PER_TD
        measures = []
        for number, (case, td) in enumerate(zip(self.cases, self.tds)):
            initial = 0.0 if case.edge == "rise" else self.vddio
            for kind in ("t", "b"):
                measures.append(Plateaus(f"{kind}{number}", f"out_{kind}{number}", initial, case.edge, LEAVE_SHARE * self.vddio, td, PLATEAUS, START))
        point = Point(f"{len(self.cases)} cases", tran(tmax / 10, stop, tmax), int(4 * stop / tmax) + POINTS_SPARE, measures)
        values = self.session.run(point)

        rows = []
        for number, case in enumerate(self.cases):
            initial = 0.0 if case.edge == "rise" else self.vddio
            transistors, law = values[f"t{number}"], values[f"b{number}"]
            for k in range(1, PLATEAUS + 1):
                swing = abs(transistors[k] - initial)
                if swing < LEAVE_SHARE * self.vddio:
                    raise PlaybackError(f"{case.label}: the transistor inverter's plateau {k} sits at its start level")
                rows.append(
                    {
                        "z0": case.z0, "td_ns": case.td_ns, "units": case.units, "edge": case.edge, "k": k,
                        "transistors_v": transistors[k], "law_v": law[k],
                        "error_pct": abs(law[k] - transistors[k]) / swing * 100,
                    }
                )
        return rows


def worst(rows):
    """The row whose plateau error is largest."""
    if not rows:
        raise PlaybackError("no plateau was compared")
    return max(rows, key=lambda row: row["error_pct"])
