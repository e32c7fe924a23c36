# Area against the kit's cells

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import expression, table

GENERATOR = "udal.comparison"
KIT_PREFIX = "sg13g2_"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SCRIPT = ("read_verilog {cell}.v; synth -top {cell}; dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
          "opt_clean; stat -liberty {liberty}; write_json mapped.json")
YOSYS_TIMEOUT_S = 300

CELL_HEADER = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')
CELL_BODY = re.compile(r"[{}]|\barea\s*:\s*([^;]*);")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class ComparisonError(Exception):
    pass


@dataclass
class Row:
    name: str
    width: float
    height: float
    kit_cells: dict = field(default_factory=dict)
    kit_area: float = 0.0

    @property
    def own_area(self):
        return self.width * self.height

    @property
    def ratio(self):
        return self.own_area / self.kit_area

    @property
    def chosen(self):
        return " + ".join(name if count == 1 else f"{count} × {name}"
                          for name, count in sorted(self.kit_cells.items()))


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def default_liberty():
    return pdk_root() / LIBERTY


# Verilog of the stated function

VERILOG_SYMBOLS = ("~", " & ", " | ")


def verilog_expression(node):
    try:
        return expression.render(node, VERILOG_SYMBOLS)
    except expression.ExpressionError as error:
        raise ComparisonError(str(error)) from None


def verilog(cell):
    ports = ", ".join(cell.inputs + cell.outputs)
    lines = [f"module {cell.name} ({ports});",
             f"  input {', '.join(cell.inputs)};",
             f"  output {', '.join(cell.outputs)};"]
    if cell.state:
        lines += state_lines(cell.state)
    for output in cell.outputs:
        lines.append(f"  assign {output} = {verilog_expression(cell.functions[output])};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def clear_edge(state):
    """The clear's pin and the edge that asserts it."""
    clear = state.clear
    if isinstance(clear, expression.Inverted) and isinstance(clear.part, expression.Literal):
        return clear.part.name, "negedge"
    if isinstance(clear, expression.Literal):
        return clear.name, "negedge" if clear.inverted else "posedge"
    raise ComparisonError(f"clear '{clear}' is not one pin, so it cannot be an asynchronous reset")


def state_lines(state):
    """A register for the stored bit, with its clear as an asynchronous reset of one pin."""
    lines = [f"  reg {state.name};"]
    edge = f"posedge {state.clocked_on}"
    if state.clear is None:
        lines.append(f"  always @({edge}) {state.name} <= {verilog_expression(state.next_state)};")
        return lines
    pin, sense = clear_edge(state)
    lines += [f"  always @({edge} or {sense} {pin})",
              f"    if ({verilog_expression(state.clear)}) {state.name} <= 1'b0;",
              f"    else {state.name} <= {verilog_expression(state.next_state)};"]
    return lines


# Own cell size

def lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"LEF file missing: {path}")
    match = SIZE.search(path.read_text())
    if not match:
        raise ComparisonError(f"{path}: no SIZE W BY H statement")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise ComparisonError(f"{path}: SIZE '{match.group(0).strip()}' is not two numbers") from None
    if width <= 0 or height <= 0:
        raise ComparisonError(f"{path}: SIZE {width} BY {height} is not a positive area")
    return width, height


# Kit cell areas

def liberty_areas(path, names):
    """Area of each named cell, read from the cell's own group of the Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"Liberty file missing: {path}")
    text = path.read_text(errors="replace")
    headers = {match.group(1): match.end() for match in CELL_HEADER.finditer(text)}
    areas = {}
    for name in names:
        if name not in headers:
            raise ComparisonError(f"{path}: no cell group for {name}")
        area = cell_area(text, headers[name])
        if area is None:
            raise ComparisonError(f"{path}: cell {name} has no area")
        try:
            areas[name] = float(area)
        except ValueError:
            raise ComparisonError(f"{path}: cell {name} has area '{area.strip()}', not a number") from None
        if areas[name] <= 0:
            raise ComparisonError(f"{path}: cell {name} has area {areas[name]}, not a positive number")
    return areas


def cell_area(text, start):
    # Count braces so that an area outside the cell's own group is never taken for it.
    depth = 1
    for match in CELL_BODY.finditer(text, start):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return None
        elif depth == 1:
            return match.group(1)
    return None


# Yosys mapping

def yosys_version():
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ComparisonError("yosys not found on PATH")
    result = subprocess.run([yosys, "-V"], capture_output=True, text=True)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) < 2:
        raise ComparisonError(f"yosys -V failed with status {result.returncode}: {result.stderr.strip()}")
    return " ".join(words[:2])


def run_yosys(cell, liberty, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ComparisonError("yosys not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell.name}.v").write_text(verilog(cell))
    mapped = folder / "mapped.json"
    mapped.unlink(missing_ok=True)
    log = folder / "yosys.log"
    script = SCRIPT.format(cell=cell.name, liberty=Path(liberty).resolve())
    # Run with TMPDIR=/tmp because yosys-abc can hang when TMPDIR is a long path.
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        with log.open("w") as output:
            result = subprocess.run([yosys, "-p", script], cwd=folder, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ComparisonError(f"{cell.name}: yosys ran longer than {YOSYS_TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise ComparisonError(f"{cell.name}: yosys exited with status {result.returncode}, see {log}")
    if not mapped.is_file():
        raise ComparisonError(f"{cell.name}: yosys wrote no {mapped}, see {log}")
    return mapped


def mapped_cells(path, top):
    try:
        design = json.loads(Path(path).read_text())
        cells = design["modules"][top]["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ComparisonError(f"{path}: no mapped module {top} ({error})") from None
    counts = {}
    for instance, body in sorted(cells.items()):
        kind = body.get("type", "")
        if not kind.startswith(KIT_PREFIX):
            raise ComparisonError(f"{top}: mapped cell {instance} is {kind}, not a kit cell ({KIT_PREFIX}*)")
        counts[kind] = counts.get(kind, 0) + 1
    if not counts:
        raise ComparisonError(f"{top}: the mapping holds no cells")
    return counts


# One row per cell

def compare(cell, lef_folder, liberty, work):
    width, height = lef_size(Path(lef_folder) / f"{cell.name}.lef")
    mapped = run_yosys(cell, liberty, Path(work) / cell.name)
    counts = mapped_cells(mapped, cell.name)
    areas = liberty_areas(liberty, counts)
    kit_area = sum(count * areas[name] for name, count in counts.items())
    return Row(cell.name, width, height, counts, kit_area)


def shown_path(path):
    """A path as the report shows it, without this machine's folders."""
    path = Path(path).resolve()
    if path.is_relative_to(pdk_root().resolve()):
        return "$PDK_ROOT/" + path.relative_to(pdk_root().resolve()).as_posix()
    if path.is_relative_to(Path.cwd()):
        return path.relative_to(Path.cwd()).as_posix()
    return path.name


def report(rows, table_path, liberty, version):
    command = SCRIPT.format(cell="$CELL", liberty="$LIB")
    lines = [
        f"<!-- Generated by {GENERATOR} from {table_path}; do not edit -->",
        "",
        "# Area against the kit's cells",
        "",
        "This report compares each udal cell with the kit cells that Yosys picks for the same function, "
        "so that you can see what the cell saves in area. The script writes a Verilog module of the cell's "
        f"stated function and maps it with {version} using the command below, where $CELL is the cell name "
        f"and $LIB is the Liberty file `{shown_path(liberty)}`. The kit area adds up the Liberty area of "
        "every chosen cell. A ratio below 1 means that the udal cell is smaller than the kit cells it "
        "replaces. The comparison covers area only and does not weigh speed or drive. You can remake "
        f"this file with `python -m {GENERATOR}`.",
        "",
        "```",
        f'yosys -p "{command}"',
        "```",
        "",
        "| Cell | Size (um) | Area (um²) | Kit cells | Kit area (um²) | Ratio |",
        "|---|---|---:|---|---:|---:|",
    ]
    for row in rows:
        lines.append(f"| {row.name} | {row.width:.2f} x {row.height:.2f} | {row.own_area:.2f} | "
                     f"{row.chosen} | {row.kit_area:.2f} | {row.ratio:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Compare each cell's area with the kit cells Yosys maps it to.")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--liberty", default=None)
    parser.add_argument("--work", default="build/comparison")
    parser.add_argument("--out", default="build/doc/kit_comparison.md")
    arguments = parser.parse_args(argv)
    liberty = Path(arguments.liberty) if arguments.liberty else default_liberty()
    try:
        cells = table.load(arguments.table)
        # Check the Liberty file and Yosys before the first cell
        if not liberty.is_file():
            raise ComparisonError(f"Liberty file missing: {liberty}")
        version = yosys_version()
        print(f"udal comparison: {len(cells)} cells against {liberty.name} with {version}")
        rows = []
        for cell in cells.values():
            row = compare(cell, arguments.lef, liberty, arguments.work)
            print(f"  {row.name}: own {row.own_area:.2f} um², kit {row.kit_area:.2f} um² "
                  f"({row.chosen}), ratio {row.ratio:.2f}", flush=True)
            rows.append(row)
        text = report(rows, shown_path(arguments.table), liberty, version)
    except (ComparisonError, table.TableError, expression.ExpressionError) as error:
        print(f"udal comparison: error: {error}", file=sys.stderr)
        return 1
    # Write the report only once every row is made
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"udal comparison: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
