# hd library assembly
from pathlib import Path

from .. import kit, kitref
from . import model
from .header import kit_cell, kit_header
from .writer import write_library


def library_name(corner):
    return f"ketline_hd__{corner.name}"


def _arc(entry):
    tables = {
        quantity: model.Table(entry["index_1"], entry["index_2"], values)
        for quantity, values in entry["tables"].items()
    }
    return model.Arc(entry["related"], entry["sense"], entry.get("timing_type", "combinational"), tables=tables)


def _constraints_by_pin(result):
    """Constraint groups keyed by the pin that carries them, one group a timing type and related pin."""
    groups = {}
    for entry in result.get("constraints", []):
        key = (entry["constrained"], entry["related"], entry["timing_type"])
        group = groups.setdefault(key, model.Constraint(entry["related"], entry["timing_type"]))
        group.tables[entry["table"]] = model.Table(entry["index_1"], entry["index_2"], entry["values"])
    by_pin = {}
    for (pin, _, _), group in groups.items():
        by_pin.setdefault(pin, []).append(group)
    return by_pin


def worst_miss(result):
    """The largest table error off the grid among an arc's misses, as (ratio text, arc, quantity)."""
    worst = None
    for entry in result["arcs"]:
        for quantity, slew, load, table_value, measured in entry["misses"]:
            error = table_value - measured
            share = abs(error) / max(abs(measured) * 0.05, 0.002)
            if worst is None or share > worst[0]:
                worst = (share, f"{entry['related']}->{entry['output']} {entry.get('timing_type', 'combinational')}", quantity, slew, load, table_value, measured)
    return worst


def kit_comparison(corner, results, kit_entry=None):
    """Each cell's median error against the kit's tables, where the kit ships this corner."""
    kit_entry = kit_entry or kit.nearest_hd_liberty(corner)
    if not kit.kit_matches(corner, kit_entry):
        return {}
    # A tie cell has no table to compare
    return {result["cell"]: kitref.summary(kitref.cell_errors(result, kit_entry[0])) for result in results if result["arcs"]}


def leave_out_reason(result, comparison):
    """Why a cell stays out of the library, or None."""
    reasons = []
    miss = worst_miss(result)
    if miss is not None:
        share, arc, quantity, slew, load, table_value, measured = miss
        error = (table_value - measured) / abs(measured) * 100 if measured else float("inf")
        reasons.append(
            f"{arc} {quantity} misses between grid points by {error:+.1f}% "
            f"({table_value * 1000:.2f} ps against ngspice {measured * 1000:.2f} ps at slew {slew:g} ns, load {load:g} pF)"
        )
    if comparison and comparison["median_abs_pct"] > kitref.EXTRACTED_BOUND:
        signed = ", ".join(f"{quantity} {value:+.1f}%" for quantity, value in comparison["signed_median_pct"].items())
        reasons.append(
            f"median error against the kit's tables {comparison['median_abs_pct']:.1f}% "
            f"(bound {kitref.EXTRACTED_BOUND:g}%, {comparison['entries']} kit entries; signed medians {signed})"
        )
    return "; ".join(reasons) or None


def build_library(corner, results, kit_path=None, comparisons=None):
    """A Library of every cell that holds between grid points and near the kit; the rest are returned apart."""
    kit_path = kit_path or kit.nearest_hd_liberty(corner)[0]
    comparisons = comparisons or {}
    header = kit_header(kit_path, corner)
    cells = []
    left_out = []
    for result in sorted(results, key=lambda item: item["cell"]):
        reason = leave_out_reason(result, comparisons.get(result["cell"]))
        if reason is not None:
            left_out.append((result["cell"], reason))
            continue

        source = kit_cell(kit_path, result["cell"])
        arcs_by_output = {}
        for entry in result["arcs"]:
            arcs_by_output.setdefault(entry["output"], []).append(_arc(entry))
        constraints = _constraints_by_pin(result)

        pins = []
        for pin in source.pins:
            written = model.Pin(
                pin.name,
                pin.direction,
                function=pin.function,
                related_power_pin=pin.related_power_pin,
                related_ground_pin=pin.related_ground_pin,
                three_state=pin.three_state,
                clock=pin.clock,
            )
            # A three-state output's capacitance is measured with its driver off
            if pin.direction == "input" or pin.three_state:
                capacitance = result["capacitance"].get(pin.name)
                if capacitance is None:
                    raise ValueError(f"{result['cell']} at {corner.name}: pin {pin.name} has no measured capacitance")
                written.rise_capacitance = capacitance["rise"]
                written.fall_capacitance = capacitance["fall"]
                written.capacitance = (capacitance["rise"] + capacitance["fall"]) / 2
            written.arcs = arcs_by_output.get(pin.name, [])
            written.constraints = constraints.get(pin.name, [])
            pins.append(written)
        cells.append(model.Cell(result["cell"], source.area, pg_pins=source.pg_pins, pins=pins, ff=source.ff))

    library = model.Library(
        library_name(corner),
        header,
        model.OperatingConditions(corner.name, 1.0, corner.vdd, corner.temp),
        cells,
        comment=(
            f"Generated by ketline from its own ngspice runs at {corner.name} "
            f"({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C); header fields copied from {Path(kit_path).name}"
        ),
    )
    return library, left_out


def write(corner, results, folder, comparisons=None):
    if comparisons is None:
        comparisons = kit_comparison(corner, results)
    library, left_out = build_library(corner, results, comparisons=comparisons)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{library_name(corner)}.lib"
    # A library with no cell is not written, so that the corner is plainly absent
    if not library.cells:
        path.unlink(missing_ok=True)
        return None, library, left_out, comparisons
    write_library(library, path)
    return path, library, left_out, comparisons
