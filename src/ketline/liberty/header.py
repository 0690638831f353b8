# Kit header and cell pins
import math

from ketline.liberty import model
from ketline.liberty.parse import LibertyError, Word, read_cell, read_header

UNIT_FIELDS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
NUMBER_FIELDS = (
    "default_max_transition",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
REQUIRED_FIELDS = UNIT_FIELDS + NUMBER_FIELDS + ("capacitive_load_unit",)
OPTIONAL_FIELDS = ("technology",)
GROUND_NAMES = ("VGND", "VNB", "VSS")
CELL_FLAGS = ("pad_cell", "dont_use", "dont_touch")
FF_FIELDS = ("clocked_on", "next_state", "clear", "preset")
UNHANDLED_STATE_GROUPS = ("latch", "statetable", "ff_bank", "latch_bank")
VOLTAGE_TOLERANCE = 0.005


def is_ground(name):
    return name in GROUND_NAMES or "GND" in name or name.startswith("VSS")


def _check_voltage_map(args, corner, where):
    shape_ok = isinstance(args, tuple) and len(args) == 2
    if not shape_ok or not isinstance(args[0], str) or isinstance(args[0], Word) or not isinstance(args[1], float):
        raise LibertyError(f"{where}: voltage_map must be (\"NAME\", volts), found {args}")
    name, volts = args
    if is_ground(name):
        if volts != 0.0:
            raise LibertyError(f"{where}: voltage_map {name} is {volts} V but a ground must be 0 V")
        return

    # Hold the pad supplies to their own rails and every other supply to the core one
    if name in corner.supplies:
        expected, supply = corner.supplies[name], f"{name} supply"
    else:
        expected, supply = corner.vdd, "supply"
    if abs(volts - expected) > VOLTAGE_TOLERANCE + 1e-12:
        raise LibertyError(
            f"{where}: voltage_map {name} is {volts} V, more than {VOLTAGE_TOLERANCE * 1000:g} mV "
            f"from the {expected} V {supply} of corner {corner.name}"
        )


def _check_field(statement, where):
    name, value = statement.name, statement.value
    if name in UNIT_FIELDS:
        if statement.complex or not isinstance(value, str) or isinstance(value, Word):
            raise LibertyError(f"{where}: {name} must be a quoted string, found {value!r}")
    elif name in NUMBER_FIELDS:
        if statement.complex or not isinstance(value, float) or not math.isfinite(value):
            raise LibertyError(f"{where}: {name} must be a number, found {value!r}")
    elif name == "capacitive_load_unit":
        if not statement.complex or len(value) != 2 or not isinstance(value[0], float) or not isinstance(value[1], str):
            raise LibertyError(f"{where}: capacitive_load_unit must be (number, \"unit\"), found {value!r}")


def kit_header(path, corner):
    """Header attributes of a kit Liberty as (name, value) or (name, args), in the kit's order."""
    library = read_header(path)
    header = []
    seen = set()
    voltage_names = set()

    # Copy the wanted fields in file order
    for statement in library.statements:
        name = statement.name
        where = f"{library.source}:{statement.line}"
        if name == "voltage_map":
            _check_voltage_map(statement.value, corner, where)
            if statement.value[0] in voltage_names:
                raise LibertyError(f"{where}: voltage_map {statement.value[0]} appears twice")
            voltage_names.add(statement.value[0])
        elif name in REQUIRED_FIELDS or name in OPTIONAL_FIELDS:
            if name in seen:
                raise LibertyError(f"{where}: {name} appears twice in the kit header")
            _check_field(statement, where)
            seen.add(name)
        else:
            continue
        header.append((name, statement.value))

    # Check that nothing required is missing
    missing = [name for name in REQUIRED_FIELDS if name not in seen]
    if missing:
        raise LibertyError(f"{library.source}: kit header lacks {', '.join(missing)}")
    if not voltage_names:
        raise LibertyError(f"{library.source}: kit header has no voltage_map")
    return header


def _text(group, name):
    value = group.attribute(name)
    if value is None:
        return None
    if not isinstance(value, str):
        raise LibertyError(f"{group.where()}: {name} of {group.kind} {group.name} must be text, found {value!r}")
    return str(value)


def _flag(group, name):
    value = group.attribute(name)
    if value is None:
        return None
    if value in ("true", "false"):
        return value == "true"
    raise LibertyError(f"{group.where()}: {name} of {group.kind} {group.name} must be true or false, found {value!r}")


def _ff(cell, cell_name):
    for kind in UNHANDLED_STATE_GROUPS:
        for group in cell.subgroups(kind):
            raise LibertyError(f"{group.where()}: cell {cell_name} has a {kind} group, which ketline does not handle")
    groups = cell.subgroups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{groups[1].where()}: cell {cell_name} has {len(groups)} ff groups; ketline handles one")
    group = groups[0]
    where = group.where()

    if len(group.args) != 2 or not all(isinstance(arg, str) and arg for arg in group.args):
        raise LibertyError(f"{where}: ff of {cell_name} must name two states, found {group.args!r}")

    # Refuse what the ff dict cannot carry, such as clear_preset_var1, rather than drop it
    names = [statement.name for statement in group.statements]
    unknown = [name for name in names if name not in FF_FIELDS]
    if unknown or group.groups:
        found = ", ".join(unknown + [f"a {sub.kind} group" for sub in group.groups])
        raise LibertyError(f"{where}: ff of {cell_name} has {found}, which ketline does not handle")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"{where}: ff of {cell_name} gives {', '.join(repeated)} more than once")

    ff = {"names": tuple(str(arg) for arg in group.args)}
    for name in FF_FIELDS:
        text = _text(group, name)
        if text is not None:
            ff[name] = text
    missing = [name for name in ("clocked_on", "next_state") if name not in ff]
    if missing:
        raise LibertyError(f"{where}: ff of {cell_name} has no {', '.join(missing)}")
    return ff


def _pin(group, cell_name, bus=None):
    # Let a bus member take what its bus gives and it leaves out, as Liberty does
    def inherited(name):
        value = _text(group, name)
        return getattr(bus, name) if value is None and bus is not None else value

    direction = inherited("direction")
    if not direction:
        raise LibertyError(f"{group.where()}: pin {group.name} of {cell_name} has no direction")
    return model.Pin(
        name=str(group.name),
        direction=direction,
        function=_text(group, "function"),
        related_power_pin=inherited("related_power_pin"),
        related_ground_pin=inherited("related_ground_pin"),
        three_state=_text(group, "three_state"),
        clock=_flag(group, "clock"),
        is_pad=_flag(group, "is_pad"),
    )


def _whole_number(group, name):
    value = group.attribute(name)
    if not isinstance(value, float) or not value.is_integer():
        raise LibertyError(f"{group.where()}: {name} of type {group.name} must be a whole number, found {value!r}")
    return int(value)


def _bus_type(group):
    where = group.where()
    for name, expected in (("base_type", "array"), ("data_type", "bit")):
        if _text(group, name) != expected:
            raise LibertyError(f"{where}: type {group.name} must have {name} {expected}, found {group.attribute(name)!r}")
    bit_from = _whole_number(group, "bit_from")
    bit_to = _whole_number(group, "bit_to")
    downto = _flag(group, "downto")
    if downto is None:
        downto = bit_from > bit_to
    bus_type = model.BusType(str(group.name), _whole_number(group, "bit_width"), bit_from, bit_to, downto)
    problem = model.bus_type_problem(bus_type)
    if problem:
        raise LibertyError(f"{where}: {problem}")
    return bus_type


def _bus_types(path, cell):
    # Let a type in the cell win over the library's; a library type declared after the first cell is not seen
    types = {}
    for group in read_header(path).subgroups("type") + cell.subgroups("type"):
        types[str(group.name)] = group
    return types


def _buses(path, cell, cell_name):
    groups = cell.subgroups("bus")
    if not groups:
        return []
    types = _bus_types(path, cell)
    buses = []
    for group in groups:
        where = group.where()
        type_name = _text(group, "bus_type")
        if type_name not in types:
            raise LibertyError(
                f"{where}: bus {group.name} of {cell_name} has type {type_name!r}, which the library does not declare"
            )
        direction = _text(group, "direction")
        if not direction:
            raise LibertyError(f"{where}: bus {group.name} of {cell_name} has no direction")
        bus = model.Bus(
            str(group.name),
            _bus_type(types[type_name]),
            direction,
            related_power_pin=_text(group, "related_power_pin"),
            related_ground_pin=_text(group, "related_ground_pin"),
        )
        bus.pins = [_pin(member, cell_name, bus) for member in group.subgroups("pin")]
        problem = model.bus_problem(bus)
        if problem:
            raise LibertyError(f"{where}: {problem}")
        buses.append(bus)
    return buses


def kit_cell(path, cell_name):
    """The kit's definition of a cell without any of its numbers except the area."""
    cell = read_cell(path, cell_name)
    area = cell.attribute("area")
    if not isinstance(area, float) or not math.isfinite(area) or area < 0:
        raise LibertyError(f"{cell.where()}: cell {cell_name} has no usable area: {area!r}")
    ff = _ff(cell, cell_name)

    # Take the supply pins
    pg_pins = []
    for group in cell.subgroups("pg_pin"):
        pg_type = _text(group, "pg_type")
        voltage_name = _text(group, "voltage_name")
        if not pg_type or not voltage_name:
            raise LibertyError(f"{group.where()}: pg_pin {group.name} of {cell_name} lacks pg_type or voltage_name")
        pg_pins.append(model.PgPin(str(group.name), pg_type, voltage_name))

    # Take the signal pins and buses, leaving out timing, power and capacitance
    pins = [_pin(group, cell_name) for group in cell.subgroups("pin")]
    buses = _buses(path, cell, cell_name)
    if not pins and not buses:
        raise LibertyError(f"{cell.where()}: cell {cell_name} has no pin groups")
    flags = {name: _flag(cell, name) for name in CELL_FLAGS}
    return model.Cell(cell_name, area, pg_pins=pg_pins, pins=pins, ff=ff, buses=buses, **flags)


def _copied(name):
    return name in REQUIRED_FIELDS or name in OPTIONAL_FIELDS or name == "voltage_map"


def _key(name, value):
    return (name, value[0]) if name == "voltage_map" and value else (name,)


def _same(first, second):
    if isinstance(first, tuple) or isinstance(second, tuple):
        return (
            isinstance(first, tuple)
            and isinstance(second, tuple)
            and len(first) == len(second)
            and all(_same(a, b) for a, b in zip(first, second))
        )
    return type(first) is type(second) and first == second


def header_differences(written_path, kit_path, corner):
    """Compare the copied header fields of a written library with the kit's; an empty list means equal."""
    expected = kit_header(kit_path, corner)
    written = read_header(written_path)
    found = [(statement.name, statement.value) for statement in written.statements if _copied(statement.name)]
    expected_map = {_key(*entry): entry[1] for entry in expected}
    found_map = {}
    differences = []

    # Match fields by name, and voltage maps by supply name
    for name, value in found:
        key = _key(name, value)
        if key in found_map:
            differences.append(f"{' '.join(map(str, key))} appears twice in {written_path}")
        found_map[key] = value
    for key, value in expected_map.items():
        label = " ".join(map(str, key))
        if key not in found_map:
            differences.append(f"{label} is missing from {written_path}")
        elif not _same(found_map[key], value):
            differences.append(f"{label} is {found_map[key]!r} in {written_path} but {value!r} in {kit_path}")
    for key in found_map:
        if key not in expected_map:
            differences.append(f"{' '.join(map(str, key))} is in {written_path} but not in {kit_path}")

    # Check the order once the contents agree
    if not differences and [_key(*entry) for entry in found] != [_key(*entry) for entry in expected]:
        differences.append(f"the header fields of {written_path} are not in the order of {kit_path}")
    return differences
