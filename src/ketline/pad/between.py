# Pad tables between their grid points
from .kitcheck import QUANTITIES, interpolate

# signoff's bound on a table against ngspice: 5 % or 2 ps, whichever is larger
SHARE = 0.05
FLOOR_NS = 0.002


class BetweenError(Exception):
    pass


def points(slews, loads):
    """Two off-grid points: the middle of the first slew interval and the middle load interval, and of both last intervals."""
    if len(slews) < 2 or len(loads) < 2:
        raise BetweenError(f"an index of {len(slews)} slews and {len(loads)} loads has no interval to check")
    chosen = []
    for slew_at, load_at in ((0, (len(loads) - 2) // 2), (len(slews) - 2, len(loads) - 2)):
        chosen.append((0.5 * (slews[slew_at] + slews[slew_at + 1]), 0.5 * (loads[load_at] + loads[load_at + 1])))
    return list(dict.fromkeys(chosen))


def compare(tables, measured):
    """Each table's interpolated value against ngspice at each measured off-grid point.

    `tables` maps a quantity to (slews, loads, values); `measured` lists dicts of slew_ns, load_pf
    and one value in ns for each quantity.
    """
    entries = []
    for point in measured:
        for quantity in QUANTITIES:
            if quantity not in tables:
                raise BetweenError(f"the tables hold no {quantity}")
            value = point.get(quantity)
            if value is None or not value > 0:
                raise BetweenError(f"ngspice gave no {quantity} at slew {point.get('slew_ns')} ns, load {point.get('load_pf')} pF")
            table = interpolate(tables[quantity], point["slew_ns"], point["load_pf"])
            allowed = max(SHARE * value, FLOOR_NS)
            entries.append({
                "quantity": quantity,
                "slew_ns": point["slew_ns"],
                "load_pf": point["load_pf"],
                "table_ns": table,
                "ngspice_ns": value,
                "error_pct": 100 * (table - value) / value,
                "share_of_limit": abs(table - value) / allowed,
            })
    if not entries:
        raise BetweenError("no off-grid point was measured")
    return entries


def worst(entries):
    """The entry furthest from ngspice as a share of its bound."""
    if not entries:
        raise BetweenError("no entries to pick the worst from")
    return max(entries, key=lambda entry: entry["share_of_limit"])
