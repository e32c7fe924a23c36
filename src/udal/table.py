# Cell table

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import conduction, euler, expression, network

SUPPLIES = ("VDD", "VSS")
STAGE_KINDS = ("static", "mirror")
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

    @property
    def pull_down_names(self):
        return {literal.name for literal in expression.literals(self.tree)}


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
    pairs: dict = field(default_factory=dict)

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
    functions = {}
    for output, text in need(entry, "function", where).items():
        if output not in outputs:
            raise TableError(f"{where}: function given for {output}, which is not an output")
        functions[output] = expression.parse_function(text, set(inputs))
    missing = [output for output in outputs if output not in functions]
    if missing:
        raise TableError(f"{where}: no stated function for {', '.join(missing)}")
    stages = []
    made = []
    for stage_entry in need(entry, "stage", where):
        output = need(stage_entry, "output", f"{where} stage")
        kind = stage_entry.get("kind", "static")
        if kind not in STAGE_KINDS:
            raise TableError(f"{where}: stage {output} has kind '{kind}', not one of {', '.join(STAGE_KINDS)}")
        text = need(stage_entry, "pull_down", f"{where} stage {output}")
        try:
            tree = expression.parse(text, known=set(inputs) | set(made), made=set(made))
        except expression.ExpressionError as error:
            raise TableError(f"{where}: stage {output}: {error}") from error
        stages.append(Stage(output=output, kind=kind, pull_down=text, tree=tree,
                            n_factor=float(stage_entry.get("n_factor", 1.0)),
                            p_factor=float(stage_entry.get("p_factor", 1.0))))
        made.append(output)
    for output in outputs:
        if output not in made:
            raise TableError(f"{where}: no stage drives output {output}")
    cell = Cell(name=name, drive=int(drive), height=height, inputs=inputs, outputs=outputs,
                functions=functions, stages=stages, n_width_um=float(need(widths, "n_width_um", f"drive {drive}")),
                p_width_um=float(need(widths, "p_width_um", f"drive {drive}")), source=str(path))
    build_networks(cell)
    return cell


def build_networks(cell):
    for index, stage in enumerate(cell.stages):
        prefix = "" if cell.single_stage else f"s{index}_"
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
        function = None
        if cell.single_stage and stage.output in cell.functions:
            function = cell.functions[stage.output]
        result = conduction.check_stage(stage.output, stage.n, stage.p, inputs, function,
                                        mirror=stage.kind == "mirror")
        result.failures.extend(conduction.check_devices(stage.n, stage.p, inputs, cell.single_stage))
        results.append(result)
    results.append(conduction.check_cell(cell.stages, cell.inputs, cell.outputs, cell.functions))
    return results


def orders(cell, stage):
    return euler.best(stage.n, stage.p, set(cell.ports), cell.pairs)
