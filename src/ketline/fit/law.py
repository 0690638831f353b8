# nth-power-law MOSFET model
from dataclasses import asdict, dataclass

import numpy as np

NAMES = ("B", "n", "K", "m", "lam", "vt")


@dataclass(frozen=True)
class Law:
    """Sakurai and Newton's law for one device, with voltages and current taken as magnitudes.

    Saturation (V_DS >= V_Dsat): I_D = (W/L) B (V_GS - V_T)^n (1 + lam V_DS), and below it
    I_D = I_Dsat (2 - V_DS/V_Dsat) V_DS/V_Dsat, with V_Dsat = K (V_GS - V_T)^m.

    The law holds for V_DS >= 0. Below zero the linear form carries on, with the channel-length term
    held at 1: taken as written, 1 + lam V_DS changes sign at -1/lam, and ngspice found a second
    operating point there, an output near 11 V on a 3.3 V supply.
    """

    B: float
    n: float
    K: float
    m: float
    lam: float
    vt: float
    w_over_l: float

    def vdsat(self, vgs):
        overdrive = np.maximum(np.asarray(vgs, dtype=float) - self.vt, 0.0)
        return self.K * overdrive**self.m

    def current(self, vgs, vds):
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        overdrive = np.maximum(vgs - self.vt, 0.0)
        saturated = self.w_over_l * self.B * overdrive**self.n * (1 + self.lam * np.maximum(vds, 0.0))
        vdsat = self.K * overdrive**self.m
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(vdsat > 0, vds / np.where(vdsat > 0, vdsat, 1.0), 0.0)
        linear = saturated * (2 - ratio) * ratio
        return np.where(overdrive <= 0, 0.0, np.where(vds >= vdsat, saturated, linear))

    def as_dict(self):
        return asdict(self)

    def expression(self, vgs, vds, units=1.0):
        """The same law as an ngspice B-source expression of two voltage expressions, for `units` units."""
        overdrive = f"max(({vgs})-({self.vt:.9g}),0)"
        vdsat = f"max({self.K:.9g}*pow({overdrive},{self.m:.9g}),1e-9)"
        saturated = f"({units * self.w_over_l:.9g}*{self.B:.9g}*pow({overdrive},{self.n:.9g})*(1+{self.lam:.9g}*max({vds},0)))"
        return f"(({vds})>={vdsat} ? {saturated} : {saturated}*(2-({vds})/{vdsat})*(({vds})/{vdsat}))"
