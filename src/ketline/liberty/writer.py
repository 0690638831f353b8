# Liberty writer
import math
import os
import re
import tempfile
from pathlib import Path

from ketline.liberty.parse import LibertyError, Word

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_KINDS = ("rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge")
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
    "cell",
)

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


def _check_expression(text, pins, where, what):
    # Refuse names that are not pins: OpenSTA warns about them, and about the state names of flops
    unknown = sorted({name for name in _OPERAND.findall(text) if name not in pins})
    if unknown:
        _fail(where, f"{what} {text!r} names {', '.join(unknown)}, which are not input pins of the cell")


# Validation and layout
class _Writer:
    def __init__(self, library, path):
        self.library = library
        self.path = path
        self.lines = []
        self.templates = {}

    def emit(self, depth, text):
        self.lines.append(_INDENT * depth + text)

    def attribute(self, depth, name, text):
        self.emit(depth, f"{name} : {text} ;")

    def render(self):
        library = self.library
        where = f"{self.path}: library {library.name}"
        self.emit(0, f"library ({_quoted(library.name, where, 'library name')}) {{")
        self.comment(library.comment, where)
        voltage_names = self.header(library.header, where)
        self.conditions(library.operating_conditions, where)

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
        for (rows, columns), name in sorted(self.templates.items()):
            self.emit(1, f'lu_table_template ("{name}") {{')
            self.attribute(2, "variable_1", "input_net_transition")
            self.attribute(2, "variable_2", "total_output_net_capacitance")
            self.emit(2, f'index_1("{", ".join(str(i + 1) for i in range(rows))}");')
            self.emit(2, f'index_2("{", ".join(str(i + 1) for i in range(columns))}");')
            self.emit(1, "}")

    def cell(self, cell, voltage_names):
        where = f"{self.path}: cell {cell.name}"
        self.emit(1, f"cell ({_quoted(cell.name, where, 'cell name')}) {{")
        area = _finite(cell.area, where, "area")
        if area < 0:
            _fail(where, f"area is negative: {area}")
        self.attribute(2, "area", _number(area))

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

        # Signal pins
        directions = {}
        for pin in cell.pins:
            if pin.name in directions or pin.name in pg_names:
                _fail(f"{where} pin {pin.name}", "pin name appears twice")
            if pin.direction not in DIRECTIONS:
                _fail(f"{where} pin {pin.name}", f"unknown direction {pin.direction!r}")
            directions[pin.name] = pin.direction
        for pin in cell.pins:
            self.pin(pin, where, directions, pg_names)
        self.emit(1, "}")

    def pin(self, pin, cell_where, directions, pg_names):
        where = f"{cell_where} pin {pin.name}"
        self.emit(2, f"pin ({_quoted(pin.name, where, 'pin name')}) {{")
        self.attribute(3, "direction", _quoted(pin.direction, where, "direction"))
        inputs = _inputs(directions)
        if pin.function is not None:
            self.attribute(3, "function", _quoted(pin.function, where, "function"))
            _check_expression(pin.function, inputs, where, "function")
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
            self.arc(arc, where, directions)
        self.emit(2, "}")

    def arc(self, arc, pin_where, directions):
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
        missing = [kind for kind in ("cell_rise", "cell_fall") if kind not in arc.tables]
        if missing:
            _fail(where, f"the cell_rise/cell_fall pair is incomplete: no {', '.join(missing)}")

        # OpenSTA warns about a delay table that has no transition table beside it
        missing = [kind for kind in TRANSITION_KINDS if kind not in arc.tables]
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
                self.table(kind, arc.tables[kind], f"{where} {kind}")
        self.emit(3, "}")

    def table(self, kind, table, where):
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
        if kind in TRANSITION_KINDS and any(value < 0 for row in values for value in row):
            _fail(where, "negative transition")

        shape = (len(index_1), len(index_2))
        name = self.templates.setdefault(shape, f"delay_template_{shape[0]}x{shape[1]}")
        self.emit(4, f'{kind} ("{name}") {{')
        self.emit(5, f'index_1("{", ".join(_number(value) for value in index_1)}");')
        self.emit(5, f'index_2("{", ".join(_number(value) for value in index_2)}");')
        text = [f'"{", ".join(_number(value) for value in row)}"' for row in values]
        self.emit(5, "values(" + (", \\\n" + _INDENT * 6).join(text) + ");")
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
    path = Path(path)
    text = render_library(library, path)

    # Write beside the target and rename so that no partial file is left behind
    handle = tempfile.NamedTemporaryFile(
        "w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False
    )
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return path
