# Device sweeps
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.deck import render
from ..spice.measure import Trace
from ..spice.session import Point, Session, SessionBench

# Bias grid of the fit, in V; the check grid lies half a step off in both voltages
STEP = 0.1
POINTS_SPARE = 100


class SweepError(Exception):
    pass


@dataclass
class Sweep:
    """|I_D| of one unit over a grid of |V_GS| (rows) and |V_DS| (columns)."""

    polarity: str
    corner: str
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    def at(self, vgs, vds):
        i = int(np.argmin(abs(self.vgs - vgs)))
        j = int(np.argmin(abs(self.vds - vds)))
        if abs(self.vgs[i] - vgs) > 1e-9 or abs(self.vds[j] - vds) > 1e-9:
            raise SweepError(f"the {self.polarity} sweep at {self.corner} has no point at V_GS {vgs:g}, V_DS {vds:g} V")
        return float(self.current[i, j])

    def points(self):
        vgs, vds = np.meshgrid(self.vgs, self.vds, indexing="ij")
        return vgs.ravel(), vds.ravel(), self.current.ravel()


def grid(vmax, offset=0.0, step=STEP):
    """Bias values from `offset` to `vmax` in steps, the last one at most `vmax`."""
    count = int(math.floor((vmax - offset) / step + 1e-9)) + 1
    return np.round(offset + step * np.arange(count), 9)


def header(corner, models, temp=None, path=None):
    """The deck's model and corner lines: signoff's header file where one is given, else the kit's library.

    A `temp` overrides the corner's temperature after them; the device sweeps give the fit's own.
    """
    lines = [f'.include "{Path(path).resolve()}"'] if path is not None else [f'.lib "{models}" {corner.process}', f".temp {corner.temp:g}", f".param vddio={corner.vddio:g}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


def check(sweep, vgs, vds, raw, sign):
    """The magnitude of a sweep's current, refusing a short, non-finite or reversed one."""
    where = f"the {sweep} sweep"
    expected = len(vgs) * len(vds)
    raw = np.asarray(raw, dtype=float)
    if raw.size != expected:
        raise SweepError(f"{where} holds {raw.size} points, not {expected}")
    if not np.all(np.isfinite(raw)):
        raise SweepError(f"{where} holds a current that is not a number")
    current = sign * raw.reshape(len(vgs), len(vds))
    on = current[-1, -1]
    if not on > 0:
        raise SweepError(f"{where} carries {on:.4g} A at full bias, so its sign or its device is wrong")
    # Leakage may sit a little either side of zero; a real current the other way is a wiring fault
    if current.min() < -1e-3 * on:
        i, j = np.unravel_index(int(np.argmin(current)), current.shape)
        raise SweepError(f"{where} flows the wrong way, {current[i, j]:.4g} A at V_GS {vgs[i]:g}, V_DS {vds[j]:g} V")
    return current


class SweepBench(SessionBench):
    """Both driver units in one circuit, swept with .dc on the fit grid and on the offset grid."""

    def __init__(self, units, corner, temp, models, workdir, cache, header_path=None):
        self.units = units
        self.corner = corner
        self.vmax = corner.vddio
        values = {
            "corner": corner.name,
            "header": header(corner, models, temp, header_path),
            "nunit": units["n"].instance("n", "dn", "gn", "0", "0"),
            "punit": units["p"].instance("p", "dp", "gp", "0", "0"),
        }
        deck = render("device_sweep", values, {"bench": "device sweep", "corner": corner.name})
        self.session = Session(deck, workdir, cache)

    def sweep(self, polarity, offset=0.0):
        vgs = grid(self.vmax, offset)
        vds = grid(self.vmax, offset)
        drain, gate = ("vdn", "vgn") if polarity == "n" else ("vdp", "vgp")
        # The p unit's source is at ground, so its biases are negative
        scale = 1 if polarity == "n" else -1
        analysis = f"dc {drain} {scale * vds[0]:.6g} {scale * vds[-1]:.6g} {scale * STEP:.6g} {gate} {scale * vgs[0]:.6g} {scale * vgs[-1]:.6g} {scale * STEP:.6g}"
        label = f"{polarity} unit, {'offset' if offset else 'fit'} grid"
        values = self.session.run(Point(label, analysis, len(vgs) * len(vds) + POINTS_SPARE, [Trace("i", f"{drain}#branch")]))
        # ngspice counts a source's current into its positive node: the n unit draws it out, the p unit pushes it in
        sign = -1 if polarity == "n" else 1
        name = f"{polarity} unit at {self.corner.name} ({'offset' if offset else 'fit'} grid)"
        return Sweep(polarity, self.corner.name, vgs, vds, check(name, vgs, vds, values["i"], sign))
