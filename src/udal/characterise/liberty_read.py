# Liberty reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
# The tables each timing type must hold, and those it may hold
TABLES_OF_TYPE = {
    "combinational": (TIMING_TABLES, ()),
    "rising_edge": (TIMING_TABLES, ()),
    "clear": (("cell_fall", "fall_transition"), ()),
    "preset": (("cell_rise", "rise_transition"), ()),
    "three_state_enable": (TIMING_TABLES, ()),
    "three_state_disable": (TIMING_TABLES, ()),
    **{kind: ((), CONSTRAINT_TABLES) for kind in CONSTRAINT_TYPES},
}

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?!/\*)[^\s(){}:;,"\\]+)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class LibertyError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    """One Liberty group: its simple and complex attributes and the groups inside it."""

    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, row, column=None):
        """Value at index_1[row] and index_2[column], or at index_1[row] of a one-row table."""
        if not self.index_2:
            return self.values[0][row]
        return self.values[row][column]


@dataclass
class Timing:
    """A timing group; a clear arc has only its fall tables, a constraint only its constraint tables."""
    related_pin: str
    timing_sense: str
    when: str
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    timing_type: str = "combinational"
    rise_constraint: Table = None
    fall_constraint: Table = None


@dataclass
class InternalPower:
    """Internal energy tables; a table given as the scalar 0 is None."""
    related_pin: str
    when: str
    rise_power: Table
    fall_power: Table


@dataclass
class Flop:
    name: str
    clocked_on: str
    next_state: str
    clear: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    timings: list = field(default_factory=list)
    internal_powers: list = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakages: list
    pins: dict
    flop: Flop = None

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


@dataclass
class Library:
    name: str
    path: str
    attributes: dict
    cell: Cell
    tree: Group

    @property
    def voltage(self):
        return self.attributes.get("nom_voltage")

    @property
    def temperature(self):
        return self.attributes.get("nom_temperature")


# Split the text into tokens

def tokens(text, source):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: comment is never closed")
            if text[position] == '"':
                raise LibertyError(f"{source}:{line}: string is not closed on its line")
            raise LibertyError(f"{source}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind in ("string", "mark", "word"):
            value = CONTINUATION.sub("", match.group()[1:-1]) if kind == "string" else match.group()
            found.append(Token(kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return found


# Parse groups and attributes

class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.peek().line if self.position < len(self.tokens) else self.last_line()
        raise LibertyError(f"{self.source}:{line}: {message}")

    def last_line(self):
        return self.tokens[-1].line if self.tokens else 1

    def peek(self):
        return self.tokens[self.position]

    def next(self, what):
        if self.position >= len(self.tokens):
            self.fail(f"file ends where {what} was expected")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expect(self, mark, what):
        token = self.next(f"'{mark}' {what}")
        if token.kind != "mark" or token.text != mark:
            self.fail(f"expected '{mark}' {what}, found '{token.text}'", token.line)
        return token

    def library(self):
        if not self.tokens:
            self.fail("file holds no library group")
        start = self.peek()
        statement = self.statement()
        if not isinstance(statement, Group) or statement.kind != "library":
            self.fail("file does not begin with a library group", start.line)
        if self.position < len(self.tokens):
            extra = self.peek()
            if extra.text == "}":
                self.fail("unbalanced braces, '}' closes no group", extra.line)
            self.fail(f"text after the end of the library: '{extra.text}'", extra.line)
        return statement

    def statement(self):
        name = self.next("an attribute or group name")
        if name.kind != "word":
            if name.text == "}":
                self.fail("unbalanced braces, '}' closes no group", name.line)
            self.fail(f"expected an attribute or group name, found '{name.text}'", name.line)
        mark = self.next(f"':' or '(' after {name.text}")
        if mark.text == ":":
            value = self.next(f"a value for {name.text}")
            if value.kind not in ("word", "string"):
                self.fail(f"attribute {name.text} has no value", value.line)
            self.expect(";", f"after attribute {name.text}")
            return (name.text, value.text, name.line)
        if mark.text != "(":
            self.fail(f"expected ':' or '(' after {name.text}, found '{mark.text}'", mark.line)
        arguments = self.arguments(name.text)
        after = self.next(f"'{{' or ';' after {name.text} (...)")
        if after.text == ";":
            return (name.text, arguments, name.line, "complex")
        if after.text != "{":
            self.fail(f"expected '{{' or ';' after {name.text} (...), found '{after.text}'", after.line)
        group = Group(name.text, arguments, name.line)
        while True:
            if self.position >= len(self.tokens):
                self.fail(f"unbalanced braces, group {name.text} opened on line {name.line} is never closed")
            if self.peek().text == "}" and self.peek().kind == "mark":
                self.position += 1
                return group
            self.add(group, self.statement())

    def arguments(self, owner):
        found = []
        while True:
            token = self.next(f"')' closing the arguments of {owner}")
            if token.kind == "mark" and token.text == ")":
                return found
            if token.kind not in ("word", "string"):
                self.fail(f"unexpected '{token.text}' in the arguments of {owner}", token.line)
            found.append(token.text)
            separator = self.next(f"')' closing the arguments of {owner}")
            if separator.text == ")":
                return found
            if separator.text != ",":
                self.fail(f"expected ',' or ')' in the arguments of {owner}, found '{separator.text}'",
                          separator.line)

    def add(self, group, statement):
        if isinstance(statement, Group):
            group.groups.append(statement)
        elif len(statement) == 4:
            name, arguments, line, _ = statement
            group.complex.setdefault(name, []).append(arguments)
            group.lines.setdefault(name, line)
        else:
            name, value, line = statement
            if name in group.attributes:
                self.fail(f"attribute {name} is given twice in {group.kind} ({group.name})", line)
            group.attributes[name] = value
            group.lines[name] = line


def parse(text, source="<text>"):
    """The library group of a Liberty text, as nested groups."""
    return Parser(text, source).library()


# Convert values and tables

def number(text, source, line, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"{source}:{line}: {what} '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError(f"{source}:{line}: {what} '{text}' is not finite")
    return value


def numbers(text, source, line, what):
    if not text.strip():
        raise LibertyError(f"{source}:{line}: {what} is empty")
    return [number(part, source, line, what) for part in text.split(",")]


def attribute(group, name, source, required=True):
    if name not in group.attributes:
        if required:
            raise LibertyError(f"{source}:{group.line}: {group.kind} ({group.name}) has no {name}")
        return None
    return group.attributes[name]


def numeric(group, name, source, required=True):
    text = attribute(group, name, source, required)
    if text is None:
        return None
    return number(text, source, group.lines[name], name)


def index(group, name, source):
    entries = group.complex.get(name)
    if not entries:
        return None
    if len(entries) > 1 or len(entries[0]) != 1:
        raise LibertyError(f"{source}:{group.lines[name]}: {name} of {group.kind} must be one quoted list")
    return numbers(entries[0][0], source, group.lines[name], name)


def read_table(group, templates, source):
    template = templates.get(group.name)
    index_1 = index(group, "index_1", source) or (template and template["index_1"])
    index_2 = index(group, "index_2", source) or (template and template["index_2"])
    where = f"{source}:{group.line}: {group.kind} ({group.name})"
    if not index_1:
        raise LibertyError(f"{where} has no index_1")
    rows = group.complex.get("values")
    if not rows or len(rows) > 1:
        raise LibertyError(f"{where} needs exactly one values attribute")
    line = group.lines["values"]
    values = [numbers(row, source, line, "table value") for row in rows[0]]

    # check the shape against the indices
    if index_2:
        if len(values) != len(index_1):
            raise LibertyError(f"{where} has {len(values)} rows of values, index_1 has {len(index_1)}")
        for row_number, row in enumerate(values, 1):
            if len(row) != len(index_2):
                raise LibertyError(f"{where}: values row {row_number} has {len(row)} numbers, "
                                   f"index_2 has {len(index_2)}")
    elif len(values) != 1 or len(values[0]) != len(index_1):
        raise LibertyError(f"{where}: values must be one row of {len(index_1)} numbers")
    return Table(index_1=index_1, index_2=index_2 or [], values=values)


def read_templates(library, source):
    templates = {}
    for kind in TEMPLATE_GROUPS:
        for group in library.all(kind):
            templates[group.name] = {"index_1": index(group, "index_1", source),
                                     "index_2": index(group, "index_2", source)}
    return templates


def named_tables(group, names, templates, source):
    tables = {}
    for name in names:
        found = group.all(name)
        if len(found) != 1:
            raise LibertyError(f"{source}:{group.line}: {group.kind} group needs exactly one {name} table, "
                               f"has {len(found)}")
        tables[name] = read_table(found[0], templates, source)
    return tables


def optional_tables(group, names, templates, source, scalar_zero=False):
    """The tables of these names that the group holds, at most one each; a scalar 0 table is None."""
    tables = {}
    for name in names:
        found = group.all(name)
        if len(found) > 1:
            raise LibertyError(f"{source}:{group.line}: {group.kind} group has {len(found)} {name} tables")
        if not found:
            continue
        if scalar_zero and found[0].name == "scalar":
            rows = found[0].complex.get("values")
            if not rows or len(rows) != 1 or len(rows[0]) != 1 or numbers(rows[0][0], source, found[0].line,
                                                                        name) != [0.0]:
                raise LibertyError(f"{source}:{found[0].line}: a scalar {name} must be the single value 0")
            tables[name] = None
            continue
        tables[name] = read_table(found[0], templates, source)
    return tables


# Read the cell, its pins and arcs

def read_pin(group, templates, source):
    if len(group.arguments) != 1:
        raise LibertyError(f"{source}:{group.line}: pin group needs exactly one name")
    pin = Pin(name=group.name, direction=attribute(group, "direction", source),
              function=attribute(group, "function", source, required=False))
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        setattr(pin, name, numeric(group, name, source, required=False))
    for timing in group.all("timing"):
        timing_type = attribute(timing, "timing_type", source, required=False) or "combinational"
        needed = TABLES_OF_TYPE.get(timing_type)
        if needed is None:
            raise LibertyError(f"{source}:{timing.line}: timing_type {timing_type} is not one this project writes")
        required, optional = needed
        tables = named_tables(timing, required, templates, source)
        tables.update(optional_tables(timing, optional, templates, source))
        if timing_type in CONSTRAINT_TYPES and not tables:
            raise LibertyError(f"{source}:{timing.line}: {timing_type} group has no constraint table")
        pin.timings.append(Timing(related_pin=attribute(timing, "related_pin", source),
                                  timing_sense=attribute(timing, "timing_sense", source,
                                                         required=timing_type not in CONSTRAINT_TYPES),
                                  when=attribute(timing, "when", source, required=False),
                                  timing_type=timing_type, **tables))
    for power in group.all("internal_power"):
        tables = optional_tables(power, POWER_TABLES, templates, source, scalar_zero=True)
        if not tables:
            raise LibertyError(f"{source}:{power.line}: internal_power group has no rise_power or fall_power")
        tables = {name: tables.get(name) for name in POWER_TABLES}
        pin.internal_powers.append(InternalPower(related_pin=attribute(power, "related_pin", source,
                                                                       required=False),
                                                 when=attribute(power, "when", source, required=False),
                                                 **tables))
    return pin


def read_cell(group, templates, source):
    pins = {}
    for pin_group in group.all("pin"):
        pin = read_pin(pin_group, templates, source)
        if pin.name in pins:
            raise LibertyError(f"{source}:{pin_group.line}: pin {pin.name} is given twice")
        pins[pin.name] = pin
    if not pins:
        raise LibertyError(f"{source}:{group.line}: cell {group.name} has no pins")
    leakages = [Leakage(when=attribute(leakage, "when", source, required=False),
                        value=numeric(leakage, "value", source))
                for leakage in group.all("leakage_power")]
    flops = group.all("ff")
    if len(flops) > 1:
        raise LibertyError(f"{source}:{group.line}: cell {group.name} has {len(flops)} ff groups")
    flop = None
    if flops:
        ff = flops[0]
        flop = Flop(name=ff.name, clocked_on=attribute(ff, "clocked_on", source),
                    next_state=attribute(ff, "next_state", source),
                    clear=attribute(ff, "clear", source, required=False))
    return Cell(name=group.name, area=numeric(group, "area", source),
                cell_leakage_power=numeric(group, "cell_leakage_power", source, required=False),
                leakages=leakages, pins=pins, flop=flop)


def read_text(text, source="<text>"):
    tree = parse(text, source)
    cells = tree.all("cell")
    if len(cells) != 1:
        raise LibertyError(f"{source}: library {tree.name} must hold exactly one cell, holds {len(cells)}")
    attributes = {}
    for name in ("nom_voltage", "nom_temperature"):
        attributes[name] = numeric(tree, name, source, required=False)
    cell = read_cell(cells[0], read_templates(tree, source), source)
    return Library(name=tree.name, path=source, attributes=attributes, cell=cell, tree=tree)


def read(path):
    """The one cell of a Liberty file this project writes."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    return read_text(path.read_text(), str(path))
