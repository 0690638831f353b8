# Comparison with the kit's tables
import statistics

from .characterise.table import bilinear
from .liberty.parse import LibertyError, read_cell, read_header, table_values

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Median bound against the kit's tables for extracted netlists, in percent
EXTRACTED_BOUND = 10.0


DELAY_TYPES = ("combinational", "rising_edge", "clear", "three_state_enable", "three_state_disable")


def kit_arcs(path, cell_name):
    """The kit's delay and slew tables of a cell, keyed by (related pin, output pin, timing type)."""
    header = read_header(path)
    cell = read_cell(path, cell_name)
    arcs = {}
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            timing_type = timing.attribute("timing_type", "combinational")
            if timing_type not in DELAY_TYPES:
                continue
            related = timing.attribute("related_pin")
            if related is None:
                raise LibertyError(f"{timing.where()}: a timing group of {cell_name} has no related_pin")
            tables = {}
            for quantity in QUANTITIES:
                groups = timing.subgroups(quantity)
                if groups:
                    index_1, index_2, values = table_values(groups[0], header)
                    # A scalar table, such as the kit's disable transitions, has nothing to compare point by point
                    if index_1 and index_2:
                        tables[quantity] = (index_1, index_2, values)
            arcs[(str(related), str(pin.name), str(timing_type))] = tables
    return arcs


def compare_arc(entry, kit_tables):
    """Our table at each kit grid point inside our index, against the kit's entry: (quantity, slew, load, ours, kit)."""
    rows = []
    for quantity in QUANTITIES:
        if quantity not in kit_tables:
            continue
        kit_1, kit_2, kit_values = kit_tables[quantity]
        index_1, index_2 = entry["index_1"], entry["index_2"]
        for i, slew in enumerate(kit_1):
            if not index_1[0] <= slew <= index_1[-1]:
                continue
            for j, load in enumerate(kit_2):
                if not index_2[0] <= load <= index_2[-1]:
                    continue
                ours = bilinear(index_1, index_2, entry["tables"][quantity], slew, load)
                rows.append((quantity, slew, load, ours, kit_values[i][j]))
    return rows


def error_percent(ours, kit):
    if kit == 0:
        raise ValueError("a kit entry of zero has no relative error")
    return (ours - kit) / abs(kit) * 100


def cell_errors(result, kit_path):
    """Relative errors of every compared entry of one characterised cell, in percent."""
    kit = kit_arcs(kit_path, result["cell"])
    errors = []
    for entry in result["arcs"]:
        key = (entry["related"], entry["output"], entry.get("timing_type", "combinational"))
        if key not in kit:
            raise LibertyError(f"{kit_path} has no {key[2]} arc {key[0]} to {key[1]} for {result['cell']}")
        for quantity, slew, load, ours, kit_value in compare_arc(entry, kit[key]):
            # A zero kit entry has no relative error; it is left out of the median
            if kit_value != 0:
                errors.append((quantity, slew, load, ours, kit_value, error_percent(ours, kit_value)))
    if not errors:
        raise ValueError(f"{result['cell']}: no kit entry lies inside the characterised index")
    return errors


def median_error(errors):
    return statistics.median(abs(row[-1]) for row in errors)


def summary(errors):
    """Median of the absolute error, and of the signed error for each table."""
    by_table = {}
    for quantity, *_, error in errors:
        by_table.setdefault(quantity, []).append(error)
    return {
        "median_abs_pct": median_error(errors),
        "entries": len(errors),
        "signed_median_pct": {quantity: statistics.median(values) for quantity, values in by_table.items()},
    }
