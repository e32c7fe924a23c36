# Second estimate of the pixel counters' energy

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..blocksummary import SummaryError, read_masters, results_folder
from . import bench
from . import gatelevel
from . import stimulus as stimulus_module
from .extract import VERSIONS

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "block" / "energy" / "power.tcl"
CONDITIONS = "typ_1p20V_25C"
OWN_LIBERTY = ROOT / "lib" / CONDITIONS
KIT_LIBERTY = Path("build/energy/lib") / CONDITIONS
OWN_PREFIX = "ud_"
STA = "sta"
# The two figures may differ by at most this factor either way
LIMIT = 1.5
# The bench's inputs ramp over the whole swing, and the Liberty slews run from 20% to 80% of it
SLEW_NS = bench.RAMP_NS * (0.8 - 0.2)
# Instance powers are printed to 7 digits, so their sum may miss the design's total by rounding
SUM_TOLERANCE = 1e-4

# Where signoff's run of signoff/udal.toml leaves the bench's output at the typical corner
BENCH_LOG = Path("build/signoff/udal/spec/counter_energy") / CONDITIONS / "command.log"
NO_PARASITICS = "none, pin capacitance only"
SPEF_COPY = "block.spef"

FIGURES = ("energy_per_increment_fj", "leakage_nw")
FIGURE_TITLES = {"energy_per_increment_fj": "energy per increment (fJ)", "leakage_nw": "leakage (nW)"}
WINDOWS = ("window", "leakage")
COLUMNS = ("internal", "switching", "leakage", "total")
BENCH_START = re.compile(r"^counter_energy: (\d+) pulses, (\S+) ns at (\S+)$")

ROLES = ("clock", "counter", "synchroniser", "flags", "readout", "rest")
ROLE_TITLES = {"clock": "clock", "counter": "counter", "synchroniser": "synchroniser",
               "flags": "request and hit flags", "readout": "read-out", "rest": "the rest"}

# Roles of named instances, the first match counting. The CLK input buffer, every clock tree buffer and the
# clock gate are clock. The own version's count enable is counter, because the kit-only version folds it into
# the counter's logic.
NAMED_ROLES = {
    "own": (
        ("clock", r"buffer_clk|block/clkbuf_\w+|block/clock_gate"),
        ("counter", r"block/count_\d|block/carry_\d|block/enable_gate|block/count_gate"),
        ("synchroniser", r"block/sync_\d"),
        ("flags", r"block/(request_flag|request_clear|reset_inverter|hit_flag|hit_clear)"),
        ("readout", r"block/readout_\w+"),
        ("rest", r"buffer_\w+|block/(cluster_arbiter|mask_gate|allow_flag|cluster_sum|size_low|size_high)"),
    ),
    "kit": (
        ("clock", r"buffer_clk|block/clkbuf_\w+"),
        ("counter", r"block/core_count_\d_\$_DFFE_PN0P_"),
        ("synchroniser", r"block/core_sync_\d_\$_DFF_PN0_"),
        ("flags", r"block/core_(request|hit)\$_DFF_PN0_"),
        ("readout", r"block/core_readout_\w+"),
        ("rest", r"buffer_\w+|block/core_allow\$_DFF_PN0_"),
    ),
}

INSTANCE_LINE = re.compile(r"^power instance: (\S+) (\S+) drives ?(.*)$")
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)$")


class EstimateError(Exception):
    pass


@dataclass(frozen=True)
class Power:
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass
class Report:
    """What one run of the power script printed."""
    parasitics: str
    design: dict
    instances: dict
    cells: dict
    loads: dict
    port_wires: dict


@dataclass
class Estimate:
    version: str
    energy_per_increment_fj: float
    leakage_nw: float
    roles: dict
    input_buffers_fj: float
    parasitics: str


# Read the bench's figures

def read_bench(text, stimulus, conditions=CONDITIONS):
    """Energy per increment and leakage of both versions from the bench's log at one corner."""
    sections = []
    for line in text.splitlines():
        started = BENCH_START.match(line.strip())
        if started:
            sections.append((started.groups(), []))
        elif sections:
            sections[-1][1].append(line)
    chosen = [section for section in sections if section[0][2] == conditions]
    if len(chosen) != 1:
        raise EstimateError(f"the bench log holds {len(chosen)} runs at {conditions}, where one is expected")
    (pulses, stop, _), lines = chosen[0]

    # The bench must have run the stimulus of the gate-level run
    if int(pulses) != stimulus.pulses or stop != f"{stimulus.stop:g}":
        raise EstimateError(f"the bench ran {pulses} pulses for {stop} ns, and the stimulus has "
                            f"{stimulus.pulses} pulses for {stimulus.stop:g} ns")
    wanted = [f"{version}_{figure}" for version in VERSIONS for figure in FIGURES]
    figures = {}
    for line in lines:
        name = line.split("=")[0].strip().lower()
        if name not in wanted:
            continue
        match = bench.VALUE.match(line)
        if not match or match.group(0).strip() != line.strip():
            raise EstimateError(f"bench line not understood: {line.strip()}")
        if name in figures:
            raise EstimateError(f"the bench gives {name} twice")
        value = float(match.group(2))
        if not math.isfinite(value) or value <= 0:
            raise EstimateError(f"the bench gives {name} = {value:g}, not a positive figure")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise EstimateError(f"the bench log gives no {', '.join(missing)}")
    return {version: {figure: figures[f"{version}_{figure}"] for figure in FIGURES} for version in VERSIONS}


# Read the power script's output

def power_of(item, where):
    try:
        values = [float(item[column]) for column in COLUMNS]
    except (KeyError, TypeError, ValueError):
        raise EstimateError(f"{where}: power entry {item} lacks a column") from None
    # An instance's internal power may be below zero: an input edge that moves no output can give charge back
    # to the supply, and the Liberty's hidden energy then reads negative for that edge
    internal, switching, leakage, total = values
    if not all(math.isfinite(value) for value in values) or switching < 0 or leakage < 0:
        raise EstimateError(f"{where}: power entry {item} is not a set of powers")
    if abs(internal + switching + leakage - total) > 1e-5 * max(abs(value) for value in values) + 1e-18:
        raise EstimateError(f"{where}: power entry {item} does not add up to its total")
    return Power(*values)


def section(lines, name, window):
    """The lines between one pair of begin and end markers."""
    begin, end = f"power {name} begin: {window}", f"power {name} end: {window}"
    starts = [index for index, line in enumerate(lines) if line == begin]
    ends = [index for index, line in enumerate(lines) if line == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise EstimateError(f"the power report has no single {name} section for the {window}")
    text = "\n".join(lines[starts[0] + 1:ends[0]])
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise EstimateError(f"the {name} section for the {window} is not JSON: {error}") from None


def parse_report(text):
    """The design and instance powers of both windows, the cells and their loads, or an error at any fault line."""
    lines = [line.rstrip() for line in text.splitlines()]
    for line in lines:
        if line.startswith(("Error", "Warning", "power error:")):
            raise EstimateError(f"the power script printed: {line}")
    if "power finished" not in lines:
        raise EstimateError("the power report lacks its end marker")
    parasitics = [line.split(": ", 1)[1] for line in lines if line.startswith("power parasitics: ")]
    if len(parasitics) != 1:
        raise EstimateError("the power report does not say once which parasitics it read")
    unannotated = [int(found.group(1)) for found in map(UNANNOTATED.match, lines) if found]
    if len(unannotated) != len(WINDOWS):
        raise EstimateError(f"the power report gives {len(unannotated)} annotation counts for {len(WINDOWS)} windows")
    if any(unannotated):
        raise EstimateError(f"the VCD leaves {max(unannotated)} pins without activity")

    # Instances and what they drive
    cells, loads = {}, {}
    for line in lines:
        if line.startswith("power instance: "):
            found = INSTANCE_LINE.match(line)
            if not found or found.group(1) in cells:
                raise EstimateError(f"instance line not understood: {line}")
            cells[found.group(1)] = found.group(2)
            loads[found.group(1)] = found.group(3).split()
    if not cells:
        raise EstimateError("the power report lists no instance")
    hierarchical = {line.split(": ", 1)[1] for line in lines if line.startswith("power hierarchical: ")}
    for name, driven in loads.items():
        strange = [load for load in driven
                   if load not in cells and load not in hierarchical and not load.startswith("port:")]
        if strange:
            raise EstimateError(f"{name} drives {', '.join(strange)}, which the report does not list")

    # Design and instance power of each window
    design, instances = {}, {}
    for window in WINDOWS:
        found = section(lines, "design", window)
        if not isinstance(found, dict) or "Total" not in found:
            raise EstimateError(f"the design section for the {window} has no Total")
        design[window] = power_of(found["Total"], f"{window} Total")
        found = section(lines, "instances", window)
        if not isinstance(found, list):
            raise EstimateError(f"the instances section for the {window} is not a list")
        powers = {}
        for item in found:
            name = item.get("name") if isinstance(item, dict) else None
            if name not in cells or name in powers:
                raise EstimateError(f"the {window} lists instance {name}, which is unknown or listed twice")
            powers[name] = power_of(item, f"{window} {name}")
        if set(powers) != set(cells):
            raise EstimateError(f"the {window} gives no power for {', '.join(sorted(set(cells) - set(powers)))}")
        total = sum(power.total for power in powers.values())
        if abs(total - design[window].total) > SUM_TOLERANCE * max(design[window].total, 1e-30):
            raise EstimateError(f"the instances of the {window} add up to {total:.6e} W and the design to "
                                f"{design[window].total:.6e} W")
        instances[window] = powers
    return Report(parasitics[0], design, instances, cells, loads, port_wires(lines))


def port_wires(lines):
    """The wire capacitance in fF that the script set on each net outside the block."""
    found = {}
    for line in lines:
        if line.startswith("power port wire: "):
            parts = line.split()
            try:
                found[parts[3]] = float(parts[4])
            except (IndexError, ValueError):
                raise EstimateError(f"port wire line not understood: {line}") from None
    return found


# Give each instance its role

def roles_of(version, cells, loads):
    """The role of every instance: named ones by their name, the others by what they drive."""
    roles = {}
    for name in cells:
        for role, pattern in NAMED_ROLES[version]:
            if re.fullmatch(pattern, name):
                roles[name] = role
                break

    # An unnamed cell takes the role of all that it drives, or the rest when that is mixed or leaves the block
    def derive(name, seen):
        if name in roles:
            return roles[name]
        if name not in cells or name in seen:
            return "rest"
        found = {derive(load, seen | {name}) for load in loads[name]}
        return found.pop() if len(found) == 1 else "rest"

    for name in cells:
        roles[name] = derive(name, frozenset())
    return roles


def estimate(version, report, stimulus):
    """Energy per increment, leakage and the breakdown by role of one version."""
    window = stimulus.window("window")
    seconds = (window.end - window.start) * 1e-9
    per_increment = seconds / stimulus.pulses * 1e15
    roles = roles_of(version, report.cells, report.loads)
    powers = report.instances["window"]
    if not any(name.startswith("buffer_") for name in powers):
        raise EstimateError(f"{version}: the report holds no input buffer")
    breakdown = {role: sum(powers[name].total for name in powers if roles[name] == role) * per_increment
                 for role in ROLES}
    buffers = sum(powers[name].total for name in powers if name.startswith("buffer_")) * per_increment
    return Estimate(version, report.design["window"].total * per_increment,
                    report.design["leakage"].leakage * 1e9, breakdown, buffers, report.parasitics)


# Compare the two

def ratio(estimated, measured):
    if not (math.isfinite(estimated) and math.isfinite(measured)) or estimated <= 0 or measured <= 0:
        raise EstimateError(f"cannot compare {estimated:g} with {measured:g}")
    return estimated / measured


def compare(estimates, figures):
    """Every ratio of estimate to bench, and the misses beyond the limit either way."""
    ratios, misses = {}, []
    for version in VERSIONS:
        for figure in FIGURES:
            value = ratio(getattr(estimates[version], figure), figures[version][figure])
            ratios[(version, figure)] = value
            if value > LIMIT or value < 1 / LIMIT:
                misses.append(f"{version} {FIGURE_TITLES[figure]}: estimate "
                              f"{getattr(estimates[version], figure):.4g}, bench {figures[version][figure]:.4g}, "
                              f"ratio {value:.3f}, outside 1/{LIMIT:g} to {LIMIT:g}")
    return ratios, misses


# Run the power script

def liberty_files(masters, kit_liberty=None, kit_folder=KIT_LIBERTY):
    """The project's Liberty file of every cell the netlist uses, with the given kit files instead for plumbing."""
    own = [OWN_LIBERTY / f"{cell}.lib" for cell in sorted(masters) if cell.startswith(OWN_PREFIX)]
    if kit_liberty:
        kit = [Path(path) for path in kit_liberty]
    else:
        kit = [Path(kit_folder) / f"{cell}.lib" for cell in sorted(masters) if not cell.startswith(OWN_PREFIX)]
    missing = [str(path) for path in own + kit if not path.is_file()]
    if missing:
        raise EstimateError(f"no project Liberty {', '.join(missing)}")
    return [path.resolve() for path in own + kit]


PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?")
NAME_ENTRY = re.compile(r"^(\*\d+)\s+(\S+)\s*$")
# A plain Verilog name may hold $, which SPEF escapes
SPEF_SPECIAL = re.compile(r"[^A-Za-z0-9_]")


def spef_name(name):
    return SPEF_SPECIAL.sub(lambda match: "\\" + match.group(0), name)


def plain_spef(text, names, source):
    """The routed parasitics with every escaped name of the netlist made plain, as in its copy for the run."""
    out = []
    in_map = False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("*NAME_MAP"):
            in_map = True
        elif in_map and line.strip():
            entry = NAME_ENTRY.match(line)
            if entry:
                raw = entry.group(2).replace("\\", "")
                if raw in names:
                    line = f"{entry.group(1)} {spef_name(names[raw])}"
                elif not PLAIN.fullmatch(raw):
                    raise EstimateError(f"{source} line {number}: {entry.group(2)} is no net or instance of the "
                                        f"netlist")
            else:
                in_map = False
        if not in_map and "\\" in line:
            raise EstimateError(f"{source} line {number}: escaped name outside the name map")
        out.append(line)
    return "\n".join(out) + "\n"


def port_wire_caps(text, source):
    """Wire capacitance in fF of every port net of the routed block, from its SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise EstimateError(f"{source}: no capacitance unit in PF or FF")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2) == "PF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    ports = re.search(r"^\*PORTS\s*\n((?:[^*\n].*\n|\s*\n)*)", text, re.MULTILINE)
    if not ports:
        raise EstimateError(f"{source}: no *PORTS section")
    caps = {port.split()[0]: None for port in ports.group(1).splitlines() if port.strip()}
    for net, cap in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        name = names.get(net, net)
        if name in caps:
            try:
                caps[name] = float(cap) * scale
            except ValueError:
                raise EstimateError(f"{source}: D_NET {name} has capacitance {cap}") from None
    missing = sorted(port for port, cap in caps.items() if cap is None)
    if missing or not caps:
        raise EstimateError(f"{source}: no D_NET for port {', '.join(missing) or 'any'}")
    return caps


def run_power(version, run, folder, liberty, spef):
    """Run OpenSTA's power report on one version and return its output."""
    program = shutil.which(STA)
    if program is None:
        raise EstimateError(f"{STA} is not on PATH")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       ENERGY_LIBERTY=" ".join(str(path) for path in liberty),
                       ENERGY_NETLISTS=" ".join(str(path) for path in [run.wrappers[version]] + run.netlists[version]),
                       ENERGY_TOP=gatelevel.wrapper_name(version), ENERGY_BLOCK=gatelevel.BLOCK,
                       ENERGY_VCD=str(run.folder / "energy_window.vcd"),
                       ENERGY_LEAKAGE_VCD=str(run.folder / "energy_leakage.vcd"),
                       ENERGY_SCOPE=f"{gatelevel.TOP}/{version}", ENERGY_PERIOD_NS=f"{stimulus_module.PERIOD_NS:g}",
                       ENERGY_SLEW_NS=f"{SLEW_NS:g}", ENERGY_LOAD_FF=f"{bench.OUTPUT_LOAD_FF:g}", ENERGY_SPEF="",
                       ENERGY_NET_LOADS="")
    if spef is not None:
        text = spef.read_text()
        path = folder / SPEF_COPY
        path.write_text(plain_spef(text, run.names[version], spef))
        environment["ENERGY_SPEF"] = str(path)
        caps = port_wire_caps(text, spef)
        environment["ENERGY_NET_LOADS"] = " ".join(f"{gatelevel.outer_net(port)} {cap:.6g}"
                                                   for port, cap in caps.items())
    log = folder / "power.log"
    with log.open("w") as stream:
        status = subprocess.run([program, "-no_splash", "-exit", str(SCRIPT)], env=environment, cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise EstimateError(f"{version}: {STA} exited with status {status}, see {log}")
    return text


def version_estimate(version, run, folder, liberty, spef, stimulus):
    """The estimate of one version, with the parasitics that the script says it read."""
    report = parse_report(run_power(version, run, folder, liberty, spef))
    expected = NO_PARASITICS if spef is None else str(folder.resolve() / SPEF_COPY)
    if report.parasitics != expected:
        raise EstimateError(f"{version}: the power script read parasitics {report.parasitics}, not {expected}")
    wires = {} if spef is None else {gatelevel.outer_net(port): round(cap, 3)
                                     for port, cap in port_wire_caps(spef.read_text(), spef).items()}
    if {net: round(cap, 3) for net, cap in report.port_wires.items()} != wires:
        raise EstimateError(f"{version}: the power script set wire loads on {len(report.port_wires)} nets, "
                            f"where {len(wires)} port nets have them")
    found = estimate(version, report, stimulus)
    found.parasitics = NO_PARASITICS if spef is None else f"{spef}, with the netlist's escaped names made plain"
    return found


# Report

def report_text(estimates, figures, ratios, misses, stimulus, liberty_note, bench_log):
    window, leakage = stimulus.window("window"), stimulus.window("leakage")
    lines = [
        f"Energy estimate at {CONDITIONS}",
        "",
        f"Each estimate is OpenSTA's power report on a routed netlist behind its nine input buffers, with the "
        f"activity of a gate-level run of the bench's stimulus. OpenSTA averages every pin's activity over the span of its VCD, "
        f"which is cut to the window from {window.start:g} to {window.end:g} ns, so the window's energy is the "
        f"reported power times {window.end - window.start:g} ns, divided by {stimulus.pulses} increments. The "
        f"leakage is the Liberty leakage of every instance in the state from {leakage.start:g} to {leakage.end:g} ns.",
        "",
        f"The bench figures come from {bench_log}. {liberty_note}.",
    ]
    lines += [f"The {version} version's parasitics come from {estimates[version].parasitics}."
              for version in VERSIONS]
    lines += ["", "| Version | Figure | Estimate | Bench | Ratio |", "|---|---|---|---|---|"]
    for version in VERSIONS:
        for figure in FIGURES:
            lines.append(f"| {version} | {FIGURE_TITLES[figure]} | {getattr(estimates[version], figure):.4g} | "
                         f"{figures[version][figure]:.4g} | {ratios[(version, figure)]:.3f} |")
    lines += ["", "| Role | " + " | ".join(f"{version} (fJ per increment)" for version in VERSIONS) + " |",
              "|---|" + "---|" * len(VERSIONS)]
    for role in ROLES:
        lines.append(f"| {ROLE_TITLES[role]} | "
                     + " | ".join(f"{estimates[version].roles[role]:.1f}" for version in VERSIONS) + " |")
    lines.append("| input buffers, within the rows above | "
                 + " | ".join(f"{estimates[version].input_buffers_fj:.1f}" for version in VERSIONS) + " |")
    lines.append("")
    if misses:
        lines += [f"FAIL: {miss}" for miss in misses]
    else:
        lines.append(f"pass: every ratio lies within 1/{LIMIT:g} and {LIMIT:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.energy.estimate",
                                     description="Compare the bench's energy per increment and leakage with "
                                                 "OpenSTA's estimate from a gate-level run of the same stimulus.")
    parser.add_argument("--bench", type=Path, default=BENCH_LOG,
                        help=f"log of the counter_energy bench at {CONDITIONS} (default {BENCH_LOG})")
    parser.add_argument("--work", default="build/block", help="folder of the routed blocks")
    parser.add_argument("--out", type=Path, default=Path("build/energy/estimate"), help="run folder")
    parser.add_argument("--report", type=Path, default=Path("build/energy/estimate.txt"), help="report file")
    parser.add_argument("--kit-liberty", nargs="+", metavar="LIB",
                        help="read the kit cells from these Liberty files instead of the project's "
                             "characterisation, for plumbing only (the report says so)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    stimulus = stimulus_module.build()
    try:
        if not arguments.bench.is_file():
            raise EstimateError(f"bench log {arguments.bench} is missing")
        figures = read_bench(arguments.bench.read_text(errors="replace"), stimulus)
        print(f"energy estimate: bench figures from {arguments.bench}", flush=True)

        # Gate-level run and its windows
        run = gatelevel.run(arguments.out / "gatelevel", stimulus, arguments.work)
        for window in WINDOWS:
            gatelevel.window_vcd(run, stimulus, window)

        # Refuse a cell of either version without Liberty before any power run
        masters = {version: read_masters(run.netlists[version][0]) for version in VERSIONS}
        liberty_files(masters["own"] + masters["kit"], arguments.kit_liberty)

        # Power of each version
        estimates = {}
        for version in VERSIONS:
            liberty = liberty_files(masters[version], arguments.kit_liberty)
            spef = results_folder(arguments.work, version) / "6_final.spef"
            estimates[version] = version_estimate(version, run, arguments.out / version, liberty,
                                                  spef if spef.is_file() else None, stimulus)
            print(f"energy estimate: {version} {estimates[version].energy_per_increment_fj:.4g} fJ per increment, "
                  f"{estimates[version].leakage_nw:.4g} nW, parasitics {estimates[version].parasitics}", flush=True)
        ratios, misses = compare(estimates, figures)
    except (EstimateError, gatelevel.GateLevelError, SummaryError, stimulus_module.StimulusError, OSError) as error:
        print(f"energy estimate: FAIL, {error}", flush=True)
        return 1

    # Write the report
    note = f"The udal cells are read from {OWN_LIBERTY.relative_to(ROOT)} and the kit cells from "
    if arguments.kit_liberty:
        note += f"{', '.join(str(path) for path in arguments.kit_liberty)}, for plumbing only"
    else:
        note += f"the project's characterisation in {KIT_LIBERTY}"
    text = report_text(estimates, figures, ratios, misses, stimulus, note, arguments.bench)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    print(text, end="")
    elapsed = time.monotonic() - started
    verdict = "FAIL" if misses else "pass"
    print(f"energy estimate: {verdict}, report in {arguments.report} ({elapsed:.1f} s)", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
