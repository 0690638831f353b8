# Lossless line
import math


class LineError(Exception):
    pass


def line_parameters(inductance, capacitance):
    """Z0 (ohm) and T_D (s) of a lossless line from its total L_t (H) and C_t (F)."""
    try:
        inductance, capacitance = float(inductance), float(capacitance)
    except (TypeError, ValueError):
        raise LineError(f"a line needs numbers for L_t and C_t, not {inductance!r} and {capacitance!r}") from None
    if not (math.isfinite(inductance) and math.isfinite(capacitance) and inductance > 0 and capacitance > 0):
        raise LineError(f"a line needs positive L_t and C_t, not {inductance!r} H and {capacitance!r} F")
    return math.sqrt(inductance / capacitance), math.sqrt(inductance * capacitance)


def from_z0_td(z0, td):
    """L_t and C_t of the line with a given Z0 and T_D."""
    return z0 * td, td / z0
