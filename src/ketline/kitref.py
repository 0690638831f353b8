# Comparison with the kit's tables
from .liberty.parse import LibertyError, read_cell, read_header, table_values

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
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


def error_percent(ours, kit):
    if kit == 0:
        raise ValueError("a kit entry of zero has no relative error")
    return (ours - kit) / abs(kit) * 100
