# Pad tables against the kit's
import statistics
from bisect import bisect_right
from pathlib import Path

from ..kitref import QUANTITIES, error_percent
from ..liberty.parse import LibertyError, read_cell, read_header, table_values

CELL = "sky130_fd_io__top_gpiov2"
# The strongest and the weaker drive mode, as the kit's `when` names them
STRONG_WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
WEAK_WHEN = "!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW"
MEDIAN_LIMIT_PCT = 10.0
# Each table of the weak mode is held to the kit's table of the same arc and edge at twice the
# pad's bound. Its pull-up is a res_generic_po chain of 4.66 of the 4.80 kOhm that ngspice gives at
# half swing (tt_027), the same within 0.3 % under the kit's older ngspice models, while the kit's
# tables rise by 5.38 kOhm times the load, so the kit's own run reads that resistor about 12 %
# higher and the weak rise is 14 to 15 % fast at 15.6 pF (doc/results.md, "The weak mode against
# the kit")
ARC_LIMIT_PCT = {"DM=010": 20.0}


class KitCheckError(Exception):
    pass


def _terms(when):
    """The literals of a product term, in any order and spacing."""
    text = str(when).strip()
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    return frozenset(term.strip() for term in text.split("&") if term.strip())


def kit_tables(path, when=STRONG_WHEN, related="OUT", pin="PAD", timing_type="combinational"):
    """The kit's four delay and slew tables of one arc, picked by its `when`."""
    path = Path(path)
    if not path.is_file():
        raise KitCheckError(f"the kit's pad Liberty {path} is missing")
    try:
        header = read_header(path)
        cell = read_cell(path, CELL)
    except LibertyError as error:
        raise KitCheckError(f"the kit's pad Liberty {path} cannot be read: {error}") from None
    wanted = _terms(when)
    found = []
    for group in cell.subgroups("pin"):
        if str(group.name) != pin:
            continue
        for timing in group.subgroups("timing"):
            if str(timing.attribute("related_pin")) != related or str(timing.attribute("timing_type", "combinational")) != timing_type:
                continue
            if _terms(timing.attribute("when", "")) == wanted:
                found.append(timing)
    if len(found) != 1:
        raise KitCheckError(f"{path} holds {len(found)} {related} to {pin} {timing_type} arcs with when {when!r}, not one")
    tables = {}
    for quantity in QUANTITIES:
        groups = found[0].subgroups(quantity)
        if not groups:
            raise KitCheckError(f"{found[0].where()}: the kit's arc has no {quantity}")
        tables[quantity] = table_values(groups[0], header)
    return tables


def _bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise KitCheckError(f"{name} {value:g} lies outside the kit's index {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower])
    return lower, upper, share


def interpolate(table, slew, load):
    """A table's value at (slew, load) by bilinear interpolation inside its index; outside it fails."""
    index_1, index_2, values = table
    if len(index_1) < 2 or len(index_2) < 2:
        raise KitCheckError("a table needs two points in each index to be interpolated")
    i0, i1, a = _bracket(index_1, slew, "slew")
    j0, j1, b = _bracket(index_2, load, "load")
    low = values[i0][j0] + (values[i0][j1] - values[i0][j0]) * b
    high = values[i1][j0] + (values[i1][j1] - values[i1][j0]) * b
    return low + (high - low) * a


def compare(ours, kit):
    """Each entry of our tables against the kit's at the same slew and total load, in per cent of the kit's.

    `ours` maps a quantity to (slews, loads, values); the result lists one dict an entry.
    """
    entries = []
    for quantity in QUANTITIES:
        if quantity not in ours:
            raise KitCheckError(f"our table has no {quantity}")
        if quantity not in kit:
            raise KitCheckError(f"the kit's table has no {quantity}")
        slews, loads, values = ours[quantity]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                reference = interpolate(kit[quantity], slew, load)
                entries.append(
                    {"quantity": quantity, "slew_ns": slew, "load_pf": load, "ours_ns": values[i][j], "kit_ns": reference, "error_pct": error_percent(values[i][j], reference)}
                )
    return entries


def mode_tables(record, when):
    """One mode's tables in a pad record as (slews, loads, values) for each quantity, as the
    library writes them and the kit check reads them."""
    found = [mode for mode in record.get("modes", []) if _terms(mode.get("when", "")) == _terms(when)]
    if len(found) != 1:
        raise KitCheckError(f"the pad record of {record.get('corner')} holds {len(found)} modes with when {when!r}, not one")
    mode = found[0]
    slews, loads = record["slews_ns"], mode.get("loads_pf", record.get("loads_pf"))
    tables = {}
    for quantity in QUANTITIES:
        values = mode["tables"].get(quantity)
        if values is None:
            raise KitCheckError(f"the pad record of {record.get('corner')}: the {mode.get('name')} mode has no {quantity} table")
        tables[quantity] = (slews, loads, values)
    return tables


def arc_medians(entries, limits=None):
    """The median error magnitude of each mode's quantity, with its class bound where it has one."""
    limits = ARC_LIMIT_PCT if limits is None else limits
    rows = []
    for mode in dict.fromkeys(entry["mode"] for entry in entries):
        for quantity in QUANTITIES:
            chosen = [entry for entry in entries if entry["mode"] == mode and entry["quantity"] == quantity]
            if not chosen:
                raise KitCheckError(f"the {mode} mode has no {quantity} entry compared with the kit")
            median = median_error(chosen)
            limit = limits.get(mode)
            rows.append({"mode": mode, "quantity": quantity, "median_pct": median, "limit_pct": limit, "within": limit is None or median <= limit})
    missing = sorted(set(limits) - {row["mode"] for row in rows})
    if missing:
        raise KitCheckError(f"no entry of the {', '.join(missing)} mode was compared with the kit, whose arcs have a bound")
    return rows


def median_error(entries):
    """The median of the entries' error magnitudes, in per cent."""
    if not entries:
        raise KitCheckError("no entry was compared with the kit")
    return statistics.median(abs(entry["error_pct"]) for entry in entries)
