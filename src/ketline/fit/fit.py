# nth-power-law fit
from dataclasses import dataclass

import lmfit
import numpy as np

from .law import NAMES, Law

# Above this overdrive the check error is relative to ngspice's current; below it, a share of I_on
OVERDRIVE = 0.5


class FitError(Exception):
    pass


@dataclass
class Errors:
    """The worst check-grid errors: relative above V_T + 0.5 V, in per cent of I_on below."""

    relative_pct: float
    relative_at: tuple
    on_pct: float
    on_at: tuple
    points: int


def initial(sweep, w_over_l):
    vgs, vds, current = sweep.vgs, sweep.vds, sweep.current
    on = current[-1, -1]
    # Extrapolate sqrt(I) at full V_DS to zero for a first threshold
    column = current[:, -1]
    strong = column > 0.2 * on
    if strong.sum() < 2:
        raise FitError(f"the {sweep.polarity} sweep at {sweep.corner} has too few points above threshold to start a fit")
    slope, intercept = np.polyfit(vgs[strong], np.sqrt(column[strong]), 1)
    vt = float(np.clip(-intercept / slope, 0.1, vgs[-1] - 0.5))
    n, m, lam = 1.3, 0.8, 0.02
    B = on / (w_over_l * (vgs[-1] - vt) ** n * (1 + lam * vds[-1]))
    K = 0.8 * (vgs[-1] - vt) ** (1 - m)
    return dict(B=B, n=n, K=K, m=m, lam=lam, vt=vt)


def fit(sweep, w_over_l):
    """Fits the law to one unit's sweep on its own grid; the check grid never enters."""
    guess = initial(sweep, w_over_l)
    parameters = lmfit.Parameters()
    parameters.add("B", value=guess["B"], min=0)
    parameters.add("n", value=guess["n"], min=0.5, max=3.0)
    parameters.add("K", value=guess["K"], min=0.01, max=10.0)
    parameters.add("m", value=guess["m"], min=0.1, max=2.0)
    parameters.add("lam", value=guess["lam"], min=0.0, max=1.0)
    parameters.add("vt", value=guess["vt"], min=0.0, max=float(sweep.vgs[-1]) - 0.3)
    vgs, vds, current = sweep.points()
    on = sweep.current[-1, -1]

    # Each point's error counts as a share of I_on, so the fit is closest at full gate drive, where
    # the plateaus of a line driver are set; weighting each point by its own current instead left
    # errors of 7 to 10 % there at tt_027
    def residual(values):
        law = Law(*(values[name].value for name in NAMES), w_over_l)
        return (law.current(vgs, vds) - current) / on

    result = lmfit.minimize(residual, parameters, method="least_squares")
    if not result.success:
        raise FitError(f"the {sweep.polarity} fit at {sweep.corner} did not converge: {result.message}")
    return Law(*(result.params[name].value for name in NAMES), w_over_l)


def worst(rows):
    """The row of largest error, or None for no rows."""
    best = None
    for row in rows:
        if best is None or row[0] > best[0]:
            best = row
    return best


def errors(law, check, on):
    """Worst errors of the law over a check sweep, with I_on taken from the fit grid."""
    if not on > 0:
        raise FitError(f"I_on of {on} A leaves the errors undefined")
    vgs, vds, current = check.points()
    model = law.current(vgs, vds)
    above = vgs >= law.vt + OVERDRIVE
    relative = [(abs(model[k] - current[k]) / current[k] * 100, (float(vgs[k]), float(vds[k]))) for k in np.flatnonzero(above) if current[k] > 0]
    if above.any() and len(relative) < above.sum():
        raise FitError(f"the {check.polarity} check sweep at {check.corner} carries no current at a point above threshold")
    below = [(abs(model[k] - current[k]) / on * 100, (float(vgs[k]), float(vds[k]))) for k in np.flatnonzero(~above)]
    top, bottom = worst(relative), worst(below)
    return Errors(
        top[0] if top else float("nan"), top[1] if top else None,
        bottom[0] if bottom else float("nan"), bottom[1] if bottom else None,
        len(current),
    )
