# Cell table

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import conduction, euler, expression, network, sequence

SUPPLIES = ("VDD", "VSS")
STAGE_KINDS = ("static", "mirror", "clocked", "transmission")
PAIRED_KINDS = ("clocked", "transmission")
HEIGHTS = {"single": 1, "double": 2}


class TableError(Exception):
    pass


@dataclass
class Stage:
    output: str
    kind: str
    pull_down: str
    tree: object
    n: network.Network = None
    p: network.Network = None
    n_factor: float = 1.0
    p_factor: float = 1.0
    enable: str = None
    enable_b: str = None
    input: str = None

    @property
    def pull_down_names(self):
        return {literal.name for literal in expression.literals(self.tree)}

    @property
    def pairs(self):
        """The N gate of each complementary pair, with the P gate drawn in the same column."""
        return {self.enable: self.enable_b} if self.kind in PAIRED_KINDS else {}


@dataclass
class State:
    """The stored bit of a sequential cell, as stated apart from its stages."""
    name: str
    clocked_on: str
    next_state: object
    clear: object = None


@dataclass
class Cell:
    name: str
    drive: int
    height: str
    inputs: list
    outputs: list
    functions: dict
    stages: list
    n_width_um: float
    p_width_um: float
    source: str = ""
    state: State = None
    three_state: dict = field(default_factory=dict)

    @property
    def nets(self):
        """The nets the stages drive, each once, in table order."""
        return list(dict.fromkeys(stage.output for stage in self.stages))

    @property
    def ports(self):
        """Outputs first, then inputs and supplies, as the kit orders its pins."""
        return self.outputs + self.inputs + list(SUPPLIES)

    @property
    def rows(self):
        return HEIGHTS[self.height]

    @property
    def single_stage(self):
        return len(self.stages) == 1

    def device_widths(self, stage, grid):
        """N and P device widths of a stage in nm, on the manufacturing grid."""
        return tuple(grid * round(width_um * factor * 1000 / grid)
                     for width_um, factor in ((self.n_width_um, stage.n_factor), (self.p_width_um, stage.p_factor)))


def load(path="cells/table.toml"):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"cell table missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    drives = data.get("drive", {})
    cells = {}
    for entry in data.get("cell", []):
        cell = parse_cell(entry, drives, path)
        if cell.name in cells:
            raise TableError(f"{path}: cell {cell.name} is listed twice")
        cells[cell.name] = cell
    if not cells:
        raise TableError(f"{path} lists no cell")
    return cells


def need(entry, key, where):
    if key not in entry:
        raise TableError(f"{where}: key '{key}' is missing")
    return entry[key]


def parse_cell(entry, drives, path):
    name = need(entry, "name", f"{path}: a cell")
    where = f"{path}: cell {name}"
    drive = need(entry, "drive", where)
    if str(drive) not in drives:
        raise TableError(f"{where}: drive {drive} has no [drive.{drive}] entry")
    widths = drives[str(drive)]
    height = need(entry, "height", where)
    if height not in HEIGHTS:
        raise TableError(f"{where}: height '{height}' is not one of {', '.join(HEIGHTS)}")
    inputs = list(need(entry, "inputs", where))
    outputs = list(need(entry, "outputs", where))
    overlap = set(inputs) & set(outputs) | (set(inputs) | set(outputs)) & set(SUPPLIES)
    if overlap:
        raise TableError(f"{where}: port names used twice: {', '.join(sorted(overlap))}")
    state = parse_state(entry.get("state"), inputs, where)
    known = set(inputs) | ({state.name} if state else set())
    functions = {}
    for output, text in need(entry, "function", where).items():
        if output not in outputs:
            raise TableError(f"{where}: function given for {output}, which is not an output")
        try:
            functions[output] = expression.parse_function(text, known)
        except expression.ExpressionError as error:
            raise TableError(f"{where}: function of {output}: {error}") from error
    missing = [output for output in outputs if output not in functions]
    if missing:
        raise TableError(f"{where}: no stated function for {', '.join(missing)}")
    stages = []
    made = []
    stage_entries = need(entry, "stage", where)
    # A sequential cell feeds its stages back, so any stage may name any net the cell makes
    everything = {stage_entry.get("output") for stage_entry in stage_entries} if state else set()
    for stage_entry in stage_entries:
        output = need(stage_entry, "output", f"{where} stage")
        kind = stage_entry.get("kind", "static")
        if kind not in STAGE_KINDS:
            raise TableError(f"{where}: stage {output} has kind '{kind}', not one of {', '.join(STAGE_KINDS)}")
        known_nets = set(inputs) | set(made) | everything
        stage = Stage(output=output, kind=kind, pull_down="", tree=None,
                      n_factor=float(stage_entry.get("n_factor", 1.0)),
                      p_factor=float(stage_entry.get("p_factor", 1.0)))
        if kind in PAIRED_KINDS:
            stage.enable = need(stage_entry, "enable", f"{where} stage {output}")
            stage.enable_b = need(stage_entry, "enable_b", f"{where} stage {output}")
            unknown = [net for net in (stage.enable, stage.enable_b) if net not in known_nets]
            if unknown:
                raise TableError(f"{where}: stage {output} is enabled by {', '.join(unknown)}, "
                                 f"which the cell does not have")
        if kind == "transmission":
            stage.input = need(stage_entry, "input", f"{where} stage {output}")
            if stage.input not in known_nets:
                raise TableError(f"{where}: stage {output} passes {stage.input}, which the cell does not have")
            stage.pull_down = stage.input
            stage.tree = expression.Literal(stage.input)
        else:
            stage.pull_down = need(stage_entry, "pull_down", f"{where} stage {output}")
            try:
                stage.tree = expression.parse(stage.pull_down, known=known_nets, made=set(made) | everything)
            except expression.ExpressionError as error:
                raise TableError(f"{where}: stage {output}: {error}") from error
        stages.append(stage)
        made.append(output)
    for output in outputs:
        if output not in made:
            raise TableError(f"{where}: no stage drives output {output}")
    cell = Cell(name=name, drive=int(drive), height=height, inputs=inputs, outputs=outputs,
                functions=functions, stages=stages, n_width_um=float(need(widths, "n_width_um", f"drive {drive}")),
                p_width_um=float(need(widths, "p_width_um", f"drive {drive}")), source=str(path), state=state)
    build_networks(cell)
    return cell


def parse_state(entry, inputs, where):
    if entry is None:
        return None
    name = need(entry, "name", f"{where} state")
    clock = need(entry, "clocked_on", f"{where} state")
    if clock not in inputs:
        raise TableError(f"{where}: state {name} is clocked on {clock}, which is not an input")
    known = set(inputs) | {name}
    try:
        next_state = expression.parse_function(need(entry, "next_state", f"{where} state"), known)
        clear = expression.parse_function(entry["clear"], set(inputs)) if "clear" in entry else None
    except expression.ExpressionError as error:
        raise TableError(f"{where}: state {name}: {error}") from error
    return State(name, clock, next_state, clear)


def build_networks(cell):
    for index, stage in enumerate(cell.stages):
        prefix = "" if cell.single_stage else f"s{index}_"
        if stage.kind == "transmission":
            stage.n, stage.p = network.transmission_networks(stage.input, stage.output, stage.enable,
                                                             stage.enable_b)
        elif stage.kind == "clocked":
            stage.n, stage.p = network.clocked_networks(stage.tree, stage.output, stage.enable, stage.enable_b,
                                                        prefix=prefix)
        else:
            stage.n = network.n_network(stage.tree, stage.output, prefix=f"{prefix}n")
            if stage.kind == "mirror":
                stage.p = network.mirror_network(stage.n, prefix=f"{prefix}p")
            else:
                stage.p = network.p_network(stage.n, prefix=f"{prefix}p")


def stage_inputs(cell, stage):
    names = []
    for literal in expression.literals(stage.tree):
        if literal.name not in names:
            names.append(literal.name)
    return names


def check(cell):
    """Conduction and device-count results of every stage, then the whole cell's."""
    results = []
    for stage in cell.stages:
        inputs = stage_inputs(cell, stage)
        if stage.kind == "transmission":
            result = conduction.check_transmission(stage.output, stage.n, stage.p, stage.enable, stage.enable_b)
            results.append(result)
            continue
        if stage.kind == "clocked":
            result = conduction.check_clocked(stage.output, stage.n, stage.p, inputs, stage.enable, stage.enable_b)
        else:
            function = None
            if cell.single_stage and stage.output in cell.functions:
                function = cell.functions[stage.output]
            result = conduction.check_stage(stage.output, stage.n, stage.p, inputs, function,
                                            mirror=stage.kind == "mirror")
        result.failures.extend(conduction.check_devices(stage.n, stage.p, inputs, cell.single_stage, stage.pairs))
        results.append(result)
    if cell.state:
        results.append(sequence.check_cell(cell))
    else:
        results.append(conduction.check_cell(cell.stages, cell.inputs, cell.outputs, cell.functions))
    return results


def orders(cell, stage):
    return euler.best(stage.n, stage.p, set(cell.ports), stage.pairs)
