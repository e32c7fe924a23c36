# Gate-level block test

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "block" / "tb" / "pixel_counter_tb.v"
REFERENCE = (ROOT / "block" / "rtl" / "pixel_counter.v", ROOT / "block" / "rtl" / "pixel_readout.v")
READOUT = ROOT / "block" / "netlist" / "pixel_readout_kit.v"
OWN_MODELS = ROOT / "verilog"
KIT_MODELS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
              "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
DEFAULT_PDK_ROOT = "/opt/pdk"
IVERILOG = "iverilog"
VVP = "vvp"

# The reference's modules are renamed so that the netlist may define its own pixel_readout
RENAMES = {"pixel_counter": "reference_counter", "pixel_readout": "reference_readout"}
READOUT_MODULE = "pixel_readout"

SUMMARY = re.compile(r"^blocktest summary: (\d+) checks, (\d+) mismatches$")
SUMMARY_START = "blocktest summary:"
DELAY_LINE = re.compile(r"^blocktest delay (\S+): (?:(\S+) ns|none)$")
# Netlist delays that the testbench reports, each of which must be above zero with SDF
DELAY_NAMES = ("CLK_to_COL", "SEL_to_COL", "DISC_to_HIT", "NHIT_to_CSIZE")
# Lines of vvp's SDF reader that mean an entry was not applied or not understood
SDF_FAULTS = ("SDF ERROR", "SDF WARNING", "VPI error", "Error:")

# Voltage and temperature that each corner's SDF must state; a run without SDF has the corner none
CORNERS = {"typ": (1.20, 25.0), "slow": (1.08, 125.0)}
NO_CORNER = "none"
CORNER_LINE = re.compile(r"^blocktest corner: (\S+)$")

# Checks that a run judges at each corner, and the entries it prints without judging them.
# At slow the k = 4 entry of the 2.5-period table (3 checks) comes inside the dead time, where its count rests on
# the request flag's recovery, which Icarus does not check.
CHECKS = {NO_CORNER: 4560, "typ": 4560, "slow": 4557}
UNJUDGED = {NO_CORNER: (), "typ": (),
            "slow": ("first pulse at (4 + 0.5)/8 of a period, second 2.5 periods later",)}
UNJUDGED_LINE = re.compile(r"^blocktest unjudged: (.+?): expected (\d+), reference (-?\d+), netlist (-?\d+), "
                           r"not judged at (\S+) because .+$")


class BlockTestError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    checks: int
    mismatches: int
    delays: dict
    lines: tuple
    unjudged: tuple = ()


# Read SDF as nested lists

def tokens(text, source):
    """Split SDF text into parentheses, quoted strings and atoms; a backslash keeps the next character."""
    items = []
    index = 0
    while index < len(text):
        character = text[index]
        if character.isspace():
            index += 1
        elif character in "()":
            items.append(character)
            index += 1
        elif character == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise BlockTestError(f"{source}: unterminated string")
            items.append(text[index:end + 1])
            index = end + 1
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] not in "()\"":
                index += 2 if text[index] == "\\" else 1
            items.append(text[start:index])
    return items


def parse_sdf(text, source):
    stack = [[]]
    for token in tokens(text, source):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise BlockTestError(f"{source}: unbalanced parenthesis")
            item = stack.pop()
            stack[-1].append(item)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) \
            or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise BlockTestError(f"{source}: not one DELAYFILE")
    return stack[0][0]


def nesting(item):
    if not isinstance(item, list):
        return 0
    return 1 + max((nesting(part) for part in item), default=0)


def write_sdf(item, depth=0):
    """SDF text of nested lists, an item of at most two levels on one line."""
    if not isinstance(item, list):
        return item
    if nesting(item) <= 2:
        return "(" + " ".join(write_sdf(part) for part in item) + ")"
    indent = "\n" + " " * (depth + 1)
    return "(" + "".join((indent if isinstance(part, list) else " " if index else "") + write_sdf(part, depth + 1)
                         for index, part in enumerate(item)) + ")"


# Check the SDF's corner

def header_values(tree, keyword, source):
    """The numbers of one header entry such as (VOLTAGE 1.080::1.080)."""
    entries = [part for part in tree if isinstance(part, list) and part and part[0] == keyword]
    if len(entries) != 1 or len(entries[0]) != 2 or isinstance(entries[0][1], list):
        raise BlockTestError(f"{source}: no single {keyword} entry, so its corner is unknown")
    values = []
    for field in entries[0][1].strip('"').split(":"):
        if field == "":
            continue
        try:
            values.append(float(field))
        except ValueError:
            raise BlockTestError(f"{source}: {keyword} {entries[0][1]} is not a number") from None
    if not values:
        raise BlockTestError(f"{source}: {keyword} entry is empty, so its corner is unknown")
    return values


def check_corner(tree, corner, source):
    """Refuse an SDF whose voltage or temperature is not that of the corner named."""
    voltage, temperature = CORNERS[corner]
    for keyword, wanted, unit in (("VOLTAGE", voltage, "V"), ("TEMPERATURE", temperature, "C")):
        for value in header_values(tree, keyword, source):
            if abs(value - wanted) > 0.0005:
                raise BlockTestError(f"{source}: {keyword} {value:g} {unit} is not that of the corner {corner} "
                                     f"({wanted:g} {unit})")


# Make SDF that Icarus reads

def delay_value(delay, source):
    """The largest number of one delay value such as (0.1::0.2) or (0.1), None when it is empty."""
    if not isinstance(delay, list) or len(delay) > 1:
        raise BlockTestError(f"{source}: delay value {write_sdf(delay)} is not one triple")
    values = []
    for field in delay[0].split(":") if delay else ():
        if field == "":
            continue
        try:
            values.append(float(field))
        except ValueError:
            raise BlockTestError(f"{source}: delay value {write_sdf(delay)} is not a number") from None
    return max(values) if values else None


def larger(first, second):
    if first is None:
        return second
    if second is None:
        return first
    return max(first, second)


@dataclass
class Conversion:
    sdf: list
    iopaths: int
    merged: int
    interconnects: int
    largest_interconnect: float


def convert_sdf(tree, source):
    """Keep one unconditional IOPATH per pin pair and edge with the largest value of its entries, and drop
    INTERCONNECT and TIMINGCHECK entries.

    OpenROAD writes min::max with the typical value empty, which Icarus takes by default. Icarus gives every module path between two pins the delay of any IOPATH that names them, whatever its
    condition, skips COND entries, and stops reading the file at a COND whose expression holds ~. Its
    INTERCONNECT annotation reported errors on nets of the own netlist, so wire delays are dropped and their
    largest is reported."""
    header = [part for part in tree if not (isinstance(part, list) and part and part[0] == "CELL")]
    cells = [part for part in tree if isinstance(part, list) and part and part[0] == "CELL"]
    out = [header[0]] + [part for part in header[1:] if part[0] not in ("VOLTAGE", "TEMPERATURE")]
    iopaths = merged = interconnects = 0
    largest_interconnect = 0.0
    for cell in cells:
        kept = [part for part in cell[1:] if isinstance(part, list) and part[0] in ("CELLTYPE", "INSTANCE")]
        paths = {}
        for timing in cell[1:]:
            if not isinstance(timing, list) or timing[0] != "DELAY":
                continue
            for mode in timing[1:]:
                if not isinstance(mode, list) or mode[0] != "ABSOLUTE":
                    raise BlockTestError(f"{source}: delay type {write_sdf(mode)} is not ABSOLUTE")
                for entry in mode[1:]:
                    kind = entry[0] if isinstance(entry, list) and entry else None
                    if kind == "INTERCONNECT":
                        interconnects += 1
                        for value in entry[3:]:
                            largest_interconnect = larger(largest_interconnect, delay_value(value, source))
                        continue
                    if kind == "COND":
                        merged += 1
                        entry = entry[-1]
                    if not isinstance(entry, list) or entry[0] != "IOPATH" or len(entry) < 4:
                        raise BlockTestError(f"{source}: entry {write_sdf(entry)} is not an IOPATH")
                    iopaths += 1
                    key = (write_sdf(entry[1]), entry[2])
                    values = [delay_value(value, source) for value in entry[3:]]
                    if key in paths and len(paths[key]) != len(values):
                        raise BlockTestError(f"{source}: IOPATH {key[0]} {key[1]} with "
                                             f"{len(paths[key])} and {len(values)} delay values")
                    old = paths.get(key, [None] * len(values))
                    paths[key] = [larger(before, value) for before, value in zip(old, values)]
        if paths:
            entries = [["IOPATH", source_port, target]
                       + [[] if value is None else [f"{value:.4f}"] for value in values]
                       for (source_port, target), values in paths.items()]
            kept.append(["DELAY", ["ABSOLUTE"] + entries])
        out.append(["CELL"] + kept)
    return Conversion(out, iopaths, merged, interconnects, largest_interconnect)


def split_path(path, divider):
    """Parts of an SDF instance path, each unescaped, with whether it held an escape."""
    parts = []
    current = ""
    escaped = False
    index = 0
    while index < len(path):
        character = path[index]
        if character == "\\" and index + 1 < len(path):
            current += path[index + 1]
            escaped = True
            index += 2
            continue
        if character == divider:
            parts.append((current, escaped))
            current = ""
            escaped = False
        else:
            current += character
        index += 1
    parts.append((current, escaped))
    return parts


def plain_name(name):
    """A simple Verilog identifier for an escaped one: Icarus finds no SDF instance whose name holds a dot."""
    plain = re.sub(r"[^A-Za-z0-9_$]", "_", name)
    if not re.match(r"[A-Za-z_]", plain):
        plain = "_" + plain
    return plain


def rename_instances(tree):
    divider = "/"
    for part in tree:
        if isinstance(part, list) and part and part[0] == "DIVIDER" and len(part) == 2:
            divider = part[1]
    for cell in tree:
        if not (isinstance(cell, list) and cell and cell[0] == "CELL"):
            continue
        for part in cell:
            if isinstance(part, list) and part and part[0] == "INSTANCE" and len(part) == 2:
                names = [plain_name(name) if escaped else name for name, escaped in split_path(part[1], divider)]
                part[1] = divider.join(names)
    return tree


# Copy the netlist with plain names

ESCAPED = re.compile(r"\\(\S+)")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def plain_netlist(text, source):
    escaped = sorted({match.group(1) for match in ESCAPED.finditer(text)})
    names = {}
    plain = set(IDENTIFIER.findall(ESCAPED.sub(" ", text)))
    for name in escaped:
        new = plain_name(name)
        if new != name and (new in plain or new in names.values()):
            raise BlockTestError(f"{source}: escaped name {name} and another name both become {new}")
        names[name] = new
    return ESCAPED.sub(lambda match: names[match.group(1)], text), len(escaped)


def defines(text, module):
    return re.search(rf"^\s*module\s+{re.escape(module)}\b", text, re.MULTILINE) is not None


def instantiates(text, module):
    return re.search(rf"^\s*{re.escape(module)}\s", text, re.MULTILINE) is not None


def reference_copy():
    texts = []
    for path in REFERENCE:
        if not path.is_file():
            raise BlockTestError(f"reference {path} is missing")
        text = path.read_text()
        for old, new in RENAMES.items():
            text = re.sub(rf"\b{old}\b", new, text)
        texts.append(text)
    return "\n".join(texts)


# Judge the simulation's output

def judge(lines, annotated, delay_names, corner):
    """Checks and mismatches from the testbench's output at a corner; anything unparsed, missing or failed raises."""
    faults = [line for line in lines if line.startswith(SDF_FAULTS)]
    if faults:
        raise BlockTestError(f"SDF not applied in full: {faults[0]} ({len(faults)} such lines)")
    errors = [line for line in lines if line.startswith("blocktest error:")]
    if errors:
        raise BlockTestError(f"the testbench stopped: {errors[0]}")

    # Summary and listed mismatches
    summaries = [line for line in lines if line.startswith(SUMMARY_START)]
    if not summaries:
        raise BlockTestError("the testbench printed no summary line")
    if len(summaries) > 1:
        raise BlockTestError(f"the testbench printed {len(summaries)} summary lines")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise BlockTestError(f"summary line not understood: {summaries[0]}")
    checks, mismatches = int(match.group(1)), int(match.group(2))
    listed = sum(1 for line in lines if line.startswith("blocktest mismatch:"))
    if listed != mismatches:
        raise BlockTestError(f"the summary gives {mismatches} mismatches and the log lists {listed}")

    # Netlist delays
    delays = {}
    for line in lines:
        if line.startswith("blocktest delay "):
            found = DELAY_LINE.match(line)
            if not found:
                raise BlockTestError(f"delay line not understood: {line}")
            try:
                delays[found.group(1)] = None if found.group(2) is None else float(found.group(2))
            except ValueError:
                raise BlockTestError(f"delay line not understood: {line}") from None

    # Corner the testbench ran at
    corners = [line for line in lines if line.startswith("blocktest corner:")]
    if len(corners) != 1:
        raise BlockTestError(f"the testbench printed {len(corners)} corner lines")
    found = CORNER_LINE.match(corners[0])
    if not found:
        raise BlockTestError(f"corner line not understood: {corners[0]}")
    if found.group(1) != corner:
        raise BlockTestError(f"the testbench ran at corner {found.group(1)}, and the runner named {corner}")

    # Entries printed without a judgement, which must be exactly those of the corner
    unjudged = []
    for line in lines:
        if line.startswith("blocktest unjudged:"):
            entry = UNJUDGED_LINE.match(line)
            if not entry:
                raise BlockTestError(f"unjudged line not understood: {line}")
            if entry.group(5) != corner or entry.group(1) not in UNJUDGED[corner] or entry.group(1) in unjudged:
                raise BlockTestError(f"the testbench left an entry unjudged that it must judge at {corner}: {line}")
            unjudged.append(entry.group(1))
    if len(unjudged) != len(UNJUDGED[corner]):
        raise BlockTestError(f"the testbench printed {len(unjudged)} unjudged entries at {corner}, "
                             f"where {len(UNJUDGED[corner])} are expected")

    # Count of checks judged
    if checks == 0:
        raise BlockTestError("the testbench made no checks")
    if checks != CHECKS[corner]:
        raise BlockTestError(f"the testbench judged {checks} checks at corner {corner}, where {CHECKS[corner]} "
                             f"are expected")
    if annotated and not mismatches:
        for name in delay_names:
            if name not in delays:
                raise BlockTestError(f"the testbench printed no delay {name}")
            if delays[name] is None or delays[name] <= 0.0:
                raise BlockTestError(f"delay {name} is {delays[name]} with SDF, so the SDF did not reach the netlist")
    return Result(checks, mismatches, delays, tuple(lines), tuple(unjudged))


# Compile and run

def tool(name):
    found = shutil.which(name)
    if not found:
        raise BlockTestError(f"{name} is not on PATH")
    return found


def kit_models():
    pdk = Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))
    models = [pdk / model for model in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise BlockTestError(f"kit model {model} is missing")
    return models


def prepare(netlist, top, sdf, folder, corner):
    """Write the reference, the netlist and the SDF that Icarus reads into the run folder."""
    if not netlist.is_file():
        raise BlockTestError(f"netlist {netlist} is missing")
    if sdf is not None and not sdf.is_file():
        raise BlockTestError(f"SDF {sdf} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    text, escaped = plain_netlist(netlist.read_text(), netlist)
    if not defines(text, top):
        raise BlockTestError(f"netlist {netlist} has no module {top}")
    sources = [folder / "reference.v", folder / "netlist.v"]
    sources[0].write_text(reference_copy())
    sources[1].write_text(text)
    print(f"blocktest: netlist {netlist}, top {top}, {escaped} escaped names made plain", flush=True)
    if instantiates(text, READOUT_MODULE) and not defines(text, READOUT_MODULE):
        if not READOUT.is_file():
            raise BlockTestError(f"read-out netlist {READOUT} is missing")
        sources.append(READOUT)
        print(f"blocktest: read-out module from {READOUT}", flush=True)
    converted = None
    if sdf is not None:
        tree = parse_sdf(sdf.read_text(), sdf)
        check_corner(tree, corner, sdf)
        conversion = convert_sdf(rename_instances(tree), sdf)
        if conversion.iopaths == 0:
            raise BlockTestError(f"SDF {sdf} has no IOPATH entry")
        converted = folder / "netlist.sdf"
        converted.write_text(write_sdf(conversion.sdf) + "\n")
        print(f"blocktest: SDF {sdf} at corner {corner}, {conversion.iopaths} IOPATH entries "
              f"({conversion.merged} with COND, each pin pair given its largest), {conversion.interconnects} "
              f"INTERCONNECT entries dropped, the largest {conversion.largest_interconnect:.4f} ns", flush=True)
    return sources, converted


def run_corner(sdf, corner):
    """The corner of a run: the one named, typ for an SDF without a name, none without SDF."""
    if sdf is None:
        if corner not in (None, NO_CORNER):
            raise BlockTestError(f"corner {corner} is named without SDF")
        return NO_CORNER
    if corner is None:
        return "typ"
    if corner not in CORNERS:
        raise BlockTestError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    return corner


def echoed_run(command, folder, log_name="sim.log"):
    """Run a simulation in its folder, echoing and logging each line, and return its status and lines."""
    lines = []
    with open(Path(folder) / log_name, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
        for line in process.stdout:
            log.write(line)
            line = line.rstrip("\n")
            lines.append(line)
            print(line, flush=True)
        status = process.wait()
    return status, lines


def simulate(netlist, top, sdf, folder, corner=None):
    corner = run_corner(sdf, corner)
    iverilog, vvp = tool(IVERILOG), tool(VVP)
    folder = folder.resolve()
    models = kit_models() + sorted(OWN_MODELS.glob("*.v"))
    if not TESTBENCH.is_file():
        raise BlockTestError(f"testbench {TESTBENCH} is missing")
    sources, converted = prepare(netlist, top, sdf, folder, corner)

    # Compile
    command = [iverilog, "-g2012", "-s", "pixel_counter_tb", f"-DNETLIST={top}", "-o", str(folder / "sim.vvp")]
    if converted is not None:
        command += ["-gspecify", f'-DSDF_FILE="{converted}"']
    command += [str(TESTBENCH)] + [str(source) for source in sources]
    for model in models:
        command += ["-l", str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        lines = [line for line in (compiled.stdout + compiled.stderr).splitlines() if "warning" not in line]
        raise BlockTestError(f"iverilog failed with status {compiled.returncode}: " + " | ".join(lines[:5]))
    print(f"blocktest: compiled {'with SDF' if converted else 'without SDF, every delay zero'}", flush=True)

    # Run at the corner and echo the testbench's lines
    command = [vvp, "-n", str(folder / "sim.vvp"), "-sdf-warn"]
    if converted is not None:
        command.append(f"+corner={corner}")
    status, lines = echoed_run(command, folder)
    if status != 0:
        raise BlockTestError(f"vvp ended with status {status}")
    return judge(lines, converted is not None, DELAY_NAMES, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.blocktest",
                                     description="Run one netlist of the pixel counter against its RTL in Icarus")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--top", required=True, help="the netlist's top module")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--sdf", type=Path, help="SDF of the netlist")
    choice.add_argument("--no-sdf", action="store_true", help="run with zero delays")
    parser.add_argument("--corner", help="corner of the SDF, typ (the default) or slow")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    run = f"{arguments.top} at {arguments.corner or ('typ' if arguments.sdf else NO_CORNER)}"
    try:
        result = simulate(arguments.netlist, arguments.top, arguments.sdf, arguments.out, arguments.corner)
    except BlockTestError as error:
        print(f"blocktest {run}: FAIL, {error}", flush=True)
        return 1
    elapsed = time.monotonic() - started
    if result.mismatches:
        print(f"blocktest {run}: FAIL, {result.mismatches} mismatches in {result.checks} checks "
              f"({elapsed:.1f} s)", flush=True)
        return 1
    unjudged = "".join(f", not judged: {entry}" for entry in result.unjudged)
    print(f"blocktest {run}: pass, {result.checks} checks, no mismatch{unjudged} ({elapsed:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
