# Short-circuit energy of an inverter on a line
import numpy as np

from ..spice.deck import render
from ..spice.measure import Trace
from ..spice.session import Point, Session, SessionBench, tran
from . import staircase as model
from .bench import FAR_END, START, ac_capacitances
from .model import LineError, from_z0_td, line_parameters

NS = 1e-9
PF = 1e-12
FJ = 1e-15

# The stated point: the bound is set and gated here, at tt_027; other corners are reported
RATIOS = (0.2, 0.3, 0.5, 0.75, 1.0, 1.2)
FITTED = (0.5, 1.0)
BOUND_RATIO = 1.2
Z0 = 50.0
TD = 1.0 * NS
TAU = 0.25 * NS
THETA = 0.65
GATED_CORNER = "tt_027"

# The bound in fJ, set once from the first reference run and never changed: 5 % of the ngspice
# energy at W/W_M = 1.2 on the stated point, rounded down to two significant figures
BOUND_FJ = 59.0

TMAX = TAU / 100
POINTS_SPARE = 20000


class EnergyError(Exception):
    pass


def ramp_times(p_law, n_law, vdd, tau, theta=THETA):
    """t_n, t_s and t_p of eq. (20) for a rising input ramp from t = 0.

    t_n is where the input reaches V_Tn and the NMOS starts to conduct, t_p where it reaches
    VDD - |V_Tp| and the PMOS goes off, and t_s = t_n + theta (t_p - t_n).
    """
    start, stop = n_law.vt / vdd * tau, (1 - p_law.vt / vdd) * tau
    if not stop > start:
        raise LineError(f"the devices never conduct together: V_Tn {n_law.vt:.3f} V and |V_Tp| {p_law.vt:.3f} V on {vdd:g} V")
    return start, start + theta * (stop - start), stop


def output_swing(n_drive, z0, tau, time):
    """How far the near end has fallen from VDD: V0(t) of eq. (5) with the NMOS driving."""
    return model.launched(n_drive, z0, tau, time)


def peak_current(p_drive, n_drive, z0, tau, theta=THETA):
    """I_p,max: the fitted PMOS law at t_s, its gate at VDD - V_in and V_SD the output's fall so far."""
    _, at, _ = ramp_times(p_drive.law, n_drive.law, p_drive.vdd, tau, theta)
    gate = p_drive.vdd * at / tau
    return p_drive.current(p_drive.vdd - gate, float(output_swing(n_drive, z0, tau, at)))


def bias_points(p_drive, n_drive, z0, tau, theta=THETA):
    """(input, output) in the middle of the PMOS's linear phase (t_n to t_s) and of its saturated one (t_s to t_p)."""
    start, at, stop = ramp_times(p_drive.law, n_drive.law, p_drive.vdd, tau, theta)
    points = []
    for time in (0.5 * (start + at), 0.5 * (at + stop)):
        points.append((p_drive.vdd * time / tau, p_drive.vdd - float(output_swing(n_drive, z0, tau, time))))
    return points


def model_energy(p_drive, n_drive, z0, tau, gate_linear, gate_saturated, theta=THETA):
    """Eq. (21) without K_a, in joules; the gate capacitances are of the whole PMOS, in farads.

    The triangle of Fig. 9 rises from t_n to I_p,max at t_s and falls to zero at t_p. Each side counts
    where it lies above its I_GS = C_GS VDD / tau (eq. (19)); a side below its I_GS adds nothing. The
    times are t_x = (I_p,max - I_GS1) theta (t_p - t_n) / I_p,max and t_y = (I_p,max - I_GS2)
    (1 - theta) (t_p - t_n) / I_p,max, the bases of the parts above I_GS, which is how eq. (21)'s
    printed t_x and t_y read once the slope I_p,max / (theta (t_p - t_n)) is restored.
    """
    vdd = p_drive.vdd
    start, _, stop = ramp_times(p_drive.law, n_drive.law, vdd, tau, theta)
    peak = peak_current(p_drive, n_drive, z0, tau, theta)
    if not peak > 0:
        return 0.0
    rising = max(peak - gate_linear * vdd / tau, 0.0)
    falling = max(peak - gate_saturated * vdd / tau, 0.0)
    t_x = rising * theta * (stop - start) / peak
    t_y = falling * (1 - theta) * (stop - start) / peak
    return vdd / 2 * (t_x * rising + t_y * falling)


def fit_correction(model_values, reference_values, ratios, fitted=FITTED):
    """K_a by least squares over the fitted widths alone; a gated width never enters."""
    pairs = [(model_values[ratio], reference_values[ratio]) for ratio in fitted]
    if any(ratio not in ratios for ratio in fitted):
        raise EnergyError(f"the fit widths {fitted} are not all among {ratios}")
    denominator = sum(value * value for value, _ in pairs)
    if not denominator > 0:
        raise EnergyError("eq. (21) gives no energy at the fitted widths, so K_a cannot be fitted")
    return sum(value * reference for value, reference in pairs) / denominator


def gated_ratios(ratios=RATIOS, fitted=FITTED):
    return [ratio for ratio in ratios if ratio not in fitted]


def bound_from_reference(energy):
    """5 % of an energy in joules, in fJ rounded down to two significant figures."""
    value = 0.05 * energy / FJ
    if not value > 0:
        raise EnergyError(f"a reference energy of {energy!r} J sets no bound")
    digits = int(np.floor(np.log10(value))) - 1
    return float(np.floor(value / 10.0**digits) * 10.0**digits)


def widths(laws, vddio, ratio):
    """The p and n units at a share of their matched widths on the stated line."""
    z0, _ = line_parameters(*from_z0_td(Z0, TD))
    return {polarity: ratio * model.matched_units(laws[polarity], vddio, z0) for polarity in "pn"}


def device_vector(units, polarity, name, quantity):
    """The vector of an internal device quantity of a unit instance x{name}."""
    return f"@m.x{name}.m{units[polarity].model}[{quantity}]"


class EnergyBench(SessionBench):
    """Each width's inverter on the stated line, its input rising and the line charged to VDDIO.

    A zero-volt source on each PMOS's source reads the current of that terminal; the channel current
    is the device's own `id`, which holds no capacitive term.
    """

    def __init__(self, units, laws, corner, header_text, workdir, cache, ratios=RATIOS):
        self.units = units
        self.ratios = list(ratios)
        self.vddio = corner.vddio
        self.widths = [widths(laws, self.vddio, ratio) for ratio in self.ratios]
        inductance, capacitance = from_z0_td(Z0, TD)
        lines, saves = [f".param lt={inductance:.9g} ct={capacitance:.9g}"], []
        for k, (ratio, width) in enumerate(zip(self.ratios, self.widths)):
            lines += [
                f"* W/W_M {ratio:g}",
                f"vin{k} in{k} 0 pwl(0 0 {START:.6g} 0 {START + TAU:.6g} {self.vddio:g})",
                f"vsp{k} vddio sp{k} 0",
                f"vgp{k} in{k} gp{k} 0",
                units["p"].instance(f"p{k}", f"out{k}", f"gp{k}", f"sp{k}", "vddio", width["p"]),
                units["n"].instance(f"n{k}", f"out{k}", f"in{k}", "0", "0", width["n"]),
                f"t{k} out{k} 0 far{k} 0 z0={{sqrt(lt/ct)}} td={{sqrt(lt*ct)}} rel=10 abs=10",
                f"cf{k} far{k} 0 {FAR_END:.6g}",
            ]
            saves += [f"v(out{k})", f"i(vsp{k})", f"i(vgp{k})", device_vector(units, "p", f"p{k}", "id")]
        values = {"corner": corner.name, "header": header_text, "vddio": f"{self.vddio:g}", "copies": "\n".join(lines), "saves": " ".join(saves)}
        deck = render("inverter_line", values, {"bench": "short-circuit energy", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def run(self):
        """For each width: the channel energy, the paper's positive source-current area, and the charges
        through the PMOS's source terminal, its channel and its gate, over the input ramp."""
        stop = START + TAU + 2 * TD
        measures = [Trace("time", "time")]
        for k in range(len(self.ratios)):
            measures += [
                Trace(f"source{k}", f"i(vsp{k})"),
                Trace(f"gate{k}", f"i(vgp{k})"),
                Trace(f"channel{k}", device_vector(self.units, "p", f"p{k}", "id")),
            ]
        point = Point(f"{len(self.ratios)} widths", tran(TMAX / 10, stop, TMAX), int(4 * stop / TMAX) + POINTS_SPARE, measures)
        values = self.session.run(point)
        time = np.asarray(values["time"])
        window = (time >= START) & (time <= START + TAU)
        if window.sum() < 20:
            raise EnergyError(f"only {int(window.sum())} time points fall in the input ramp")
        found = {}
        for k, ratio in enumerate(self.ratios):
            channel = np.asarray(values[f"channel{k}"])
            # The source terminal's current flows from VDDIO into the PMOS
            source = np.asarray(values[f"source{k}"])
            charge = float(np.trapezoid(channel[window], time[window]))
            if charge < 0:
                charge, channel = -charge, -channel
            found[ratio] = {
                "reference_j": self.vddio * charge,
                "paper_j": self.vddio * float(np.trapezoid(np.maximum(source[window], 0.0), time[window])),
                "source_charge_c": float(np.trapezoid(source[window], time[window])),
                "channel_charge_c": charge,
                "gate_charge_c": float(np.trapezoid(np.asarray(values[f"gate{k}"])[window], time[window])),
            }
        return found


class GateSourceBench(SessionBench):
    """The PMOS gate-to-source capacitance of one unit at given (input, output) biases, by an ac run."""

    def __init__(self, units, corner, header_text, biases, workdir, cache):
        self.vddio = corner.vddio
        self.biases = list(biases)
        lines = []
        for k, (gate, drain) in enumerate(self.biases):
            lines += [
                f"* gate {gate:.4g} V, drain {drain:.4g} V",
                f"vg{k} g{k} 0 {gate:.6g} ac 1",
                f"vd{k} d{k} 0 {drain:.6g}",
                f"vs{k} vddio s{k} 0",
                units["p"].instance(f"u{k}", f"d{k}", f"g{k}", f"s{k}", "vddio", 1),
            ]
        values = {"corner": corner.name, "header": header_text, "vddio": f"{self.vddio:g}", "copies": "\n".join(lines)}
        deck = render("driver_capacitance", values, {"bench": "gate-source capacitance", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def run(self):
        """C_GS of one unit at each bias, in farads."""
        found = ac_capacitances(self.session, [f"vs{k}#branch" for k in range(len(self.biases))], "gate-source capacitances")
        for (gate, drain), value in zip(self.biases, found):
            if not (np.isfinite(value) and value > 0):
                raise EnergyError(f"the p unit's C_GS at gate {gate:.4g} V, drain {drain:.4g} V reads {value!r}")
        return found
