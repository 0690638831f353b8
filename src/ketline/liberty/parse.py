# Liberty reader
import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


class Word(str):
    """An unquoted value that is not a number, such as `top` in `default_wire_load_mode : top`."""


@dataclass(frozen=True)
class Statement:
    name: str
    value: object  # tuple of arguments for a complex attribute
    line: int
    complex: bool = False


@dataclass
class Group:
    kind: str
    args: tuple
    line: int = 0
    source: str = ""
    attributes: list = field(default_factory=list)  # (name, value)
    complex_attributes: list = field(default_factory=list)  # (name, args)
    groups: list = field(default_factory=list)
    statements: list = field(default_factory=list)  # every attribute of both kinds, in file order

    @property
    def name(self):
        return self.args[0] if self.args else None

    def attribute(self, name, default=None):
        # Let the last of repeated attributes win, as Liberty readers do
        for key, value in reversed(self.attributes):
            if key == name:
                return value
        return default

    def complex_attribute(self, name, default=None):
        for key, args in reversed(self.complex_attributes):
            if key == name:
                return args
        return default

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def subgroup(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None

    def where(self):
        return f"{self.source}:{self.line}"


_TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\n\f]+)
    |(?P<comment>/\*.*?\*/)
    |(?P<open_comment>/\*)
    |(?P<continuation>\\[ \t]*\r?\n)
    |(?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
    |(?P<open_string>")
    |(?P<punct>[{}():;,])
    |(?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
    |(?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
_SKIPPED = ("space", "comment", "continuation")


def _value(kind, text):
    if kind == "string":
        return re.sub(r"\\\r?\n", "", text[1:-1])
    if _NUMBER.match(text):
        return float(text)
    return Word(text)


class _CellReached(Exception):
    pass


class _Parser:
    def __init__(self, text, source, start=0, line=1, stop_at_cell=False):
        self.text = text
        self.source = source
        self.pos = start
        self.line = line
        self.stop_at_cell = stop_at_cell
        self.depth = 0
        self.ahead = None
        self.top = None
        self.reached_cell = False

    def fail(self, line, message):
        raise LibertyError(f"{self.source}:{line}: {message}")

    # Tokens
    def _scan(self):
        text = self.text
        while True:
            if self.pos >= len(text):
                return ("end", None, self.line)
            match = _TOKEN.match(text, self.pos)
            kind = match.lastgroup
            token = match.group()
            line = self.line
            self.pos = match.end()
            if kind in _SKIPPED or kind == "string":
                self.line += token.count("\n")
            if kind in _SKIPPED:
                continue
            if kind == "open_comment":
                self.fail(line, "comment is not closed")
            if kind == "open_string":
                self.fail(line, "string is not closed on its line")
            if kind == "bad":
                self.fail(line, f"unexpected character {token!r}")
            return (kind, token, line)

    def next(self):
        if self.ahead is not None:
            token, self.ahead = self.ahead, None
            return token
        return self._scan()

    def peek(self):
        if self.ahead is None:
            self.ahead = self._scan()
        return self.ahead

    def expect(self, punct, after):
        kind, token, line = self.next()
        if kind != "punct" or token != punct:
            found = "end of file" if kind == "end" else repr(token)
            self.fail(line, f"expected '{punct}' after {after}, found {found}")

    # Statements
    def arguments(self, name):
        args = []
        while True:
            kind, token, line = self.next()
            if kind == "punct" and token == ")" and not args:
                return tuple(args)
            if kind not in ("string", "word"):
                found = "end of file" if kind == "end" else repr(token)
                self.fail(line, f"cannot read the arguments of {name}: found {found}")
            args.append(_value(kind, token))
            kind, token, line = self.next()
            if kind == "punct" and token == ")":
                return tuple(args)
            if not (kind == "punct" and token == ","):
                found = "end of file" if kind == "end" else repr(token)
                self.fail(line, f"expected ',' or ')' in the arguments of {name}, found {found}")

    def body(self, group):
        while True:
            kind, token, line = self.next()
            if kind == "punct" and token == "}":
                return
            if kind == "end":
                self.fail(group.line, f"file ends inside the {group.kind} group opened here (unbalanced braces)")
            if kind != "word":
                self.fail(line, f"cannot read this line of the {group.kind} group: unexpected {token!r}")
            self.statement(group, token, line)

    def statement(self, parent, name, line):
        kind, token, _ = self.next()
        if kind == "punct" and token == ":":
            kind, token, value_line = self.next()
            if kind not in ("string", "word"):
                found = "end of file" if kind == "end" else repr(token)
                self.fail(value_line, f"attribute {name} has no value: found {found}")
            value = _value(kind, token)
            self.expect(";", f"the value of {name}")
            parent.attributes.append((name, value))
            parent.statements.append(Statement(name, value, line))
            return
        if not (kind == "punct" and token == "("):
            found = "end of file" if kind == "end" else repr(token)
            self.fail(line, f"cannot read the line starting {name}: expected ':' or '(', found {found}")
        args = self.arguments(name)
        kind, token, end_line = self.next()
        if kind == "punct" and token == ";":
            parent.complex_attributes.append((name, args))
            parent.statements.append(Statement(name, args, line, complex=True))
            return
        if kind == "punct" and token == "{":
            if self.stop_at_cell and name == "cell":
                if self.depth != 1:
                    self.fail(line, f"cell group opens inside the {parent.kind} group at line {parent.line} (unbalanced braces)")
                self.reached_cell = True
                raise _CellReached()
            group = Group(name, args, line, self.source)
            parent.groups.append(group)
            if self.depth == 0:
                self.top = group
            self.depth += 1
            self.body(group)
            self.depth -= 1
            return
        found = "end of file" if kind == "end" else repr(token)
        self.fail(end_line, f"expected ';' or '{{' after {name}(...), found {found}")

    def one_group(self):
        kind, token, line = self.next()
        if kind != "word":
            found = "end of file" if kind == "end" else repr(token)
            self.fail(line, f"expected a group, found {found}")
        holder = Group("file", (), line, self.source)
        self.statement(holder, token, line)
        if not holder.groups:
            self.fail(line, f"expected a group, found the attribute {token}")
        return holder.groups[0]

    def library(self):
        holder = Group("file", (), 1, self.source)
        kind, token, line = self.next()
        if kind == "end":
            self.fail(line, "the file is empty; no library group")
        if kind != "word" or token != "library":
            self.fail(line, f"the file must begin with a library group, found {token!r}")
        kind, token, _ = self.peek()
        if not (kind == "punct" and token == "("):
            self.fail(line, "the file must begin with a library group")
        try:
            self.statement(holder, "library", line)
        except _CellReached:
            return self.top
        if not holder.groups:
            self.fail(line, "library is an attribute, not a group")
        kind, token, line = self.next()
        if kind != "end":
            self.fail(line, f"text after the library group closes (unbalanced braces?): {token!r}")
        return holder.groups[0]


# Public readers
def parse_text(text, source="<text>"):
    return _Parser(text, str(source)).library()


def _decode(path, data):
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None


def _read(path, limit=-1):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read(limit)
            whole = limit < 0 or len(data) < limit or not handle.read(1)
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None

    # Cut a partial read at its last line end so that no token is split
    if not whole:
        data = data[: data.rfind(b"\n") + 1]
    return _decode(path, data), whole


@functools.lru_cache(maxsize=2)
def _whole_text(path, stamp):
    return _read(path)[0]


def _cached_text(path):
    # Keep the last kit files in memory, since cells are read one at a time; a changed file is read again
    try:
        status = os.stat(path)
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    return _whole_text(str(path), (status.st_mtime_ns, status.st_size, status.st_ino))


def read_library(path):
    text, _ = _read(path)
    return parse_text(text, path)


def read_header(path):
    """Parse the library group up to its first cell; the returned group holds no cells."""
    # Try the head of the file first and read further only when it holds no cell
    limit = 1 << 16
    while True:
        text, whole = _read(path, limit)
        parser = _Parser(text, str(path), stop_at_cell=True)
        try:
            library = parser.library()
        except LibertyError:
            if whole:
                raise
        else:
            if parser.reached_cell or whole:
                return library
        limit *= 4


def _find_cells(text, cell_name):
    # Search for the bare name, which is far faster than a regular expression over the file
    before = re.compile(r'(?<![\w.])cell\s*\(\s*"?\Z')
    after = re.compile(r'"?\s*\)\s*\{')
    starts = []
    position = text.find(cell_name)
    while position >= 0:
        end = position + len(cell_name)
        head = before.search(text, max(0, position - 80), position)
        tail = after.match(text, end)
        if head and tail and (text[position - 1] == '"') == text.startswith('"', end):
            if not _in_comment(text, head.start()):
                starts.append(head.start())
        position = text.find(cell_name, position + 1)
    return starts


def _in_comment(text, offset):
    return text.rfind("/*", 0, offset) > text.rfind("*/", 0, offset)


def read_cell(path, cell_name):
    """Find one cell group by text search and parse only that group."""
    text = _cached_text(path)
    source = str(path)

    # Find the cell
    starts = _find_cells(text, cell_name)
    if not starts:
        raise LibertyError(f"{source}: no cell {cell_name}")
    lines = [text.count("\n", 0, start) + 1 for start in starts]
    if len(starts) > 1:
        raise LibertyError(f"{source}: cell {cell_name} appears {len(starts)} times, at lines {lines}")

    # Parse the group up to its matching brace
    group = _Parser(text, source, starts[0], lines[0]).one_group()
    if group.kind != "cell" or group.name != cell_name:
        raise LibertyError(f"{source}:{lines[0]}: expected cell {cell_name}, read {group.kind} {group.name}")
    return group


# Tables
def _numbers(text, what, where):
    parts = [part.strip() for part in str(text).split(",")]
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        numbers = None
    if numbers is None or not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: {what} holds something that is not a finite number: {text!r}")
    return numbers


def table_values(group, library=None):
    """(index_1, index_2, values) as floats, values[i][j] at index_1[i] and index_2[j].

    A one-dimensional table gives index_2 == [] and one row, a scalar table [[value]] with no
    indexes. Indexes the table leaves out come from the library's template, if a library is given.
    """
    where = group.where()
    template = None
    if library is not None and group.name:
        template = library.subgroup("lu_table_template", group.name)

    def index(name):
        args = group.complex_attribute(name)
        if args is None and template is not None:
            args = template.complex_attribute(name)
        if args is None:
            return []
        if len(args) != 1:
            raise LibertyError(f"{where}: {name} of {group.kind} must hold one quoted list")
        return _numbers(args[0], name, where)

    index_1 = index("index_1")
    index_2 = index("index_2")
    rows = group.complex_attribute("values")
    if rows is None:
        raise LibertyError(f"{where}: {group.kind} has no values")
    values = [_numbers(row, "values", where) for row in rows]

    # Check the shape against the indexes
    if index_2:
        shape_ok = len(values) == len(index_1) and all(len(row) == len(index_2) for row in values)
    elif index_1:
        shape_ok = len(values) == 1 and len(values[0]) == len(index_1)
    else:
        shape_ok = len(values) == 1 and len(values[0]) == 1
    if not shape_ok:
        shape = "x".join(str(len(index)) for index in (index_1, index_2) if index) or "scalar"
        found = f"{len(values)} rows of {[len(row) for row in values]}"
        raise LibertyError(f"{where}: {group.kind} values do not fit its {shape} indexes: {found}")
    return index_1, index_2, values
