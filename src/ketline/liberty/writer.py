# Liberty writer
import math
import re
from pathlib import Path

from ketline.files import replace_text
from ketline.liberty import model
from ketline.liberty.parse import LibertyError, Word

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_KINDS = ("rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = (
    "combinational",
    "three_state_enable",
    "three_state_disable",
    "rising_edge",
    "falling_edge",
    "clear",
    "preset",
)

# A clear drives its output only low and a preset only high
ONE_EDGE_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}

CONSTRAINT_TYPES = (
    "setup_rising",
    "hold_rising",
    "recovery_rising",
    "removal_rising",
    "setup_falling",
    "hold_falling",
    "min_pulse_width",
)
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
FF_FIELDS = ("clocked_on", "next_state", "clear", "preset")
DIRECTIONS = ("input", "output", "inout", "internal")
PG_TYPES = (
    "primary_power",
    "primary_ground",
    "backup_power",
    "backup_ground",
    "internal_power",
    "internal_ground",
    "nwell",
    "pwell",
    "deepnwell",
    "deeppwell",
)

# The writer makes these from the operating conditions and the tables
WRITTEN_HEADER = (
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "operating_conditions",
    "default_operating_conditions",
    "lu_table_template",
    "type",
    "cell",
)
CELL_FLAGS = ("dont_use", "dont_touch", "pad_cell")

# Refuse default_fanout_load, which the project leaves out of every library it writes
REFUSED_HEADER = ("default_fanout_load",)

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_OPERAND = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")
_INDENT = "    "


# Values
def _fail(where, message):
    raise LibertyError(f"{where}: {message}")


def _finite(value, where, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        _fail(where, f"{what} is not a number: {value!r}")
    if isinstance(value, bool) or not math.isfinite(number):
        _fail(where, f"{what} is not a finite number: {value!r}")
    return number


def _number(value):
    return f"{value:.10g}"


def _exact(value):
    # Header numbers keep every digit so that they read back equal to the kit's
    return repr(float(value))


def _quoted(text, where, what):
    if not isinstance(text, str) or not text or any(mark in text for mark in '"\\\n'):
        _fail(where, f"{what} must be non-empty text without quotes, backslashes or line ends: {text!r}")
    return f'"{text}"'


def _header_value(value, where, name):
    if isinstance(value, Word):
        if not re.fullmatch(r"[^\s{}():;,\"\\]+", value):
            _fail(where, f"header {name} has an unwritable bare word {value!r}")
        return str(value)
    if isinstance(value, str):
        return _quoted(value, where, f"header {name}")
    return _exact(_finite(value, where, f"header {name}"))


def _inputs(directions):
    return {name for name, direction in directions.items() if direction in ("input", "inout")}


def _outputs(directions):
    return {name for name, direction in directions.items() if direction in ("output", "inout")}


def _check_expression(text, pins, where, what):
    # Refuse names that are not pins: OpenSTA warns about them, and about flop state names outside an ff group
    unknown = sorted({name for name in _OPERAND.findall(text) if name not in pins})
    if unknown:
        _fail(where, f"{what} {text!r} names {', '.join(unknown)}, which are not input pins of the cell")


def _template(family, shape):
    return f"{family}_template_{'x'.join(str(size) for size in shape)}"


# Validation and layout
class _Writer:
    def __init__(self, library, path):
        self.library = library
        self.path = path
        self.lines = []
        self.templates = {}
        self.bus_types = {}
        # Member pins of a bus sit one level deeper than the cell's own pins
        self.nesting = 0

    def emit(self, depth, text):
        self.lines.append(_INDENT * (depth + self.nesting) + text)

    def flag(self, depth, name, value, where):
        if value is None:
            return
        if not isinstance(value, bool):
            _fail(where, f"{name} must be True, False or None, found {value!r}")
        self.attribute(depth, name, "true" if value else "false")

    def attribute(self, depth, name, text):
        self.emit(depth, f"{name} : {text} ;")

    def render(self):
        library = self.library
        where = f"{self.path}: library {library.name}"
        self.emit(0, f"library ({_quoted(library.name, where, 'library name')}) {{")
        self.comment(library.comment, where)
        voltage_names = self.header(library.header, where)
        self.conditions(library.operating_conditions, where)
        self.declare_bus_types(library.bus_types, where)

        # Lay out every cell first so that the templates are known
        body = self.lines
        self.lines = []
        names = set()
        for cell in library.cells:
            if cell.name in names:
                _fail(where, f"cell {cell.name} appears twice")
            names.add(cell.name)
            self.cell(cell, voltage_names)
        cells = self.lines
        self.lines = body
        self.template_groups()
        self.type_groups()
        self.lines.extend(cells)
        self.emit(0, "}")
        return "\n".join(self.lines) + "\n"

    def comment(self, comment, where):
        if comment is None:
            return
        if not isinstance(comment, str) or "*/" in comment or "/*" in comment:
            _fail(where, f"comment must be text without comment marks: {comment!r}")
        text = comment.strip("\n").split("\n")
        if len(text) == 1:
            self.emit(1, f"/* {text[0]} */")
            return
        self.emit(1, "/*")
        for line in text:
            self.emit(1, f" * {line}".rstrip())
        self.emit(1, " */")

    def header(self, header, where):
        voltage_names = set()
        for entry in header:
            if not isinstance(entry, tuple) or len(entry) != 2:
                _fail(where, f"header entries must be (name, value) pairs, found {entry!r}")
            name, value = entry
            if not isinstance(name, str) or not _NAME.match(name):
                _fail(where, f"header name {name!r} is not a Liberty identifier")
            if name in WRITTEN_HEADER:
                _fail(where, f"header must not carry {name}; the writer makes it from the library's own data")
            if name in REFUSED_HEADER:
                _fail(where, f"header must not carry {name}")
            if isinstance(value, tuple):
                args = ", ".join(_header_value(arg, where, name) for arg in value)
                self.emit(1, f"{name}({args});")
                if name == "voltage_map" and value:
                    voltage_names.add(value[0])
            else:
                self.attribute(1, name, _header_value(value, where, name))
        return voltage_names

    def conditions(self, conditions, where):
        if conditions is None:
            _fail(where, "library has no operating conditions")
        name = _quoted(conditions.name, where, "operating conditions name")
        process = _finite(conditions.process, where, "process")
        temperature = _finite(conditions.temperature, where, "temperature")
        voltage = _finite(conditions.voltage, where, "voltage")
        if voltage <= 0:
            _fail(where, f"operating voltage must be positive, found {voltage}")
        self.attribute(1, "nom_process", _exact(process))
        self.attribute(1, "nom_temperature", _exact(temperature))
        self.attribute(1, "nom_voltage", _exact(voltage))
        self.emit(1, f"operating_conditions ({name}) {{")
        self.attribute(2, "process", _exact(process))
        self.attribute(2, "temperature", _exact(temperature))
        self.attribute(2, "voltage", _exact(voltage))
        self.emit(1, "}")
        self.attribute(1, "default_operating_conditions", name)

    def template_groups(self):
        variables = {
            "delay": ("input_net_transition", "total_output_net_capacitance"),
            "constraint": ("related_pin_transition", "constrained_pin_transition"),
        }
        for (family, shape), name in sorted(self.templates.items()):
            self.emit(1, f'lu_table_template ("{name}") {{')
            for position in range(len(shape)):
                self.attribute(2, f"variable_{position + 1}", variables[family][position])
            for position, size in enumerate(shape):
                self.emit(2, f'index_{position + 1}("{", ".join(str(i + 1) for i in range(size))}");')
            self.emit(1, "}")

    def declare_bus_types(self, bus_types, where):
        for bus_type in bus_types:
            if not isinstance(bus_type, model.BusType):
                _fail(where, f"bus types must be model.BusType, found {bus_type!r}")
            type_where = f"{where} type {bus_type.name}"
            if not isinstance(bus_type.name, str) or not _NAME.match(bus_type.name):
                _fail(type_where, f"type name {bus_type.name!r} is not a Liberty identifier")
            if bus_type.name in self.bus_types:
                _fail(type_where, "type appears twice")
            problem = model.bus_type_problem(bus_type)
            if problem:
                _fail(type_where, problem)
            self.bus_types[bus_type.name] = bus_type

    def type_groups(self):
        for bus_type in self.bus_types.values():
            self.emit(1, f"type ({bus_type.name}) {{")
            self.attribute(2, "base_type", "array")
            self.attribute(2, "data_type", "bit")
            self.attribute(2, "bit_width", str(bus_type.bit_width))
            self.attribute(2, "bit_from", str(bus_type.bit_from))
            self.attribute(2, "bit_to", str(bus_type.bit_to))
            self.attribute(2, "downto", "true" if bus_type.downto else "false")
            self.emit(1, "}")

    def cell(self, cell, voltage_names):
        where = f"{self.path}: cell {cell.name}"
        self.emit(1, f"cell ({_quoted(cell.name, where, 'cell name')}) {{")
        area = _finite(cell.area, where, "area")
        if area < 0:
            _fail(where, f"area is negative: {area}")
        self.attribute(2, "area", _number(area))
        for name in CELL_FLAGS:
            self.flag(2, name, getattr(cell, name), where)

        # Supply pins
        pg_names = set()
        for pg_pin in cell.pg_pins:
            pin_where = f"{where} pg_pin {pg_pin.name}"
            if pg_pin.name in pg_names:
                _fail(pin_where, "pg_pin appears twice")
            pg_names.add(pg_pin.name)
            if pg_pin.pg_type not in PG_TYPES:
                _fail(pin_where, f"unknown pg_type {pg_pin.pg_type!r}")
            if pg_pin.voltage_name not in voltage_names:
                _fail(pin_where, f"voltage_name {pg_pin.voltage_name!r} has no voltage_map in the header")
            self.emit(2, f"pg_pin ({_quoted(pg_pin.name, pin_where, 'pg_pin name')}) {{")
            self.attribute(3, "pg_type", _quoted(pg_pin.pg_type, pin_where, "pg_type"))
            self.attribute(3, "voltage_name", _quoted(pg_pin.voltage_name, pin_where, "voltage_name"))
            self.emit(2, "}")

        # Signal pins, with the members of every bus among them
        directions = {}
        bus_names = self.check_buses(cell.buses, where, pg_names)
        members = [pin for bus in cell.buses for pin in bus.pins]
        for pin in members + cell.pins:
            if pin.name in directions or pin.name in pg_names or pin.name in bus_names:
                _fail(f"{where} pin {pin.name}", "pin name appears twice")
            if pin.direction not in DIRECTIONS:
                _fail(f"{where} pin {pin.name}", f"unknown direction {pin.direction!r}")
            directions[pin.name] = pin.direction
        states = self.ff(cell.ff, where, directions, pg_names)
        for bus in cell.buses:
            self.bus(bus, where, directions, pg_names, cell.ff, states)
        for pin in cell.pins:
            self.pin(pin, where, directions, pg_names, cell.ff, states)
        self.emit(1, "}")

    def check_buses(self, buses, cell_where, pg_names):
        names = set()
        for bus in buses:
            if not isinstance(bus, model.Bus):
                _fail(cell_where, f"buses must be model.Bus, found {bus!r}")
            where = f"{cell_where} bus {bus.name}"
            if not isinstance(bus.name, str) or not _NAME.match(bus.name):
                _fail(where, f"bus name {bus.name!r} is not a Liberty identifier")
            if bus.name in names or bus.name in pg_names:
                _fail(where, "bus name appears twice")
            names.add(bus.name)

            # Hold the bus to a type the library declares, and its members to that type's bits
            bus_type = bus.bus_type
            if not isinstance(bus_type, model.BusType):
                _fail(where, f"bus_type must be a model.BusType, found {bus_type!r}")
            declared = self.bus_types.get(bus_type.name)
            if declared is None:
                _fail(where, f"type {bus_type.name} is not declared in the library")
            if declared != bus_type:
                _fail(where, f"type {bus_type.name} differs from the library's: {bus_type} against {declared}")
            problem = model.bus_problem(bus)
            if problem:
                _fail(where, problem)
            if bus.direction not in DIRECTIONS:
                _fail(where, f"unknown direction {bus.direction!r}")
            for pin in bus.pins:
                if pin.direction != bus.direction:
                    _fail(f"{where} pin {pin.name}", f"direction {pin.direction} differs from the bus's {bus.direction}")
        return names

    def bus(self, bus, cell_where, directions, pg_names, ff, states):
        where = f"{cell_where} bus {bus.name}"
        self.emit(2, f"bus ({bus.name}) {{")
        self.attribute(3, "bus_type", bus.bus_type.name)
        self.attribute(3, "direction", _quoted(bus.direction, where, "direction"))
        for name in ("related_power_pin", "related_ground_pin"):
            value = getattr(bus, name)
            if value is None:
                continue
            if value not in pg_names:
                _fail(where, f"{name} {value!r} is not a pg_pin of the cell")
            self.attribute(3, name, _quoted(value, where, name))
        self.nesting += 1
        try:
            for pin in bus.pins:
                self.pin(pin, where, directions, pg_names, ff, states)
        finally:
            self.nesting -= 1
        self.emit(2, "}")

    def ff(self, ff, cell_where, directions, pg_names):
        if ff is None:
            return set()
        where = f"{cell_where} ff"
        if not isinstance(ff, dict):
            _fail(where, f"ff must be a dict, found {ff!r}")
        unknown = sorted(set(ff) - {"names", *FF_FIELDS})
        if unknown:
            _fail(where, f"unknown ff fields {unknown}")

        # Check the state names
        names = ff.get("names")
        if not isinstance(names, (tuple, list)) or len(names) != 2:
            _fail(where, f"names must be two state names, found {names!r}")
        for name in names:
            if not isinstance(name, str) or not _NAME.match(name):
                _fail(where, f"state name {name!r} is not a Liberty identifier")
            if name in directions or name in pg_names:
                _fail(where, f"state name {name} is also a pin of the cell")
        if names[0] == names[1]:
            _fail(where, f"the two state names are both {names[0]}")

        # Check the expressions; only next_state may read the state back
        inputs = _inputs(directions)
        for key in ("clocked_on", "next_state"):
            if ff.get(key) is None:
                _fail(where, f"ff has no {key}")
        self.emit(2, f'ff ("{names[0]}", "{names[1]}") {{')
        for key in FF_FIELDS:
            text = ff.get(key)
            if text is None:
                continue
            allowed = inputs | set(names) if key == "next_state" else inputs
            self.attribute(3, key, _quoted(text, where, key))
            _check_expression(text, allowed, where, key)
        self.emit(2, "}")
        return set(names)

    def pin(self, pin, cell_where, directions, pg_names, ff, states):
        where = f"{cell_where} pin {pin.name}"
        self.emit(2, f"pin ({_quoted(pin.name, where, 'pin name')}) {{")
        self.attribute(3, "direction", _quoted(pin.direction, where, "direction"))
        inputs = _inputs(directions)
        if pin.clock is not None:
            if not isinstance(pin.clock, bool):
                _fail(where, f"clock must be True, False or None, found {pin.clock!r}")
            if pin.direction not in ("input", "inout"):
                _fail(where, "clock on a pin that is not an input")
            self.attribute(3, "clock", "true" if pin.clock else "false")
        if pin.function is not None:
            self.attribute(3, "function", _quoted(pin.function, where, "function"))
            _check_expression(pin.function, inputs | states, where, "function")
        self.flag(3, "is_pad", pin.is_pad, where)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, name)
            if value is None:
                continue
            value = _finite(value, where, name)
            if value < 0:
                _fail(where, f"{name} is negative: {value}")
            self.attribute(3, name, _number(value))
        for name in ("related_power_pin", "related_ground_pin"):
            value = getattr(pin, name)
            if value is None:
                continue
            if value not in pg_names:
                _fail(where, f"{name} {value!r} is not a pg_pin of the cell")
            self.attribute(3, name, _quoted(value, where, name))
        if pin.three_state is not None:
            if pin.direction not in ("output", "inout"):
                _fail(where, "three_state on a pin that is not an output")
            self.attribute(3, "three_state", _quoted(pin.three_state, where, "three_state"))
            _check_expression(pin.three_state, inputs, where, "three_state")
        if pin.arcs and pin.direction not in ("output", "inout"):
            _fail(where, f"timing arcs on a pin of direction {pin.direction}")
        for arc in pin.arcs:
            self.arc(arc, where, directions, ff)
        if pin.constraints and pin.direction not in ("input", "inout"):
            _fail(where, f"constraints on a pin of direction {pin.direction}")
        for constraint in pin.constraints:
            self.constraint(constraint, pin.name, where, directions)
        self.emit(2, "}")

    def arc(self, arc, pin_where, directions, ff):
        where = f"{pin_where} arc from {arc.related_pin}"
        if arc.related_pin not in _inputs(directions):
            _fail(where, f"related_pin {arc.related_pin!r} is not an input pin of the cell")
        if arc.timing_sense not in TIMING_SENSES:
            _fail(where, f"unknown timing_sense {arc.timing_sense!r}")
        if arc.timing_type not in TIMING_TYPES:
            _fail(where, f"timing_type {arc.timing_type!r} is not a delay arc this writer handles")
        unknown = sorted(set(arc.tables) - set(TABLE_KINDS))
        if unknown:
            _fail(where, f"unknown tables {unknown}")

        # Check the delay tables that the timing type calls for
        if arc.timing_type in ONE_EDGE_TABLES:
            delay, transition = ONE_EDGE_TABLES[arc.timing_type]
            extra = [kind for kind in TABLE_KINDS if kind in arc.tables and kind not in (delay, transition)]
            if extra:
                _fail(where, f"a {arc.timing_type} arc carries only {delay} and {transition}, not {', '.join(extra)}")
            if delay not in arc.tables:
                _fail(where, f"a {arc.timing_type} arc needs {delay}")
            if not ff or not ff.get(arc.timing_type):
                _fail(where, f"a {arc.timing_type} arc needs an ff group with a {arc.timing_type} expression")
        else:
            missing = [kind for kind in ("cell_rise", "cell_fall") if kind not in arc.tables]
            if missing:
                _fail(where, f"the cell_rise/cell_fall pair is incomplete: no {', '.join(missing)}")

        # OpenSTA warns about a delay table that has no transition table beside it, three_state_disable too
        beside = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
        missing = [beside[kind] for kind in beside if kind in arc.tables and beside[kind] not in arc.tables]
        if missing:
            _fail(where, f"no {', '.join(missing)} beside the delay tables")

        self.emit(3, "timing () {")
        self.attribute(4, "related_pin", _quoted(arc.related_pin, where, "related_pin"))
        self.attribute(4, "timing_sense", _quoted(arc.timing_sense, where, "timing_sense"))
        self.attribute(4, "timing_type", _quoted(arc.timing_type, where, "timing_type"))
        if arc.when is not None:
            self.attribute(4, "when", _quoted(arc.when, where, "when"))
            _check_expression(arc.when, _inputs(directions), where, "when")
        if arc.sdf_cond is not None:
            self.attribute(4, "sdf_cond", _quoted(arc.sdf_cond, where, "sdf_cond"))
        for kind in TABLE_KINDS:
            if kind in arc.tables:
                where_table = f"{where} {kind}"
                self.table(kind, where_table, "delay", self.grid(arc.tables[kind], where_table))
        self.emit(3, "}")

    def constraint(self, constraint, pin_name, pin_where, directions):
        timing_type = constraint.timing_type
        where = f"{pin_where} {timing_type} from {constraint.related_pin}"
        if timing_type not in CONSTRAINT_TYPES:
            _fail(where, f"timing_type {timing_type!r} is not a constraint this writer handles")
        if constraint.related_pin not in _inputs(directions):
            _fail(where, f"related_pin {constraint.related_pin!r} is not an input pin of the cell")

        # Relate a pulse width to its own pin, as the kit does, and any other check to another pin
        if timing_type == "min_pulse_width" and constraint.related_pin != pin_name:
            _fail(where, f"a min_pulse_width must relate to its own pin {pin_name}, not {constraint.related_pin}")
        if timing_type != "min_pulse_width" and constraint.related_pin == pin_name:
            _fail(where, f"a {timing_type} check relates {pin_name} to itself")
        output = constraint.related_output_pin
        if output is not None and output not in _outputs(directions):
            _fail(where, f"related_output_pin {output!r} is not an output pin of the cell")

        unknown = sorted(set(constraint.tables) - set(CONSTRAINT_KINDS))
        if unknown:
            _fail(where, f"unknown constraint tables {unknown}")
        if not constraint.tables:
            _fail(where, "no rise_constraint or fall_constraint table")

        self.emit(3, "timing () {")
        self.attribute(4, "related_pin", _quoted(constraint.related_pin, where, "related_pin"))
        if output is not None:
            self.attribute(4, "related_output_pin", _quoted(output, where, "related_output_pin"))
        self.attribute(4, "timing_type", _quoted(timing_type, where, "timing_type"))
        for kind in CONSTRAINT_KINDS:
            if kind not in constraint.tables:
                continue
            table = constraint.tables[kind]
            where_table = f"{where} {kind}"
            if timing_type == "min_pulse_width":
                layout = self.line(table, where_table)
            else:
                layout = self.grid(table, where_table)
            self.table(kind, where_table, "constraint", layout)
        self.emit(3, "}")

    def grid(self, table, where):
        """Check a two-dimensional table and give (indexes, rows)."""
        index_1 = self.index(table.index_1, where, "index_1")
        index_2 = self.index(table.index_2, where, "index_2")
        try:
            rows = [list(row) for row in table.values]
        except TypeError:
            _fail(where, "values must be a list of rows")
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            found = f"{len(rows)} rows of {sorted({len(row) for row in rows})}"
            _fail(where, f"values shape does not match the {len(index_1)}x{len(index_2)} indexes: {found}")
        values = [[_finite(value, where, "a value") for value in row] for row in rows]
        return (index_1, index_2), values

    def line(self, table, where):
        """Check a one-dimensional table and give (indexes, [row])."""
        index_1 = self.index(table.index_1, where, "index_1")
        if table.index_2 is not None and (not isinstance(table.index_2, (list, tuple)) or table.index_2):
            _fail(where, f"a one-dimensional table has no index_2, found {table.index_2!r}")
        try:
            values = list(table.values)
        except TypeError:
            _fail(where, "values must be a flat list of numbers")
        if any(isinstance(value, (list, tuple)) for value in values):
            _fail(where, "values of a one-dimensional table must be a flat list, found rows")
        if len(values) != len(index_1):
            _fail(where, f"values shape does not match the {len(index_1)} points of index_1: {len(values)} values")
        values = [_finite(value, where, "a value") for value in values]
        return (index_1,), [values]

    def table(self, kind, where, family, layout):
        indexes, values = layout
        if kind in TRANSITION_KINDS and any(value < 0 for row in values for value in row):
            _fail(where, "negative transition")
        if family == "constraint" and len(indexes) == 1 and any(value <= 0 for value in values[0]):
            _fail(where, f"a pulse width must be positive, found {min(values[0])}")

        shape = tuple(len(index) for index in indexes)
        name = self.templates.setdefault((family, shape), _template(family, shape))
        self.emit(4, f'{kind} ("{name}") {{')
        for position, index in enumerate(indexes):
            self.emit(5, f'index_{position + 1}("{", ".join(_number(value) for value in index)}");')
        text = [f'"{", ".join(_number(value) for value in row)}"' for row in values]
        self.emit(5, "values(" + (", \\\n" + _INDENT * (6 + self.nesting)).join(text) + ");")
        self.emit(4, "}")

    def index(self, index, where, what):
        try:
            values = [_finite(value, where, what) for value in index]
        except TypeError:
            _fail(where, f"{what} must be a list of numbers")
        if not values:
            _fail(where, f"{what} is empty")
        if values[0] < 0:
            _fail(where, f"{what} starts below zero: {values[0]}")

        # Compare the numbers as written, since two points closer than ten digits would print alike
        written = [float(_number(value)) for value in values]
        for position in range(1, len(values)):
            if not written[position] > written[position - 1]:
                before, after = values[position - 1], values[position]
                _fail(where, f"{what} is not strictly increasing: {before} then {after}")
        return values


def render_library(library, path="<library>"):
    return _Writer(library, path).render()


def write_library(library, path):
    """Write a Liberty file, replacing any old one only once the whole library is laid out."""
    return replace_text(path, render_library(library, path))
