# Cells described by a Liberty file

import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .. import expression
from ..expression import Constant, Inverted, Literal, Parallel, Series
from ..table import State
from ..truth import pdk_root
from ..kit import KIT_NAME
from .liberty_read import LibertyError, parse

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SUPPLIES = ("VDD", "VSS")
CLOCK_GATES = ("latch_posedge",)
# Groups of a cell that change its logic and that this reader does not take
UNHANDLED = ("latch", "bus", "bundle", "test_cell", "pg_pin")
STATE_LEVELS = {"L": 0, "H": 1}


class DescriptionError(Exception):
    pass


@dataclass(frozen=True)
class StateTable:
    """A stored bit given by a Liberty statetable: the next level of the bit for every vector of its inputs,
    None where the bit holds."""
    name: str
    inputs: tuple
    rows: tuple

    def next_level(self, levels, stored):
        found = dict(self.rows)[tuple(levels[name] for name in self.inputs)]
        return stored if found is None else found


@dataclass
class Described:
    """A cell as the characteriser sees it, from the pins, functions and state of a Liberty cell group.

    nets are the nets of the extracted netlist that hold a level: the outputs and every inner net that drives
    a gate. A sequential cell is walked through them instead of through the stages of the cell table."""
    name: str
    inputs: list
    outputs: list
    functions: dict
    state: State = None
    statetable: StateTable = None
    three_state: dict = field(default_factory=dict)
    clock_gate: dict = None
    nets: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    source: str = ""


# Liberty Boolean functions

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!'*&+|^()01]))")


class FunctionParser:
    """Liberty's operators: ! and ' invert, then ^, then * & or a space, then + |; 0 and 1 are constants."""

    def __init__(self, text, names):
        self.text = text
        self.names = names
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = FUNCTION_TOKEN.match(text, position)
            if not match:
                column = position + len(text[position:]) - len(text[position:].lstrip()) + 1
                raise DescriptionError(f"unexpected character at column {column} of function '{text}'")
            self.tokens.append(match.group("name") or match.group("op"))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise DescriptionError(f"function '{self.text}' ends too early")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise DescriptionError("empty function")
        node = self.disjunction()
        if self.peek() is not None:
            raise DescriptionError(f"unexpected '{self.peek()}' in function '{self.text}'")
        return node

    def disjunction(self):
        parts = [self.conjunction()]
        while self.peek() in ("+", "|"):
            self.take()
            parts.append(self.conjunction())
        return joined(Parallel, parts)

    def conjunction(self):
        parts = [self.exclusive()]
        while self.peek() is not None and self.peek() not in ("+", "|", ")"):
            # A name, a constant, '!' or '(' right after a factor is an AND written as a space
            if self.peek() in ("*", "&"):
                self.take()
            parts.append(self.exclusive())
        return joined(Series, parts)

    def exclusive(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            other = self.unary()
            node = Parallel((joined(Series, [node, inverted(other)]), joined(Series, [inverted(node), other])))
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            return inverted(self.unary())
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = inverted(node)
        return node

    def primary(self):
        token = self.take()
        if token == "(":
            node = self.disjunction()
            if self.take() != ")":
                raise DescriptionError(f"unbalanced parentheses in function '{self.text}'")
            return node
        if token in ("0", "1"):
            return Constant(int(token))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise DescriptionError(f"unexpected '{token}' in function '{self.text}'")
        if token not in self.names:
            raise DescriptionError(f"function '{self.text}' names {token}, which is not a pin or state")
        return self.names[token]


def joined(kind, parts):
    if len(parts) == 1:
        return parts[0]
    flat = []
    for part in parts:
        flat.extend(part.parts if isinstance(part, kind) else [part])
    return kind(tuple(flat))


def inverted(node):
    return node.part if isinstance(node, Inverted) else Inverted(node)


def parse_function(text, names):
    """A Liberty function as a tree of the expression module; names maps each name to its tree."""
    return FunctionParser(text, names).parse()


# The cell group

def kit_cells(path):
    """The cell groups of a Liberty file by name."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"Liberty file missing: {path}")
    try:
        tree = parse(path.read_text(errors="replace"), str(path))
    except LibertyError as error:
        raise DescriptionError(str(error)) from error
    return {group.name: group for group in tree.all("cell")}


def flag(group, name):
    return group.attributes.get(name, "false").strip().lower() == "true"


def describe(cells, name, source):
    """The description of one cell group; DescriptionError where it is missing, garbled or not handled."""
    if name not in cells:
        raise DescriptionError(f"{source} has no cell {name}")
    group = cells[name]
    where = f"{source}: cell {name}"
    for kind in UNHANDLED:
        if group.all(kind):
            raise DescriptionError(f"{where} has a {kind} group, which this reader does not take")
    pins = {}
    for pin in group.all("pin"):
        if len(pin.arguments) != 1:
            raise DescriptionError(f"{where}: a pin group names {len(pin.arguments)} pins")
        direction = pin.attributes.get("direction", "").strip('"')
        if direction not in ("input", "output", "internal"):
            raise DescriptionError(f"{where}: pin {pin.name} has direction '{direction}', not input, output or "
                                   f"internal")
        pins[pin.name] = (direction, pin)
    inputs = [pin for pin, (direction, _) in pins.items() if direction == "input"]
    outputs = [pin for pin, (direction, _) in pins.items() if direction == "output"]
    if not outputs:
        raise DescriptionError(f"{where} has no output pin")
    names = {pin: Literal(pin) for pin in inputs}

    # Read the stored bit, from an ff group or a statetable
    state, statetable = None, None
    flops = group.all("ff")
    tables = group.all("statetable")
    if len(flops) + len(tables) > 1:
        raise DescriptionError(f"{where} has {len(flops)} ff and {len(tables)} statetable groups, not one")
    if flops:
        state = read_flop(flops[0], inputs, names, where)
        names[state.name] = Literal(state.name)
        names[flops[0].arguments[1]] = Inverted(Literal(state.name))
    if tables:
        statetable = read_statetable(tables[0], pins, inputs, where)
        names[statetable.name] = Literal(statetable.name)

    # Read each output's function and three-state condition
    functions, three_state = {}, {}
    for output in outputs:
        pin = pins[output][1]
        text = pin.attributes.get("function") or pin.attributes.get("state_function")
        if text is None:
            raise DescriptionError(f"{where}: output {output} has no function")
        try:
            functions[output] = parse_function(text, names)
            if "three_state" in pin.attributes:
                three_state[output] = parse_function(pin.attributes["three_state"], {pin: Literal(pin)
                                                                                    for pin in inputs})
        except DescriptionError as error:
            raise DescriptionError(f"{where}: output {output}: {error}") from error
    clock_gate = read_clock_gate(group, pins, functions, statetable, where)
    if statetable and not clock_gate:
        raise DescriptionError(f"{where}: a statetable is taken only in an integrated clock gate")
    return Described(name=name, inputs=inputs, outputs=outputs, functions=functions, state=state,
                     statetable=statetable, three_state=three_state, clock_gate=clock_gate, source=source)


def read_flop(ff, inputs, names, where):
    if len(ff.arguments) != 2:
        raise DescriptionError(f"{where}: ff group needs two state names, has {ff.arguments}")
    if "preset" in ff.attributes:
        raise DescriptionError(f"{where}: a flop with a preset is not handled")
    clock = ff.attributes.get("clocked_on", "").strip()
    if clock not in inputs:
        raise DescriptionError(f"{where}: clocked_on '{clock}' is not one input pin, as a rising-edge flop needs")
    if "next_state" not in ff.attributes:
        raise DescriptionError(f"{where}: ff group has no next_state")
    own = dict(names, **{ff.arguments[0]: Literal(ff.arguments[0]),
                         ff.arguments[1]: Inverted(Literal(ff.arguments[0]))})
    try:
        next_state = parse_function(ff.attributes["next_state"], own)
        clear = parse_function(ff.attributes["clear"], names) if "clear" in ff.attributes else None
    except DescriptionError as error:
        raise DescriptionError(f"{where}: ff group: {error}") from error
    return State(ff.arguments[0], clock, next_state, clear)


def read_statetable(table, pins, inputs, where):
    if len(table.arguments) != 2:
        raise DescriptionError(f"{where}: statetable needs its inputs and its internal node")
    table_inputs = tuple(table.arguments[0].split())
    node = table.arguments[1].strip()
    unknown = [name for name in table_inputs if name not in inputs]
    if unknown:
        raise DescriptionError(f"{where}: statetable reads {', '.join(unknown)}, which are not input pins")
    if " " in node or node not in pins or pins[node][0] != "internal":
        raise DescriptionError(f"{where}: statetable node '{node}' is not one internal pin")
    if "table" not in table.attributes:
        raise DescriptionError(f"{where}: statetable has no table")
    rows = {}
    for text in table.attributes["table"].split(","):
        fields = [part.split() for part in text.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(table_inputs) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise DescriptionError(f"{where}: statetable row '{text.strip()}' is not 'inputs : node : next'")
        levels, current, following = fields[0], fields[1][0], fields[2][0]
        if current != "-" or following not in ("L", "H", "N") or any(level not in "LH-" for level in levels):
            raise DescriptionError(f"{where}: statetable row '{text.strip()}' is not one this reader takes")
        choices = [(0, 1) if level == "-" else (STATE_LEVELS[level],) for level in levels]
        for vector in product(*choices):
            if vector in rows:
                raise DescriptionError(f"{where}: statetable gives inputs {vector} twice")
            rows[vector] = STATE_LEVELS.get(following)
    missing = [vector for vector in product((0, 1), repeat=len(table_inputs)) if vector not in rows]
    if missing:
        raise DescriptionError(f"{where}: statetable gives no row for inputs {missing[0]}")
    return StateTable(node, table_inputs, tuple(sorted(rows.items())))


def read_clock_gate(group, pins, functions, statetable, where):
    """The pins of an integrated clock gate, checked against its statetable and output function."""
    kind = group.attributes.get("clock_gating_integrated_cell")
    if kind is None:
        return None
    if kind not in CLOCK_GATES:
        raise DescriptionError(f"{where}: clock gate '{kind}' is not handled")
    roles = {}
    for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
        named = [pin for pin, (_, pin_group) in pins.items() if flag(pin_group, role)]
        if len(named) != 1:
            raise DescriptionError(f"{where}: {len(named)} pins are marked {role}, not one")
        roles[role] = named[0]
    clock, enable, output = (roles["clock_gate_clock_pin"], roles["clock_gate_enable_pin"],
                             roles["clock_gate_out_pin"])
    if statetable is None or set(statetable.inputs) != {clock, enable}:
        raise DescriptionError(f"{where}: a clock gate needs a statetable of {clock} and {enable}")

    # Check the latch: transparent while the clock is low, holding while it is high; the output is clock AND bit
    for clock_level, enable_level, stored in product((0, 1), repeat=3):
        levels = {clock: clock_level, enable: enable_level}
        wanted = stored if clock_level else enable_level
        if statetable.next_level(levels, stored) != wanted:
            raise DescriptionError(f"{where}: the statetable is not a latch open while {clock} is low")
        shown = expression.evaluate_function(functions[output], {**levels, statetable.name: stored})
        if shown != bool(clock_level and stored):
            raise DescriptionError(f"{where}: {output} is not {clock} AND the latched {enable}")
    return {"kind": kind, "clock": clock, "enable": enable, "output": output}


# The extracted netlist and the kit's LEF

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def netlist_nets(path, cell):
    """The outputs and the inner nets that drive a gate, in the extracted netlist of a described cell;
    DescriptionError where a pin of the description is not a port or a port not a pin."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"extracted netlist missing: {path}")
    text = path.read_text()
    ports = None
    for match in SUBCKT.finditer(text):
        if match.group(1) == cell.name:
            ports = match.group(2).split()
    if ports is None:
        raise DescriptionError(f"{path}: no .subckt {cell.name}")
    pins = set(cell.inputs) | set(cell.outputs)
    signals = set(ports) - set(SUPPLIES)
    if pins != signals:
        raise DescriptionError(f"{path}: ports {sorted(signals)} differ from the pins {sorted(pins)} of "
                               f"{cell.source}")
    gates = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "XxMm" and fields[5].lower() in DEVICE_MODELS:
            gates.add(fields[2])
    if not gates:
        raise DescriptionError(f"{path}: {cell.name} has no transistor")
    inner = sorted(gates - set(ports))
    return list(cell.outputs) + inner


def kit_lef(root=None):
    path = pdk_root(root) / KIT_NAME / KIT_LEF
    if not path.is_file():
        raise DescriptionError(f"kit LEF missing: {path}")
    return path


def macro_size(path, name):
    """Width and height of one macro of a LEF file, in um."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise DescriptionError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise DescriptionError(f"{path}: MACRO {name} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise DescriptionError(f"{path}: MACRO {name} has SIZE '{size.group(0).strip()}'") from None
    if width <= 0 or height <= 0:
        raise DescriptionError(f"{path}: MACRO {name} has no area")
    return width, height
