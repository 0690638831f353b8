# Near-end staircase of an inverter on a lossless line
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .model import LineError


# Eq. (9) stands where the term it drops moves V_k by at most this share, a fifth of the plateau limit
LINEARISATION_LIMIT = 0.01


@dataclass(frozen=True)
class Drive:
    """The driving device of one edge: its fitted law, its width in units and the supply.

    The PMOS drives a rising near end and the NMOS a falling one. Voltages are swings from the start
    level, so both edges use the same equations with their own device's parameters.
    """

    law: object
    units: float
    vdd: float

    @property
    def saturation_current(self):
        """I_ps1 = (W/L) B (VDD - |V_T|)^n."""
        law = self.law
        overdrive = self.vdd - law.vt
        if overdrive <= 0:
            raise LineError(f"the supply {self.vdd:g} V does not exceed the device's V_T {law.vt:.3f} V")
        return self.units * law.w_over_l * law.B * overdrive**law.n

    @property
    def saturation_voltage(self):
        """V_dsp1 = K (VDD - |V_T|)^m."""
        return self.law.K * (self.vdd - self.law.vt) ** self.law.m

    def current(self, vgs, vds):
        return self.units * float(self.law.current(vgs, vds))


@dataclass(frozen=True)
class Step:
    """Step k: the wave it launches, the near-end swing after it, the device's region and the equation used."""

    k: int
    wave: float
    level: float
    region: str
    equation: str


def first_wave(drive, z0):
    """V1 of eq. (6)."""
    current, lam = drive.saturation_current, drive.law.lam
    return current * (1 + lam * drive.vdd) * z0 / (1 + lam * current * z0)


def saturated_wave(drive, z0, total):
    """V_k of eq. (7), with `total` the sum V_1 + ... + V_(k-1)."""
    current, lam = drive.saturation_current, drive.law.lam
    return current * (1 + lam * (drive.vdd - 2 * total)) * z0 / (1 + lam * current * z0)


def is_linear(drive, total, wave):
    """The condition before eq. (8): VDD - 2 sum V_i - V_k <= K (VDD - |V_T|)^m."""
    return drive.vdd - 2 * total - wave <= drive.saturation_voltage


def linear_share(drive, total):
    """P_(k-1) = (VDD - 2 sum V_i) / V_dsp1."""
    return (drive.vdd - 2 * total) / drive.saturation_voltage


def linear_wave(drive, z0, total):
    """V_k of eq. (9), the linear-region current linearised about V_k = 0 with lambda neglected.

    The paper prints the denominator as 1 + 4 I_ps1 (1 - P) / V_dsp1 and leaves Z0 out of both
    terms. Linearising eq. (8) gives Z0 I_ps1 (2 - P) P / (1 + 2 Z0 I_ps1 (1 - P) / V_dsp1), which is
    what is used here.
    """
    current, vdsat = drive.saturation_current, drive.saturation_voltage
    share = linear_share(drive, total)
    return z0 * current * (2 - share) * share / (1 + 2 * z0 * current * (1 - share) / vdsat)


def linearisation_error(drive, z0, total, wave):
    """The share by which eq. (9) overstates its V_k, to first order.

    Eq. (8)'s linear-region current, lambda neglected, is Z0 I_ps1 ((2 - P) P - 2 (1 - P) u - u^2) with
    u = V_k / V_dsp1. Eq. (9) drops the u^2 term, which to first order makes V_k high by
    Z0 I_ps1 u / (V_dsp1 (1 + 2 Z0 I_ps1 (1 - P) / V_dsp1)) of itself.
    """
    current, vdsat = drive.saturation_current, drive.saturation_voltage
    share = linear_share(drive, total)
    return z0 * current * (wave / vdsat) / (vdsat * (1 + 2 * z0 * current * (1 - share) / vdsat))


def solved_wave(drive, z0, total):
    """V_k of eq. (8), V_k = Z0 I(V_SD = VDD - 2 sum V_i - V_k), solved with the whole fitted law."""
    def residual(wave):
        return wave - z0 * drive.current(drive.vdd, drive.vdd - 2 * total - wave)

    low, high = -2 * drive.vdd, 2 * drive.vdd
    if residual(low) * residual(high) > 0:
        raise LineError(f"eq. (8) has no root between {low:g} and {high:g} V")
    return brentq(residual, low, high, xtol=1e-9)


def linear_step(drive, z0, total):
    """V_k of a step in the linear region and the equation that gave it, "9" or "8"."""
    if linear_share(drive, total) <= 1:
        wave = linear_wave(drive, z0, total)
        if linearisation_error(drive, z0, total, wave) <= LINEARISATION_LIMIT:
            return wave, "9"
    return solved_wave(drive, z0, total), "8"


def staircase(drive, z0, count):
    """Steps 1 to `count` of the near end.

    Each step is first taken as saturated (eq. (6) for the first, eq. (7) after it). Where the
    condition before eq. (8) then puts the device in its linear region, eq. (9) is used if its
    linearisation point V_k = 0 lies in that region (P <= 1) and the term it drops moves V_k by at
    most LINEARISATION_LIMIT of itself. Otherwise eq. (8) is solved directly: for P > 1 the device is
    saturated at V_k = 0 and only enters the linear region on the way to V_k, and just below P = 1
    the current's slope at V_k = 0 is near zero, so the linearisation holds the current near I_ps1
    through a step that takes V_DS well into the linear region. The first step is held to the same
    condition, with an empty sum.
    """
    if count < 1:
        raise LineError("a staircase needs at least one step")
    steps = []
    total = 0.0
    for k in range(1, count + 1):
        wave = first_wave(drive, z0) if k == 1 else saturated_wave(drive, z0, total)
        region, equation = "saturation", "6" if k == 1 else "7"
        if is_linear(drive, total, wave):
            region = "linear"
            wave, equation = linear_step(drive, z0, total)
        level = wave if k == 1 else 2 * total + wave
        steps.append(Step(k, wave, level, region, equation))
        total += wave
    return steps


def ideal_levels(drive, z0, count):
    """The plateaus (2k - 1) I_ps1 Z0 of eq. (10), lambda = 0."""
    return [(2 * k - 1) * drive.saturation_current * z0 for k in range(1, count + 1)]


def matched_units(law, vdd, z0):
    """The matched width of eq. (15), in units of the fitted device."""
    current = law.w_over_l * law.B * (vdd - law.vt) ** law.n * (1 + law.lam * vdd / 2)
    return vdd / (2 * z0 * current)


def linear_rule_units(law, vdd, z0):
    """The width whose device, fully on with VDD/2 across it, passes VDD / (2 Z0), in units.

    This is the matching of "CMOS Sizing Rule for High Performance Long Interconnects" (section I):
    the driver's resistance equals Z0 at the operating point of the first plateau, in whichever
    region the fitted law puts the device there. Where VDD/2 is past V_Dsat it equals eq. (15).
    """
    return vdd / (2 * z0 * float(law.current(vdd, vdd / 2)))


def launched(drive, z0, tau, time):
    """V0(t) of eq. (5) for an input ramp of `tau` starting at t = 0, after which it holds V1."""
    law = drive.law
    time = np.asarray(time, dtype=float)
    gate = drive.vdd * np.clip(time / tau, 0.0, 1.0)
    overdrive = np.maximum(gate - law.vt, 0.0)
    current = drive.units * law.w_over_l * law.B * overdrive**law.n
    return current * (1 + law.lam * drive.vdd) * z0 / (1 + law.lam * current * z0)


def first_crossing(drive, z0, tau, share, samples=4001):
    """The time at which V0(t) reaches `share` of V1, from the start of the input ramp."""
    if not 0 < share <= 1:
        raise LineError(f"a share of V1 must lie in (0, 1], not {share}")
    time = np.linspace(0.0, tau, samples)
    wave = launched(drive, z0, tau, time)
    target = share * wave[-1]
    index = int(np.searchsorted(wave, target))
    if index == 0:
        return float(time[0])
    return float(np.interp(target, wave[index - 1:index + 1], time[index - 1:index + 1]))


def ramp_delay(law, vdd, tau, samples=4001):
    """The charge lost while the input ramps, in seconds of the full saturation current.

    The integral of 1 - I(V_GS(t)) / I(VDD) over the ramp, with V_DS = VDD. A constant-current driver
    with this loss charges C_t to (2k - 1) I_ps1 Z0 at (2k - 1) T_D plus this delay, counted from the
    start of the ramp.
    """
    if not tau > 0:
        raise LineError(f"a ramp needs a positive time, not {tau}")
    time = np.linspace(0.0, tau, samples)
    full = float(law.current(vdd, vdd))
    share = law.current(vdd * time / tau, np.full_like(time, vdd)) / full
    return float(np.trapezoid(1 - share, time))


@dataclass(frozen=True)
class Lumped:
    """A lumped load: C_t with the far end and the driver's own drain capacitance, and the charge that
    the input ramp couples back through the driver's gate-drain capacitance."""

    capacitance: float
    miller: float


def lumped_charge(drive, tau, load, limit, samples=20001):
    """The swing of `load` charged by the fitted law, its input ramping over `tau`, up to `limit`.

    Counted from the start of the ramp. The driver's current is taken at the load's own voltage, so
    lambda and the linear region count; while the input moves, the gate-drain capacitance takes
    miller * VDD / tau from the node. Returns the time and swing on a fine grid of each phase.
    """
    if not (tau > 0 and load.capacitance > 0 and limit > tau):
        raise LineError(f"a lumped charge needs a positive ramp and capacitance and a limit past the ramp, not {tau}, {load.capacitance}, {limit}")
    vdd = drive.vdd

    def slope(time, swing):
        current = drive.current(vdd * min(time / tau, 1.0), vdd - swing[0])
        if time < tau:
            current -= load.miller * vdd / tau
        return [current / load.capacitance]

    # Integrate the ramp in short steps, then the smooth rest
    times, swings = [], []
    state = [0.0]
    for begin, end, step in ((0.0, tau, tau / 50), (tau, limit, np.inf)):
        solution = solve_ivp(slope, (begin, end), state, max_step=step, rtol=1e-8, atol=1e-9, dense_output=True)
        if not solution.success:
            raise LineError(f"the lumped charge did not integrate: {solution.message}")
        grid = np.linspace(begin, end, samples)
        times.append(grid)
        swings.append(solution.sol(grid)[0])
        state = [float(solution.y[0, -1])]
    return np.concatenate(times), np.concatenate(swings)
