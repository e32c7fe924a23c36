# Verilog cell models with path delays

import argparse
import re
import sys
from pathlib import Path

from .. import table
from ..comparison import ComparisonError, clear_edge, state_lines, verilog_expression
from .liberty_read import LibertyError, read

GENERATOR = "udal.characterise.verilog"
TABLE = "cells/table.toml"
TYPICAL = "typ_1p20V_25C"

# Read delays at input slew index_1[1] and load index_2[1], as the datasheets do
DATASHEET_POINT = (1, 1)

# Write plain parallel paths, because read_verilog in Yosys rejects the +=> and -=> polarity forms
POLARITY = {"positive_unate": " =>", "negative_unate": " =>", "non_unate": " =>"}

WHEN_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!*&+|()])")
WHEN_OPERATORS = {"!": "~", "*": " & ", "&": " & ", "+": " | ", "|": " | ", "(": "(", ")": ")"}


def liberty_path(name, corner=TYPICAL, folder="lib"):
    return Path(folder) / corner / f"{name}.lib"


def condition(when, inputs):
    """A Liberty when string as a Verilog expression of the cell's inputs."""
    parts = []
    position = 0
    text = when.rstrip()
    while position < len(text):
        match = WHEN_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"when '{when}' has an unexpected character at column {position + 1}")
        token = match.group(1)
        if token in WHEN_OPERATORS:
            parts.append(WHEN_OPERATORS[token])
        elif token in inputs:
            parts.append(token)
        else:
            raise LibertyError(f"when '{when}' names {token}, which is not an input of the cell")
        position = match.end()
    if not parts:
        raise LibertyError("when condition is empty")
    return "".join(parts)


def delays(timing, point=DATASHEET_POINT):
    """Rise and fall delay of one arc at the datasheet point, in ns."""
    row, column = point
    return timing.cell_rise.at(row, column), timing.cell_fall.at(row, column)


def path_line(timing, output, inputs):
    if timing.timing_sense not in POLARITY:
        raise LibertyError(f"arc {timing.related_pin} to {output} has timing_sense '{timing.timing_sense}'")
    if timing.related_pin not in inputs:
        raise LibertyError(f"arc to {output} starts at {timing.related_pin}, which is not an input of the cell")
    rise, fall = delays(timing)
    path = f"({timing.related_pin}{POLARITY[timing.timing_sense]} {output}) = ({rise:.3f}, {fall:.3f});"
    if timing.when:
        return f"if ({condition(timing.when, inputs)}) {path}"
    return path


# Timing checks take their limits at the smallest slews of the constraint tables, the edges of a gate-level
# simulation
CHECK_POINT = (0, 0)
CHECKS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
          "removal_rising": "removal", "min_pulse_width": "width"}


def constraint_value(pin, timing_type, table):
    found = [timing for timing in pin.timings if timing.timing_type == timing_type]
    if len(found) != 1 or getattr(found[0], table) is None:
        raise LibertyError(f"pin {pin.name} has no single {timing_type} group with a {table}")
    values = getattr(found[0], table)
    return values.at(*CHECK_POINT) if values.index_2 else values.at(CHECK_POINT[0])


def clear_pin(cell):
    """The clear's pin and the edge that asserts it."""
    try:
        return clear_edge(cell.state)
    except ComparisonError as error:
        raise LibertyError(f"{cell.name}: {error}") from None


def sequential_lines(cell, liberty_cell):
    """The register, its paths and its timing checks, which turn the stored bit unknown when violated."""
    state = cell.state
    clock = state.clocked_on
    if liberty_cell.flop is None or liberty_cell.flop.clocked_on != clock:
        raise LibertyError(f"{cell.name}: the Liberty file has no ff group clocked on {clock}")
    lines = ["  reg notifier;"]
    lines += state_lines(state)
    lines.append(f"  always @(notifier) {state.name} <= 1'bx;")
    lines += [f"  assign {output} = {verilog_expression(cell.functions[output])};" for output in cell.outputs]
    pins = liberty_cell.pins
    data = [pin for pin in cell.inputs if pin != clock]
    paths, checks = [], []
    for output in cell.outputs:
        for timing in pins[output].timings:
            rise_fall = delays_of(timing)
            if timing.timing_type == "rising_edge":
                paths.append(f"(posedge {timing.related_pin} => ({output} : {data[0]})) = {rise_fall};")
            elif timing.timing_type in ("clear", "preset"):
                pin, sense = clear_pin(cell)
                level = "1'b0" if timing.timing_type == "clear" else "1'b1"
                paths.append(f"({sense} {pin} => ({output} : {level})) = {rise_fall};")
            else:
                raise LibertyError(f"{cell.name}: arc {timing.related_pin} to {output} is {timing.timing_type}")
    clear, clear_sense = clear_pin(cell) if state.clear is not None else (None, None)
    release = "posedge" if clear_sense == "negedge" else "negedge"
    for pin in cell.inputs:
        liberty_pin = pins[pin]
        kinds = {timing.timing_type for timing in liberty_pin.timings}
        if {"setup_rising", "hold_rising"} & kinds:
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                setup = constraint_value(liberty_pin, "setup_rising", table)
                hold = constraint_value(liberty_pin, "hold_rising", table)
                checks.append(f"$setuphold (posedge {clock}, {edge} {pin}, {setup:.4f}, {hold:.4f}, notifier);")
        if {"recovery_rising", "removal_rising"} & kinds:
            table = "rise_constraint" if release == "posedge" else "fall_constraint"
            recovery = constraint_value(liberty_pin, "recovery_rising", table)
            removal = constraint_value(liberty_pin, "removal_rising", table)
            checks.append(f"$recrem ({release} {pin}, posedge {clock}, {recovery:.4f}, {removal:.4f}, notifier);")
        if "min_pulse_width" in kinds:
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                group = [timing for timing in liberty_pin.timings if timing.timing_type == "min_pulse_width"][0]
                if getattr(group, table) is not None:
                    width = constraint_value(liberty_pin, "min_pulse_width", table)
                    checks.append(f"$width ({edge} {pin}, {width:.4f}, 0, notifier);")
    if not paths:
        raise LibertyError(f"{cell.name}: the Liberty file has no clocked arcs")
    return lines, paths, checks


def delays_of(timing):
    rise = timing.cell_rise.at(*DATASHEET_POINT) if timing.cell_rise else None
    fall = timing.cell_fall.at(*DATASHEET_POINT) if timing.cell_fall else None
    rise = fall if rise is None else rise
    fall = rise if fall is None else fall
    return f"({rise:.3f}, {fall:.3f})"


def write(cell, library):
    """verilog/CELL.v text from the stated functions and the typical-corner Liberty."""
    liberty_cell = library.cell
    if liberty_cell.name != cell.name:
        raise LibertyError(f"{library.path} describes {liberty_cell.name}, not {cell.name}")
    if cell.state is not None:
        return write_sequential(cell, library)
    body = [f"  assign {output} = {verilog_expression(cell.functions[output])};" for output in cell.outputs]

    # write one path per timing group
    paths = []
    for pin in liberty_cell.pins.values():
        if not pin.timings:
            continue
        if pin.name not in cell.outputs:
            raise LibertyError(f"{library.path}: pin {pin.name} has timing but is not an output of {cell.name}")
        paths += [path_line(timing, pin.name, cell.inputs) for timing in pin.timings]
    if not paths:
        raise LibertyError(f"{library.path}: cell {cell.name} has no timing groups")
    return module_text(cell, body, paths)


def write_sequential(cell, library):
    body, paths, checks = sequential_lines(cell, library.cell)
    return module_text(cell, body, paths + checks,
                       "// Path delays at input slew index_1[1] and load index_2[1]; timing checks at the smallest slews")


def module_text(cell, body, specify, note=None):
    source = liberty_path(cell.name).as_posix()
    ports = cell.outputs + cell.inputs
    lines = [f"// {cell.name}: generated by {GENERATOR} from {TABLE} and {source}, do not edit"]
    if note:
        lines.append(note)
    lines += [
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell.name} ({', '.join(ports)});",
    ]
    lines += [f"  output {name};" for name in cell.outputs]
    lines += [f"  input {name};" for name in cell.inputs]
    lines.append("")
    lines += body
    lines += ["", "  specify"]
    lines += [f"    {line}" for line in specify]
    lines += ["  endspecify", "endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.characterise.verilog",
                                     description="Write verilog/CELL.v from the table and the typical Liberty")
    parser.add_argument("cells", nargs="*", help="cells to write, all by default")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--lib", default="lib", help="folder holding CORNER/CELL.lib")
    parser.add_argument("--out", default="verilog")
    arguments = parser.parse_args(argv)
    try:
        cells = table.load(arguments.table)
        unknown = [name for name in arguments.cells if name not in cells]
        if unknown:
            raise table.TableError(f"no cell named {', '.join(unknown)} in the cell table")
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in arguments.cells or list(cells):
            library = read(liberty_path(name, folder=arguments.lib))
            path = out / f"{name}.v"
            path.write_text(write(cells[name], library))
            print(f"  {path}")
    except (table.TableError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
