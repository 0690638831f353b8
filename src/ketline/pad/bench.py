# OUT to PAD bench on the extracted pad
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..characterise import stimulus as stimuli
from ..spice.deck import render
from ..spice.measure import Charge, Delay, Settled, Slew, Span, Trace, Value, crossing
from ..spice.session import Point, Session, SessionBench, SimulationError, tran

NS = 1e-9
PF = 1e-12
CELL = "sky130_fd_io__top_gpiov2"

# Rails: the pin, and whether it follows VDDIO or VCCD
SUPPLIES = {
    "VDDIO": "vddio", "VDDIO_Q": "vddio", "VDDA": "vddio", "VSWITCH": "vddio",
    "VCCD": "vccd", "VCCHIB": "vccd",
    "VSSD": "0", "VSSIO": "0", "VSSIO_Q": "0", "VSSA": "0",
}
# The strongest mode, DM = 3'b110 and SLOW = 0, with the input path and analog mux off: each
# control at the level of its own supply (VDDIO-level controls are level-shifted inside)
STRONG = {
    "DM[2]": "vccd", "DM[1]": "vccd", "DM[0]": "0", "SLOW": "0", "OE_N": "0",
    "ENABLE_H": "vddio", "HLD_H_N": "vddio", "ENABLE_INP_H": "0", "ENABLE_VDDA_H": "vddio",
    "ENABLE_VSWITCH_H": "vddio", "ENABLE_VDDIO": "vccd", "INP_DIS": "vccd", "HLD_OVR": "0",
    "VTRIP_SEL": "0", "IB_MODE_SEL": "0", "ANALOG_EN": "0", "ANALOG_POL": "0", "ANALOG_SEL": "0",
}
# The weaker drive mode, DM = 3'b010: a weak pull-up (4.8 kOhm at tt_027) and the strong pull-down
WEAK = {**STRONG, "DM[2]": "0", "DM[1]": "vccd", "DM[0]": "0"}
# Each edge gets the pad's own delay and 6 R C to settle, with R the drive's V/I at half swing.
# The driver's gate creeps to its DC level, so a transient can drive less than the DC run says
# (PAD 0.18 V above ground after 6 R C of the pull-down at ss_125, 60.7 pF); a point that fails
# in its windows is run again with both windows grown, at most WINDOW_TRIES times in all.
EDGE_TIME = 6 * NS
SETTLE_RC = 6
WINDOW_TRIES = 3
WINDOW_GROWTH = 2.0
POINTS_PER_NS = 400
TMAX_PER_WINDOW = 200
TMAX_CEILING = 0.25 * NS
POINTS_SPARE = 20000


@dataclass(frozen=True)
class Setting:
    """Solver options of a pad deck and the factor on each bench's own TMAX."""

    name: str
    options: str
    tmax_scale: float


# KLU needs the 1 TOhm shunts to find the extracted pad's operating point
REFERENCE = Setting("reference", "klu rshunt=1e12 reltol=1e-4", 1.0)
RELAXED = Setting("relaxed", "klu rshunt=1e12 reltol=1e-3", 2.0)
RELTOL = Setting("reltol", "klu rshunt=1e12 reltol=1e-3", 1.0)
SETTINGS = {setting.name: setting for setting in (REFERENCE, RELAXED, RELTOL)}


class PadBenchError(Exception):
    pass


def schematic_ports(path=None):
    """The port order of the kit's schematic subcircuit, which the prepared netlist keeps."""
    path = Path(path or kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice")
    if not path.is_file():
        raise PadBenchError(f"the kit's pad netlist {path} is missing")
    words, reading = [], False
    for line in path.read_text(errors="replace").splitlines():
        if not reading and re.match(rf"^\.subckt\s+{re.escape(CELL)}\s", line, re.IGNORECASE):
            reading = True
            words += line.split()[2:]
        elif reading and line.startswith("+"):
            words += line[1:].split()
        elif reading:
            break
    if not words:
        raise PadBenchError(f"{path} holds no subcircuit {CELL}")
    return words


def node(port):
    return re.sub(r"[^a-z0-9]+", "_", port.lower()).strip("_")


@dataclass(frozen=True)
class Edges:
    """Two cycles of OUT; the second cycle's edges are measured. Each rise is followed by the
    rise's window and each fall by the fall's, since the pull-up and pull-down differ."""

    slew: float
    rise_window: float
    fall_window: float
    start: float = 1 * NS

    @property
    def ramp(self):
        # The index slew is the 20 to 80 % time of a straight ramp
        return self.slew / 0.6

    def times(self):
        cycle = self.rise_window + self.fall_window
        return [self.start, self.start + self.rise_window, self.start + cycle, self.start + cycle + self.rise_window]

    @property
    def stop(self):
        return self.start + 2 * (self.rise_window + self.fall_window)


def window(load, drive_ohm, ramp=0.0):
    """Time from one OUT edge to the next at a total load in farads.

    A driver whose current never falls as PAD moves away from its target takes at most R C to
    reach half swing and 3.2 R C more to reach 2 %, with R its V/I at half swing.
    """
    if not (drive_ohm > 0 and load >= 0):
        raise PadBenchError(f"no window for a drive of {drive_ohm!r} ohm and a load of {load!r} F")
    return EDGE_TIME + ramp + SETTLE_RC * drive_ohm * load


class PadArcBench(SessionBench):
    """One pad in its mode, OUT toggled twice per point, the external load set by alter."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=STRONG, ports=None, driven=None, load="cload pad 0 1p", name="OUT to PAD", saves="v(out) v(pad)", setting=REFERENCE):
        self.corner = corner
        self.setting = setting
        self.vddio, self.vccd = corner.vddio, corner.vccd
        ports = ports or schematic_ports()
        levels = {"vddio": self.vddio, "vccd": self.vccd, "0": 0.0}
        supplies = [f"v{node(pin)} {node(pin)} 0 {levels[rail]:g}" for pin, rail in SUPPLIES.items()]
        missing = [pin for pin in list(SUPPLIES) + list(static) + ["OUT", "PAD"] if pin not in ports]
        if missing:
            raise PadBenchError(f"the pad's ports lack {', '.join(missing)}")
        held = [f"v{node(pin)} {node(pin)} 0 {levels[rail]:g}" for pin, rail in static.items()]
        values = {
            "arc": name,
            "corner": corner.name,
            "header": header_text,
            "netlist": str(Path(netlist).resolve()),
            "supplies": "\n".join(supplies),
            "static": "\n".join(held),
            "driven": driven or "vout out 0 pwl(0 0 1 0)",
            "load": load,
            "ports": " ".join(node(port) for port in ports),
            "saves": saves,
            "options": setting.options,
        }
        deck = render("pad_arc", values, {"bench": f"pad {name}", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def run(self, slew, load, pad_capacitance, drive_ohm, watch=None):
        """Delay and slew of the second OUT cycle's rise and fall at one slew (ns) and total load (pF),
        with the pull-up's and pull-down's resistance at half swing in `drive_ohm`; with `watch`, a
        {net: vector} map, also each net's lowest and highest voltage over the run as "spans"."""
        external = load - pad_capacitance
        if external < 0:
            raise PadBenchError(f"a total load of {load:g} pF is below the PAD pin's own {pad_capacitance:g} pF")
        ramp = slew * NS / 0.6
        # Give both edges the weaker side's time: 6 R C of the pull-down alone left the fall short
        # at mid loads at both corners, and each retry costs more than the longer window
        weaker = max(drive_ohm["rise"], drive_ohm["fall"])
        errors = []
        for attempt in range(WINDOW_TRIES):
            scale = WINDOW_GROWTH**attempt
            edges = Edges(slew * NS, scale * window(load * PF, weaker, ramp), scale * window(load * PF, weaker, ramp))
            try:
                values = self.session.run(self.point(slew, load, external, edges, watch))
            except SimulationError as error:
                errors.append(f"windows x{scale:g}: {error}")
                continue
            found = {name: values[name] / NS for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            if watch:
                found["spans"] = {net: values[f"span {net}"] for net in watch}
            return found
        raise PadBenchError(f"OUT to PAD at slew {slew:g} ns, load {load:g} pF failed in all {WINDOW_TRIES} windows:\n" + "\n".join(errors))

    def point(self, slew, load, external, edges, watch=None):
        first_rise, first_fall, rise, fall = edges.times()
        points = [(0.0, 0.0)]
        for at, level in ((first_rise, self.vccd), (first_fall, 0.0), (rise, self.vccd), (fall, 0.0)):
            points += [(at, self.vccd - level), (at + edges.ramp, level)]
        commands = [f"alter @vout[pwl] = {stimuli.pwl(points)}", f"alter cload = {external * PF:.6g}"]
        share = self.vccd / self.vddio
        measures = [
            Delay("cell_rise", "out", "rise", "pad", "rise", self.vddio, rise, fall, trigger_level=0.5 * share),
            Delay("cell_fall", "out", "fall", "pad", "fall", self.vddio, fall, edges.stop, trigger_level=0.5 * share),
            Slew("rise_transition", "pad", "rise", self.vddio, rise, fall),
            Slew("fall_transition", "pad", "fall", self.vddio, fall, edges.stop),
            Settled("high", "pad", self.vddio, 0.02 * self.vddio, fall),
            Settled("low", "pad", 0.0, 0.02 * self.vddio, edges.stop),
        ] + [Span(f"span {net}", vector) for net, vector in sorted((watch or {}).items())]
        # TMAX follows the edge's own time scale, so a 120 pF tail is not stepped at the fast edge's rate
        tmax = self.setting.tmax_scale * min(max(edges.rise_window, edges.fall_window) / TMAX_PER_WINDOW, TMAX_CEILING)
        limit = int(POINTS_PER_NS * edges.stop / NS) + POINTS_SPARE
        label = f"slew {slew:g} ns, load {load:g} pF, windows {edges.rise_window / NS:.4g} and {edges.fall_window / NS:.4g} ns"
        return Point(label, tran(tmax / 10, edges.stop, tmax), limit, measures, commands)


# A weak-mode rise that is not measured is helped by a 10 ohm precharge from VDDIO, which is
# released PRECHARGE_SETTLE before OUT falls: otherwise a measured fall would follow a rise of
# 6 R_weak C stepped at the fall's TMAX, thousands of points at the top load
PRECHARGE_OHM = 10.0
PRECHARGE_SETTLE = 6 * NS
# Accepted time points allowed for each TMAX of a weak-mode transient
WEAK_POINTS_PER_TMAX = 4
# The pull-down's gate creeps, so the weak-mode fall can need more than 6 R C of its DC resistance
# to settle (tt_027, slew 0.05 ns: 9.31 ns after OUT at 19.2 pF against a window of 8.73 ns). Each
# fall is given twice its window from the start, because a window that fails costs a whole run.
# Its TMAX still follows the undoubled window, which held the fall's delay within 0.01 % of
# reltol=1e-4 at 60 pF where a doubled TMAX moved it by 0.36 %
WEAK_FALL_GROWTH = 2.0


class PadWeakBench(PadArcBench):
    """The pad in DM = 3'b010, one measured edge a transient, with a precharge source on PAD."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=WEAK, ports=None, saves="v(out) v(pad)", setting=REFERENCE):
        driven = "\n".join(
            [
                "vout out 0 pwl(0 0 1 0)",
                "vhelp help 0 pwl(0 0 1 0)",
                f"bhelp vddio pad i = v(help) * (v(vddio) - v(pad)) / {PRECHARGE_OHM:g}",
            ]
        )
        super().__init__(corner, header_text, netlist, workdir, cache, static=static, ports=ports, driven=driven, name="OUT to PAD, DM=010", saves=saves, setting=setting)

    def run(self, slew, load, pad_capacitance, drive_ohm, edge, watch=None):
        """Delay and slew of one second-cycle edge ("rise" or "fall") at one slew (ns) and total load
        (pF), each window sized from its own side's resistance in `drive_ohm`; with `watch`, also each
        net's span over the run."""
        if edge not in ("rise", "fall"):
            raise PadBenchError(f"a weak-mode point measures a rise or a fall, not {edge!r}")
        external = load - pad_capacitance
        if external < 0:
            raise PadBenchError(f"a total load of {load:g} pF is below the PAD pin's own {pad_capacitance:g} pF")
        ramp = slew * NS / 0.6
        errors = []
        for attempt in range(WINDOW_TRIES):
            scale = WINDOW_GROWTH**attempt
            windows = {side: scale * window(load * PF, drive_ohm[side], ramp) for side in ("rise", "fall")}
            try:
                values = self.session.run(self.point(slew, load, external, edge, windows, watch))
            except SimulationError as error:
                errors.append(f"windows x{scale:g}: {error}")
                continue
            names = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
            found = {name: values[name] / NS for name in names}
            if watch:
                found["spans"] = {net: values[f"span {net}"] for net in watch}
            return found
        raise PadBenchError(f"OUT to PAD in DM=010, {edge} at slew {slew:g} ns, load {load:g} pF failed in all {WINDOW_TRIES} windows:\n" + "\n".join(errors))

    def point(self, slew, load, external, edge, windows, watch=None):
        ramp = slew * NS / 0.6
        precharge = window(load * PF, PRECHARGE_OHM, ramp)

        # Toggle OUT with each unmeasured rise precharged, then the measured edge
        out, helper = [(0.0, 0.0)], [(0.0, 0.0)]
        settle = {"rise": windows["rise"], "fall": WEAK_FALL_GROWTH * windows["fall"]}
        at = 1 * NS
        sequence = ("rise", "fall", "rise") if edge == "rise" else ("rise", "fall", "rise", "fall")
        for number, step in enumerate(sequence):
            level = self.vccd if step == "rise" else 0.0
            out += [(at, self.vccd - level), (at + ramp, level)]
            if number == len(sequence) - 1:
                break
            if step == "rise":
                helper += [(at, 0.0), (at + ramp, 1.0), (at + precharge, 1.0), (at + precharge + ramp, 0.0)]
                at += precharge + ramp + PRECHARGE_SETTLE
            else:
                at += settle["fall"]
        measured = at
        stop = measured + settle[edge]

        # Mark the end of the edge's fast part, so that the step can grow on the slow tail
        out.append((measured + ramp + EDGE_TIME, out[-1][1]))
        out.append((stop, out[-1][1]))
        helper.append((stop, 0.0))
        commands = [f"alter @vout[pwl] = {stimuli.pwl(out)}", f"alter @vhelp[pwl] = {stimuli.pwl(helper)}", f"alter cload = {external * PF:.6g}"]

        share = self.vccd / self.vddio
        if edge == "rise":
            measures = [
                Settled("low", "pad", 0.0, 0.02 * self.vddio, measured),
                Delay("cell_rise", "out", "rise", "pad", "rise", self.vddio, measured, stop, trigger_level=0.5 * share),
                Slew("rise_transition", "pad", "rise", self.vddio, measured, stop),
                Settled("high", "pad", self.vddio, 0.02 * self.vddio, stop),
            ]
        else:
            measures = [
                Settled("high", "pad", self.vddio, 0.02 * self.vddio, measured),
                Delay("cell_fall", "out", "fall", "pad", "fall", self.vddio, measured, stop, trigger_level=0.5 * share),
                Slew("fall_transition", "pad", "fall", self.vddio, measured, stop),
                Settled("low", "pad", 0.0, 0.02 * self.vddio, stop),
            ]
        measures += [Span(f"span {net}", vector) for net, vector in sorted((watch or {}).items())]

        # TMAX follows the measured edge's own window, with no ceiling
        tmax = self.setting.tmax_scale * windows[edge] / TMAX_PER_WINDOW
        limit = WEAK_POINTS_PER_TMAX * int(stop / tmax) + POINTS_SPARE
        label = f"DM=010 {edge}, slew {slew:g} ns, load {load:g} pF, window {windows[edge] / NS:.4g} ns"
        return Point(label, tran(tmax / 10, stop, tmax), limit, measures, commands)


class PadDriveBench(PadArcBench):
    """The driver's V/I with PAD held at half swing, OUT high and then low, from two operating points."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=STRONG, ports=None, setting=REFERENCE):
        super().__init__(corner, header_text, netlist, workdir, cache, static=static, ports=ports,
                         driven="vout out 0 0\nvforce pad 0 0", load="", name="drive at half swing", saves="i(vforce)", setting=setting)

    def measure(self):
        """Pull-up and pull-down resistance in ohm at PAD = VDDIO / 2."""
        half = 0.5 * self.vddio
        resistance = {}
        for edge, level in (("rise", self.vccd), ("fall", 0.0)):
            commands = [f"alter vout = {level:g}", f"alter vforce = {half:g}"]
            point = Point(f"OUT {'high' if level else 'low'}, PAD at {half:g} V", "op", 10, [Value("current", "vforce#branch")], commands)
            # A pull-up drives current into the source's positive node and a pull-down draws it out
            current = self.session.run(point)["current"]
            sourced = current if edge == "rise" else -current
            if not sourced > 0:
                raise PadBenchError(f"the driver {'sources' if edge == 'rise' else 'sinks'} no current at PAD = {half:g} V, {self.corner.name} ({current:.4g} A)")
            resistance[edge] = half / sourced
        return resistance


# PAD's capacitance: the driver off, PAD swung by an ideal source over a ramp of CAP_RAMP
CAP_RAMP = 1 * NS
CAP_SETTLE = 5 * NS


class PadCapacitanceBench(PadArcBench):
    """PAD's own capacitance with the driver off (OE_N high), from the charge that a full swing draws."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=STRONG, ports=None, setting=REFERENCE):
        off = dict(static, OE_N="vccd")
        super().__init__(corner, header_text, netlist, workdir, cache, static=off, ports=ports,
                         driven="vout out 0 0\nvforce pad 0 pwl(0 0 1 0)", load="", name="PAD capacitance", saves="v(pad) i(vforce)", setting=setting)

    def measure(self):
        """Rise and fall capacitance of PAD, in pF."""
        rise_at = CAP_SETTLE
        fall_at = rise_at + CAP_RAMP + CAP_SETTLE
        stop = fall_at + CAP_RAMP + CAP_SETTLE
        points = [(0.0, 0.0), (rise_at, 0.0), (rise_at + CAP_RAMP, self.vddio), (fall_at, self.vddio), (fall_at + CAP_RAMP, 0.0), (stop, 0.0)]
        commands = [f"alter @vforce[pwl] = {stimuli.pwl(points)}"]
        measures = [Charge("rise", "vforce#branch", rise_at, fall_at), Charge("fall", "vforce#branch", fall_at, stop)]
        tmax = self.setting.tmax_scale * CAP_RAMP / 50
        point = Point("PAD swing", tran(tmax / 10, stop, tmax), int(4 * stop / tmax) + POINTS_SPARE, measures, commands)
        values = self.session.run(point)
        # The source's current runs from PAD through it, so the charge into PAD is its negative
        rise = -values["rise"] / self.vddio / PF
        fall = values["fall"] / self.vddio / PF
        if not (rise > 0 and fall > 0):
            raise PadBenchError(f"PAD draws no charge at {self.corner.name} ({rise:.4g} pF rising, {fall:.4g} pF falling)")
        return {"rise": rise, "fall": fall}


def step_tau(time, wave, start, stop, final):
    """tau of one edge: its 20 to 80 % time from the level at `start` to `final`, over 0.6."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape or not time[0] <= start < stop <= time[-1]:
        raise PadBenchError(f"the edge's window {start:.4g} to {stop:.4g} s does not lie in a run of {time.size} points")
    initial = float(np.interp(start, time, wave))
    step = final - initial
    if abs(step) < 1e-3:
        raise PadBenchError(f"PAD has no step to make ({initial:.4g} to {final:.4g} V)")
    edge = "rise" if step > 0 else "fall"
    lower = crossing(time, wave, initial + 0.2 * step, edge, start, stop)
    upper = crossing(time, wave, initial + 0.8 * step, edge, lower, stop) if lower is not None else None
    if lower is None or upper is None:
        reached = float(np.interp(stop, time, wave))
        raise PadBenchError(
            f"PAD does not pass 20 to 80 % of its {edge} from {initial:.4g} to {final:.4g} V in its window; it reached {reached:.4g} V"
        )
    return (upper - lower) / 0.6, initial


# Line impedances of the tau bench, in ohm. Into a resistor to the other rail PAD makes most of
# its step within a few ns and then creeps towards its DC level for tens of ns (0.77 V 10 ns after
# OUT and 0.91 V after 100 ns, rising into 30 ohm at tt_027), so the step ends at the DC level of
# an operating point, which no window length changes. The first cycle only sets the nodes that
# leakage holds, so its windows are short.
IMPEDANCES = (30.0, 50.0, 75.0)
TAU_FIRST = 15 * NS
TAU_WINDOW = 60 * NS
TAU_TMAX = 0.1 * NS
TAU_CREEP_AT = 10 * NS
# The weak rise into Z0 makes a step of a few tens of mV, 20 to 80 % of it within about 0.3 ns, and
# is run over a short window at a fine TMAX. At TAU_TMAX it got four points on its edge, its tau
# read 4 % long, and that of the reduced netlist moved 3 to 5 % from the full extraction's, where
# both agree within 0.1 % at a TMAX of 50 ps or less (tt_027, 50 ohm)
WEAK_RISE_TAU_WINDOW = 12 * NS
WEAK_RISE_TAU_TMAX = 20e-12


class PadTauBench(PadArcBench):
    """PAD into a resistor Z0 to VSSIO (rise) or VDDIO (fall), the line's first round trip."""

    def __init__(self, corner, header_text, netlist, workdir, cache, static=STRONG, ports=None, setting=REFERENCE):
        super().__init__(corner, header_text, netlist, workdir, cache, static=static, ports=ports,
                         load="rz pad zrail 50\nvzrail zrail 0 0", name="tau into Z0", setting=setting)

    def run(self, slew, z0, edge, window=TAU_WINDOW, tmax=TAU_TMAX):
        """tau in ns of one edge of the second OUT cycle into `z0` ohm, measured over `window` at
        `tmax` before the setting's scale, with the step's levels."""
        if not window >= TAU_CREEP_AT:
            raise PadBenchError(f"a tau window of {window:g} s does not reach {TAU_CREEP_AT:g} s after OUT")
        if not tmax > 0:
            raise PadBenchError(f"a tau run needs a TMAX above zero, not {tmax!r}")
        rail = 0.0 if edge == "rise" else self.vddio
        settings = [f"alter rz = {z0:g}", f"alter vzrail = {rail:g}"]

        # Find where the step ends: the operating point with OUT at its new level
        level = self.vccd if edge == "rise" else 0.0
        held = [f"alter @vout[pwl] = {stimuli.pwl([(0.0, level), (1 * NS, level)])}"]
        final = self.session.run(Point(f"{edge} into {z0:g} ohm, DC end level", "op", 10, [Value("final", "v(pad)")], held + settings))["final"]

        # Run a short first cycle and the measured edge with its own window
        edges = Edges(slew * NS, TAU_FIRST, TAU_FIRST)
        times = edges.times()[:3] if edge == "rise" else edges.times()
        at = times[-1]
        stop = at + window
        points = [(0.0, 0.0)]
        for when, high in zip(times, (True, False, True, False)):
            target = self.vccd if high else 0.0
            points += [(when, self.vccd - target), (when + edges.ramp, target)]
        commands = [f"alter @vout[pwl] = {stimuli.pwl(points)}"] + settings
        limit = int(POINTS_PER_NS * stop / NS) + POINTS_SPARE
        label = f"{edge} into {z0:g} ohm, slew {slew:g} ns"
        tmax = self.setting.tmax_scale * tmax
        values = self.session.run(Point(label, tran(tmax / 10, stop, tmax), limit, [Trace("time", "time"), Trace("pad", "v(pad)")], commands))
        # The last time point can fall a rounding short of the stop time
        stop = min(stop, float(values["time"][-1])) if values["time"][-1] >= stop * (1 - 1e-9) else stop
        tau, initial = step_tau(values["time"], values["pad"], at, stop, final)
        early = float(np.interp(at + TAU_CREEP_AT, values["time"], values["pad"]))
        return {"tau_ns": tau / NS, "initial_v": initial, "final_v": final, "share_at_10ns": (early - initial) / (final - initial)}
