# Energy bench of the two pixel counters

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import pulsebench, truth
from . import stimulus as stimulus_module
from .extract import BUFFER, VERSIONS, subcircuits

NETLISTS = "build/energy"
RAMP_NS = 0.05
STEP_NS = 0.02
# The step grows to 5 ns only where nothing switches, and a one-pulse run gave the same energies to 5 digits as
# with 1 ns, in 60% of the time
MAX_STEP_NS = 5.0
OUTPUT_LOAD_FF = 10.0
# Gear integration, because the trapezoidal rule leaves ringing in the supply currents at rest. A reltol of
# 1e-4 runs in about half the time of 1e-5 and moves no figure by more than 1% (doc/energy.md). The fill cells
# hold metal that is connected to nothing, which has no DC path without a shunt; 1e15 ohm at every node draws
# a few pW in all, against leakage of some nW.
OPTIONS = "method=gear reltol=1e-4 klu rshunt=1e15"
OUTPUTS = ("HIT", "CSIZE[0]", "CSIZE[1]", "CSIZE[2]") + tuple(f"COL[{bit}]" for bit in range(8))
PARTS = ("block", "clock", "input")
# A read-out bit must sit within this fraction of the supply from a rail
RAIL_FRACTION = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


INNER = re.compile(r"^a_\d+_\d+#$")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Version:
    name: str
    energy_per_increment_fj: float
    idle_energy_per_cycle_fj: float
    leakage_nw: float
    parts: dict
    counts: dict


def node(version, pin):
    return f"{version}_{re.sub(r'[^a-z0-9]', '', pin.lower())}"


def supply(version, part):
    return f"vdd_{version}_{part}"


def pwl(edges, vdd, ramp=RAMP_NS):
    """A PWL source for a list of (time, level), each edge starting at its time."""
    points = [(0.0, edges[0][1])]
    for time, level in edges[1:]:
        previous = points[-1][1]
        if time <= points[-1][0]:
            raise BenchError(f"edge at {time} ns does not follow the one before")
        points += [(time, previous), (time + ramp, level)]
    return "PWL(" + " ".join(f"{time:.4f}n {level * vdd:.4g}" for time, level in points) + ")"


def instance(name, subckt, ports, connections):
    """An instance wired by port name. Magic brings some inner nets of a cell out as ports (a_X_Y#), and each of
    those gets a node of its own."""
    connections = {**{port: f"{name}_{port}" for port in ports if INNER.match(port)}, **connections}
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{subckt}: no connection for port {', '.join(missing)}")
    return f"x{name} " + " ".join(connections[port] for port in ports) + f" {subckt}"


def deck_text(stimulus, ports, header, netlists, vdd, title, stop=None):
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += ["", f".options {OPTIONS}", f".param vdd={vdd:g}", ""]

    # Ideal inputs, shared by both versions
    for pin in stimulus_module.INPUTS:
        lines.append(f"vin_{node('in', pin)} {node('in', pin)} 0 {pwl(stimulus.edges[pin], vdd)}")

    # Each version with its own supplies, input buffers and loads
    for version in VERSIONS:
        block = f"pixel_counter_{version}"
        lines.append("")
        lines += [f"v{part}_{version} {supply(version, part)} 0 {vdd:g}" for part in PARTS]
        for pin in stimulus_module.INPUTS:
            part = "clock" if pin == "CLK" else "input"
            lines.append(instance(f"buffer_{node(version, pin)}", BUFFER, ports[BUFFER],
                                  {"A": node("in", pin), "X": node(version, pin), "VDD": supply(version, part),
                                   "VSS": "0"}))
        connections = {pin: node(version, pin) for pin in stimulus_module.INPUTS + OUTPUTS}
        connections.update(VDD=supply(version, "block"), VSS="0")
        lines.append(instance(version, block, ports[block], connections))
        lines += [f"cload_{node(version, pin)} {node(version, pin)} 0 {OUTPUT_LOAD_FF:g}f" for pin in OUTPUTS]
    lines += ["", control_text(stimulus, vdd, stop), ".end"]
    return "\n".join(lines) + "\n"


def control_text(stimulus, vdd, stop=None):
    """The transient and its measures; a run cut short by stop only times the simulation."""
    saved = [f"i(v{part}_{version})" for version in VERSIONS for part in PARTS]
    saved += [f"v({node(version, f'COL[{bit}]')})" for version in VERSIONS for bit in range(8)]
    lines = [".control", "save " + " ".join(saved), f"tran {STEP_NS}n {stop or stimulus.stop:g}n 0 {MAX_STEP_NS}n"]
    if stop is not None:
        return "\n".join(lines + ["rusage time", ".endc"])
    for version in VERSIONS:
        for part in PARTS:
            source = f"v{part}_{version}"
            lines.append(f"let p_{version}_{part} = -i({source}) * {vdd:g}")
            for window in stimulus.windows:
                how = "avg" if window.name == "leakage" else "integ"
                lines.append(f"meas tran {version}_{part}_{window.name} {how} p_{version}_{part} "
                             f"from={window.start:g}n to={window.end:g}n")
        for sample in stimulus.samples:
            for bit in range(8):
                lines.append(f"meas tran {version}_col{bit}_{sample.name} find v({node(version, f'COL[{bit}]')}) "
                             f"at={sample.time:g}n")
    lines.append(".endc")
    return "\n".join(lines)


def parse(text, names):
    """Last value printed under each wanted name; a missing one or an ngspice error raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if truth.TROUBLE.search(line):
            raise BenchError(f"ngspice error in log line {number}: {line.strip()}")
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = sorted(set(names) - set(values))
    if missing:
        raise BenchError(f"the log gives no {', '.join(missing[:6])}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return values


def wanted_names(stimulus):
    names = [f"{version}_{part}_{window.name}" for version in VERSIONS for part in PARTS
             for window in stimulus.windows]
    names += [f"{version}_col{bit}_{sample.name}" for version in VERSIONS for sample in stimulus.samples
              for bit in range(8)]
    return names


def read_count(values, version, sample, vdd):
    """The count on COL, or an error when a bit sits between the rails."""
    count = 0
    for bit in range(8):
        level = values[f"{version}_col{bit}_{sample}"]
        if abs(level) <= RAIL_FRACTION * vdd:
            continue
        if abs(level - vdd) <= RAIL_FRACTION * vdd:
            count |= 1 << bit
            continue
        raise BenchError(f"{version}: COL[{bit}] is at {level:.3f} V at the {sample} read-out, not at a rail")
    return count


def version_figures(values, stimulus, version, vdd):
    """Energy per increment, per idle period and leakage of one version, over all its supplies."""
    per = {"window": stimulus.pulses, "idle": stimulus_module.IDLE_PERIODS}
    parts = {(part, name): values[f"{version}_{part}_{name}"] / per[name] * 1e15 for part in PARTS for name in per}
    total = {name: sum(parts[(part, name)] for part in PARTS) for name in per}
    leakage = sum(values[f"{version}_{part}_leakage"] for part in PARTS) * 1e9
    counts = {sample.name: read_count(values, version, sample.name, vdd) for sample in stimulus.samples}
    return Version(version, total["window"], total["idle"], leakage, parts, counts)


def misses(versions, stimulus):
    """Every read-out that differs from the stimulus's count."""
    found = []
    for version in versions:
        for sample in stimulus.samples:
            if version.counts[sample.name] != sample.count:
                found.append(f"{version.name} reads {version.counts[sample.name]} {sample.name} the window, "
                             f"not {sample.count}")
    return found


def ratios(own, kit):
    for name, value in (("energy per increment", kit.energy_per_increment_fj),
                        ("idle energy", kit.idle_energy_per_cycle_fj), ("leakage", kit.leakage_nw)):
        if value <= 0:
            raise BenchError(f"the kit-only {name} is {value:g}, not positive")
    return {
        "energy_ratio": own.energy_per_increment_fj / kit.energy_per_increment_fj,
        "idle_ratio": own.idle_energy_per_cycle_fj / kit.idle_energy_per_cycle_fj,
        "leakage_ratio": own.leakage_nw / kit.leakage_nw,
    }


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def substitute(text, cell, ports):
    """The block netlist without its own definition of cell, and with each instance of cell wired by pin name
    to a definition with the given ports. Nets that the block's definition brought out beyond those ports keep
    only their wiring capacitance."""
    kept = []
    block_ports = None
    inside = False
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            if block_ports is not None:
                raise BenchError(f"the block defines {cell} twice")
            block_ports, inside = tokens[2:], True
        elif inside:
            inside = not (tokens and tokens[0].lower() == ".ends")
        else:
            kept.append(line)
    if block_ports is None:
        raise BenchError(f"the block does not define {cell}")
    missing = [port for port in ports if port not in block_ports]
    if missing:
        raise BenchError(f"the block's {cell} has no pin {', '.join(missing)}")
    lines = []
    instances = 0
    for line in kept:
        tokens = line.split()
        if tokens and tokens[0][:1] in "Xx" and tokens[-1] == cell:
            nodes = tokens[1:-1]
            if len(nodes) != len(block_ports):
                raise BenchError(f"{tokens[0]} has {len(nodes)} nodes where {cell} has {len(block_ports)} ports")
            by_port = dict(zip(block_ports, nodes))
            line = " ".join([tokens[0]] + [by_port[port] for port in ports] + [cell])
            instances += 1
        lines.append(line)
    if instances == 0:
        raise BenchError(f"the block holds no instance of {cell}")
    return "\n".join(lines) + "\n", instances


def prefix_cells(text, prefix, keep):
    """The netlist with every subcircuit but those in keep renamed with the prefix, so that two blocks'
    extractions of one kit cell, whose inner ports can differ, never meet in one deck."""
    lines = logical_lines(text)
    defined = {line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    renamed = defined - set(keep)
    result = []
    for line in lines:
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] in renamed:
            tokens[1] = prefix + tokens[1]
            line = " ".join(tokens)
        elif tokens and tokens[0][:1] in "Xx" and tokens[-1] in renamed:
            tokens[-1] = prefix + tokens[-1]
            line = " ".join(tokens)
        result.append(line)
    return "\n".join(result) + "\n"


def prepare(paths, given, work):
    """Write each block's netlist for the deck, with the given cells taken out, and return the paths and the
    number of instances that now use a given cell."""
    written = []
    taken = 0
    for path in paths:
        text = path.read_text()
        top = path.stem
        for cell, cell_ports in given.items():
            if cell in subcircuits(text):
                text, instances = substitute(text, cell, cell_ports)
                print(f"counter_energy: {top} takes {instances} {cell} from signoff's netlist", flush=True)
                taken += instances
        if top.startswith("pixel_counter_"):
            text = prefix_cells(text, top.removeprefix("pixel_counter_") + "__", [top, *given])
        out = Path(work) / path.name
        out.write_text(text)
        written.append(out.resolve())
    return written, taken


def load_ports(folder):
    ports = {}
    paths = []
    for name in [f"pixel_counter_{version}" for version in VERSIONS] + [BUFFER]:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing (run make block, which extracts it)")
        found = subcircuits(path.read_text())
        if name not in found:
            raise BenchError(f"{path} has no .subckt {name}")
        ports[name] = found[name]
        paths.append(path.resolve())
    return ports, paths


def environment():
    """The corner that signoff gives the bench, as the pulse bench reads it."""
    try:
        return pulsebench.environment()
    except pulsebench.BenchError as error:
        raise BenchError(str(error)) from None


def run(stimulus, header, folder, vdd, title, cells, netlists=NETLISTS):
    """Simulate both blocks with every cell that the cells netlist defines taken from it."""
    cells = Path(cells)
    if not cells.is_file():
        raise BenchError(f"{cells} is missing")
    given = subcircuits(cells.read_text())
    if not given:
        raise BenchError(f"{cells} defines no cell")
    ports, paths = load_ports(netlists)
    work = Path(folder) / "energy"
    work.mkdir(parents=True, exist_ok=True)
    used, taken = prepare(paths, given, work)
    if taken == 0:
        raise BenchError(f"no block holds a cell of {cells}")
    text = deck_text(stimulus, ports, Path(header).resolve(), [cells.resolve(), *used], vdd, title)
    try:
        log = truth.run_ngspice(text, work, timeout=None)
    except truth.TruthError as error:
        raise BenchError(str(error)) from error
    values = parse(log, wanted_names(stimulus))
    return [version_figures(values, stimulus, version, vdd) for version in VERSIONS]


def report(versions, stimulus):
    for version in versions:
        print(f"{version.name}_energy_per_increment_fj = {version.energy_per_increment_fj:.5g}")
        print(f"{version.name}_idle_energy_per_cycle_fj = {version.idle_energy_per_cycle_fj:.5g}")
        print(f"{version.name}_leakage_nw = {version.leakage_nw:.5g}")
        for (part, name), value in version.parts.items():
            what = "per_increment" if name == "window" else "per_idle_cycle"
            print(f"{version.name}_{part}_energy_{what}_fj = {value:.5g}")
        for sample in stimulus.samples:
            print(f"{version.name}_count_{sample.name} = {version.counts[sample.name]}")
    found = misses(versions, stimulus)
    if found:
        for miss in found:
            print(f"counter_energy: {miss}, so no ratio is given", file=sys.stderr)
        return 1
    own, kit = versions
    for name, value in ratios(own, kit).items():
        print(f"{name} = {value:.4g}")
    return 0


def main():
    try:
        found, vdd = environment()
        stimulus = stimulus_module.build()
        corner = found["SIGNOFF_CORNER"]
        print(f"counter_energy: {stimulus.pulses} pulses, {stimulus.stop:g} ns at {corner}", flush=True)
        versions = run(stimulus, found["SIGNOFF_HEADER"], found["SIGNOFF_DIR"], vdd,
                       f"counter_energy, both pixel counters at {corner}", found["SIGNOFF_NETLIST"])
    except (BenchError, stimulus_module.StimulusError, OSError) as error:
        print(f"counter_energy: {error}", file=sys.stderr)
        return 1
    return report(versions, stimulus)


if __name__ == "__main__":
    sys.exit(main())
