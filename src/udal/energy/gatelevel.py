# Gate-level run of the energy stimulus

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import blocktest
from ..blocksummary import netlist_path
from . import stimulus as stimulus_module
from .extract import BUFFER, VERSIONS

ROOT = Path(__file__).resolve().parents[3]
TESTBENCH = ROOT / "block" / "tb" / "pixel_counter_energy_tb.v"
TOP = "pixel_counter_energy_tb"
SDF = "{version}/pixel_counter_{version}.sdf"
CORNER = "typ"
# Instance name of the routed block in its wrapper
BLOCK = "block"

READ_OUT = re.compile(r"^energy read-out (own|kit) (\w+): COL ([01xz]{8}) at (\S+) ns, expected (\d+)$")
MISS_START = "energy miss:"
SUMMARY = re.compile(r"^energy summary: (\d+) read-outs, (\d+) misses, stopped at (\S+) ns$")
TIMESCALE_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class GateLevelError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    netlists: dict
    names: dict
    wrappers: dict
    vcd: Path
    counts: dict


# Names of the wrapper

def signal(pin):
    """Lower-case Verilog name of an input pin, NHIT[0] as nhit0."""
    return re.sub(r"[^a-z0-9_]", "", pin.lower())


def outer_net(pin):
    """The wrapper's net on one pin of the block: a buffer's output for an input, the port itself otherwise."""
    if pin.startswith("NHIT["):
        return f"nhit_buffered[{pin[5]}]"
    if pin in stimulus_module.INPUTS:
        return f"{signal(pin)}_buffered"
    return pin


def wrapper_name(version):
    return f"energy_{version}"


def wrapper_text(version):
    """The routed block of one version behind one kit buffer per input pin, as in the transistor-level deck."""
    block = f"pixel_counter_{version}"
    lines = [f"// {block} behind its input buffers", ""]
    lines.append(f"module {wrapper_name(version)} (CLK, RESET_B, CLR_B, DISC, SEL, MASK, NHIT, HIT, COL, CSIZE);")
    lines += ["", "    input CLK;", "    input RESET_B;", "    input CLR_B;", "    input DISC;", "    input SEL;",
              "    input MASK;", "    input [2:0] NHIT;", "    output HIT;", "    inout [7:0] COL;",
              "    output [2:0] CSIZE;", ""]
    scalars = [pin for pin in stimulus_module.INPUTS if "[" not in pin]
    lines += [f"    wire {signal(pin)}_buffered;" for pin in scalars]
    lines += ["    wire [2:0] nhit_buffered;", ""]
    for pin in stimulus_module.INPUTS:
        lines.append(f"    {BUFFER} buffer_{signal(pin)} (.A({pin}), .X({outer_net(pin)}));")
    connections = [f".{pin}({signal(pin)}_buffered)" for pin in scalars] + [".NHIT(nhit_buffered)", ".HIT(HIT)",
                                                                              ".COL(COL)", ".CSIZE(CSIZE)"]
    lines += ["", f"    {block} {BLOCK} ({', '.join(connections)});", "", "endmodule"]
    return "\n".join(lines) + "\n"


# Files of the testbench

def plan_text(stimulus, sdf, vcd):
    window = stimulus.window("window")
    before, after = (sample_named(stimulus, name) for name in ("before", "after"))
    lines = [
        f"localparam real WINDOW_START_NS = {window.start:.3f};",
        f"localparam real BEFORE_NS = {before.time:.3f};",
        f"localparam integer BEFORE_COUNT = {before.count};",
        f"localparam real AFTER_NS = {after.time:.3f};",
        f"localparam integer AFTER_COUNT = {after.count};",
        f"localparam real STOP_NS = {stimulus.stop:.3f};",
        f'`define VCD_FILE "{vcd}"',
    ]
    lines += [f'`define {version.upper()}_SDF "{path}"' for version, path in sdf.items() if path is not None]
    return "\n".join(lines) + "\n"


def sample_named(stimulus, name):
    for sample in stimulus.samples:
        if sample.name == name:
            return sample
    raise GateLevelError(f"the stimulus has no {name} sample")


def converted_sdf(sdf, folder, version):
    """The typical SDF in the form that Icarus reads, from the block test's conversion."""
    if not sdf.is_file():
        raise GateLevelError(f"SDF {sdf} is missing (run make block)")
    try:
        tree = blocktest.parse_sdf(sdf.read_text(), sdf)
        blocktest.check_corner(tree, CORNER, sdf)
        conversion = blocktest.convert_sdf(blocktest.rename_instances(tree), sdf)
    except blocktest.BlockTestError as error:
        raise GateLevelError(str(error)) from None
    if conversion.iopaths == 0:
        raise GateLevelError(f"SDF {sdf} has no IOPATH entry")
    path = folder / f"pixel_counter_{version}.sdf"
    path.write_text(blocktest.write_sdf(conversion.sdf) + "\n")
    print(f"energy gate-level: {version} SDF {sdf}, {conversion.iopaths} IOPATH entries, "
          f"{conversion.interconnects} INTERCONNECT entries dropped", flush=True)
    return path


def plain_copy(netlist, folder, version):
    """The routed netlist with plain names, which both Icarus and the power script read, and the plain name of
    each escaped one."""
    if not netlist.is_file():
        raise GateLevelError(f"netlist {netlist} is missing (run make block)")
    original = netlist.read_text()
    try:
        text, escaped = blocktest.plain_netlist(original, netlist)
    except blocktest.BlockTestError as error:
        raise GateLevelError(str(error)) from None
    if not blocktest.defines(text, f"pixel_counter_{version}"):
        raise GateLevelError(f"netlist {netlist} has no module pixel_counter_{version}")
    names = {match.group(1): blocktest.plain_name(match.group(1)) for match in blocktest.ESCAPED.finditer(original)}
    path = folder / f"pixel_counter_{version}.v"
    path.write_text(text)
    print(f"energy gate-level: {version} netlist {netlist}, {escaped} escaped names made plain", flush=True)
    sources = [path]
    if blocktest.instantiates(text, blocktest.READOUT_MODULE) and not blocktest.defines(text, blocktest.READOUT_MODULE):
        sources.append(blocktest.READOUT)
        print(f"energy gate-level: {version} read-out module from {blocktest.READOUT}", flush=True)
    return sources, names


# Judge the testbench's output

def judge(lines, stimulus):
    """The count each version reads at each sample; a miss, a missing line or an unparsed one raises."""
    summaries = [line for line in lines if line.startswith("energy summary:")]
    if len(summaries) != 1:
        raise GateLevelError(f"the testbench printed {len(summaries)} summary lines")
    summary = SUMMARY.match(summaries[0])
    if not summary:
        raise GateLevelError(f"summary line not understood: {summaries[0]}")
    counts = {}
    for line in lines:
        if not line.startswith("energy read-out "):
            continue
        found = READ_OUT.match(line)
        if not found:
            raise GateLevelError(f"read-out line not understood: {line}")
        version, sample, column, _, expected = found.groups()
        if (version, sample) in counts:
            raise GateLevelError(f"{version} is read twice {sample} the window")
        wanted = sample_named(stimulus, sample).count
        if int(expected) != wanted:
            raise GateLevelError(f"the testbench expects {expected} {sample} the window, the stimulus {wanted}")
        counts[(version, sample)] = int(column, 2) if set(column) <= {"0", "1"} else None

    # Every version at every sample, each with its count
    missing = [f"{version} {sample.name}" for version in VERSIONS for sample in stimulus.samples
               if (version, sample.name) not in counts]
    if missing:
        raise GateLevelError(f"the testbench printed no read-out of {', '.join(missing)}")
    misses = []
    for version in VERSIONS:
        for sample in stimulus.samples:
            count = counts[(version, sample.name)]
            if count != sample.count:
                read = "an unknown value" if count is None else count
                misses.append(f"{version} reads {read} {sample.name} the window, not {sample.count}")
    listed = sum(1 for line in lines if line.startswith(MISS_START))
    if int(summary.group(2)) != listed or len(misses) != listed:
        raise GateLevelError(f"the summary gives {summary.group(2)} misses, the log lists {listed} and the "
                             f"read-outs show {len(misses)}")
    if int(summary.group(1)) != len(counts):
        raise GateLevelError(f"the summary gives {summary.group(1)} read-outs and the log {len(counts)}")
    if misses:
        raise GateLevelError("; ".join(misses))
    if abs(float(summary.group(3)) - stimulus.stop) > 0.001:
        raise GateLevelError(f"the testbench stopped at {summary.group(3)} ns, not at {stimulus.stop:g} ns")
    return counts


# Cut the waveform to one window

def timescale_ns(header):
    found = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", header)
    if not found or found.group(2) not in TIMESCALE_UNITS:
        raise GateLevelError("the VCD gives no timescale that is understood")
    return int(found.group(1)) * TIMESCALE_UNITS[found.group(2)]


def cut_vcd(text, start_ns, end_ns):
    """A VCD from start to end: every value at the start, the changes inside, and a last time stamp at the end.

    OpenSTA's read_vcd takes the first and the last time stamp of the file as the span over which it averages,
    so the cut file begins and ends exactly on the window."""
    marker = "$enddefinitions"
    if marker not in text:
        raise GateLevelError("the VCD has no $enddefinitions")
    split = text.index(marker)
    split = text.index("$end", split + len(marker)) + len("$end")
    header, body = text[:split], text[split:]
    tick = timescale_ns(header)
    start, end = round(start_ns / tick), round(end_ns / tick)
    if not 0 <= start < end:
        raise GateLevelError(f"window {start_ns:g} to {end_ns:g} ns is empty")

    # Replay the changes, keeping the values at the start and the changes inside the window
    values = {}
    inside = []
    time = None
    first = None
    tokens = iter(body.split())
    for token in tokens:
        if token.startswith("#"):
            try:
                time = int(token[1:])
            except ValueError:
                raise GateLevelError(f"time stamp {token} is not a number") from None
            first = time if first is None else first
            continue
        if token == "$comment":
            while next(tokens, "$end") != "$end":
                pass
            continue
        if token.startswith("$"):
            continue
        if time is None:
            raise GateLevelError(f"value {token} comes before the first time stamp")
        if token[0] in "bBrR":
            identifier = next(tokens, None)
            if identifier is None:
                raise GateLevelError(f"vector value {token} has no identifier")
            change = (identifier, f"{token} {identifier}")
        elif token[0] in "01xXzZ" and len(token) > 1:
            change = (token[1:], token)
        else:
            raise GateLevelError(f"VCD token {token} is not understood")
        if time <= start:
            values[change[0]] = change[1]
        elif time < end:
            inside.append((time, change[1]))
    if first is None or first > start:
        raise GateLevelError(f"the VCD starts after {start_ns:g} ns")
    if time < end:
        raise GateLevelError(f"the VCD ends at {time * tick:g} ns, before {end_ns:g} ns")
    if not values:
        raise GateLevelError(f"the VCD holds no value at {start_ns:g} ns")

    # Write the values at the start, the changes and the end
    lines = [header, f"#{start}", "$dumpvars", *values.values(), "$end"]
    now = start
    for at, change in inside:
        if at != now:
            lines.append(f"#{at}")
            now = at
        lines.append(change)
    lines.append(f"#{end}")
    return "\n".join(lines) + "\n"


# Compile and run

def run(folder, stimulus, work="build/block", netlists=None, sdfs=None):
    """Run both routed netlists behind their buffers through the stimulus; GateLevelError where anything fails."""
    try:
        iverilog, vvp = (Path(blocktest.tool(name)) for name in (blocktest.IVERILOG, blocktest.VVP))
    except blocktest.BlockTestError as error:
        raise GateLevelError(str(error)) from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlists = netlists or {version: netlist_path(work, version) for version in VERSIONS}
    sdfs = sdfs or {version: Path(work) / SDF.format(version=version) for version in VERSIONS}
    if not TESTBENCH.is_file():
        raise GateLevelError(f"testbench {TESTBENCH} is missing")

    # Write the plain netlists, their SDF, the wrappers and the stimulus
    plain, names, converted, wrappers = {}, {}, {}, {}
    for version in VERSIONS:
        plain[version], names[version] = plain_copy(Path(netlists[version]), folder, version)
        converted[version] = None if sdfs[version] is None else converted_sdf(Path(sdfs[version]), folder, version)
        wrappers[version] = folder / f"{wrapper_name(version)}.v"
        wrappers[version].write_text(wrapper_text(version))
    vcd = folder / "energy.vcd"
    (folder / "energy_plan.vh").write_text(plan_text(stimulus, converted, vcd))
    events = stimulus_module.verilog_events(stimulus)
    (folder / "energy_events.vh").write_text("\n".join(events) + "\n")
    print(f"energy gate-level: {len(events)} stimulus lines, run folder {folder}", flush=True)

    # Compile
    try:
        models = blocktest.kit_models() + sorted(blocktest.OWN_MODELS.glob("*.v"))
    except blocktest.BlockTestError as error:
        raise GateLevelError(str(error)) from None
    command = [str(iverilog), "-g2012", "-gspecify", "-s", TOP, "-I", str(folder), "-o", str(folder / "sim.vvp"),
               str(TESTBENCH)] + [str(wrappers[version]) for version in VERSIONS]
    sources = [source for version in VERSIONS for source in plain[version]]
    command += [str(source) for index, source in enumerate(sources) if source not in sources[:index]]
    for model in models:
        command += ["-l", str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        lines = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                 if "warning" not in line and "sorry" not in line]
        raise GateLevelError(f"iverilog failed with status {compiled.returncode}: " + " | ".join(lines[:5]))
    annotated = [version for version in VERSIONS if converted[version] is not None]
    print(f"energy gate-level: compiled, typical SDF on {', '.join(annotated) or 'no version'}", flush=True)

    # Run and echo the testbench's lines
    status, lines = blocktest.echoed_run([str(vvp), "-n", str(folder / "sim.vvp"), "-sdf-warn"], folder)
    if status != 0:
        raise GateLevelError(f"vvp ended with status {status}")
    faults = [line for line in lines if line.startswith(blocktest.SDF_FAULTS)]
    if faults:
        raise GateLevelError(f"SDF not applied in full: {faults[0]} ({len(faults)} such lines)")
    counts = judge(lines, stimulus)
    if not vcd.is_file():
        raise GateLevelError(f"the testbench wrote no {vcd}")
    return Run(folder, plain, names, wrappers, vcd, counts)


def window_vcd(run_result, stimulus, name):
    """Cut the run's VCD to one window of the stimulus and write it beside it."""
    window = stimulus.window(name)
    path = run_result.folder / f"energy_{name}.vcd"
    path.write_text(cut_vcd(run_result.vcd.read_text(), window.start, window.end))
    print(f"energy gate-level: {path.name} from {window.start:g} to {window.end:g} ns", flush=True)
    return path
