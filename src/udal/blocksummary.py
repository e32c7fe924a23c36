# Pixel counter flow summary

import argparse
import json
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "udal.blocksummary"
PLATFORM = "ihp-sg13g2"
VERSIONS = {"own": "pixel_counter_own", "kit": "pixel_counter_kit"}
CLOCK_GATE = "sg13g2_lgcp_1"
# The only physical-only cells a routed version may hold: decap cells leak and break rule M1.b
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")
UDAL_PREFIX = "ud_"

METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "cell_area": "finish__design__instance__area__stdcell",
    "core_area": "finish__design__core__area",
    "die_area": "finish__design__die__area",
    "utilisation": "finish__design__instance__utilization",
}
TIME_KEYS = ("seconds", "cores")

VERILOG_WORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}
INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(")


class SummaryError(Exception):
    pass


@dataclass
class Version:
    name: str
    seconds: int
    cores: int
    cells: int
    cell_area: float
    core_area: float
    die_area: float
    utilisation: float
    masters: Counter
    fillers: Counter


def run_folder(work, name):
    return Path(work) / name


def results_folder(work, name):
    return run_folder(work, name) / "results" / PLATFORM / VERSIONS[name] / "base"


def metrics_path(work, name):
    return run_folder(work, name) / "logs" / PLATFORM / VERSIONS[name] / "base" / "6_report.json"


def netlist_path(work, name):
    return results_folder(work, name) / "6_final.v"


def def_path(work, name):
    return results_folder(work, name) / "6_final.def"


def time_path(work, name):
    return run_folder(work, name) / "flow_time"


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"{what} unreadable: {path} ({error.strerror or error})") from None


# Flow time written by the Makefile

def read_time(path):
    values = {}
    for number, line in enumerate(read_text(path, "flow time").splitlines(), 1):
        match = re.fullmatch(r"\s*([a-z]+)\s*=\s*(\d+)\s*", line)
        if not match or match.group(1) not in TIME_KEYS or match.group(1) in values:
            raise SummaryError(f"{path}:{number}: unexpected line '{line}'")
        values[match.group(1)] = int(match.group(2))
    missing = [key for key in TIME_KEYS if key not in values]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    if values["cores"] < 1:
        raise SummaryError(f"{path}: cores must be at least 1, not {values['cores']}")
    return values["seconds"], values["cores"]


# Metrics of the flow's final report

def read_metrics(path):
    try:
        data = json.loads(read_text(path, "metrics"))
    except json.JSONDecodeError as error:
        raise SummaryError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise SummaryError(f"{path}: not a JSON object")
    values = {}
    for field, key in METRICS.items():
        if key not in data:
            raise SummaryError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SummaryError(f"{path}: {key} is not a number: {value!r}")
        values[field] = value
    if values["cells"] != int(values["cells"]) or values["cells"] < 1:
        raise SummaryError(f"{path}: {METRICS['cells']} must be a whole number of at least 1, not {values['cells']}")
    values["cells"] = int(values["cells"])
    for field in ("cell_area", "core_area", "die_area", "utilisation"):
        if values[field] <= 0:
            raise SummaryError(f"{path}: {METRICS[field]} must be above 0, not {values[field]}")
    if values["utilisation"] > 1:
        raise SummaryError(f"{path}: {METRICS['utilisation']} is above 1: {values['utilisation']}")
    if values["core_area"] > values["die_area"]:
        raise SummaryError(f"{path}: core area {values['core_area']} exceeds die area {values['die_area']}")
    return values


# Cells of the final netlist, which holds no fill cell

def read_masters(path):
    masters = Counter()
    for line in read_text(path, "netlist").splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in VERILOG_WORDS:
            masters[match.group(1)] += 1
    if not masters:
        raise SummaryError(f"{path}: no cell instance")
    return masters


# Placed cells of the final DEF that the netlist leaves out

COMPONENTS = re.compile(r"^COMPONENTS\s+(\d+)\s*;\s*$")
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\b")


def read_components(path):
    """Master of every placed component of a DEF, counted."""
    lines = read_text(path, "DEF").splitlines()
    starts = [index for index, line in enumerate(lines) if COMPONENTS.match(line)]
    if len(starts) != 1:
        raise SummaryError(f"{path}: {len(starts)} COMPONENTS sections, where one is expected")
    stated = int(COMPONENTS.match(lines[starts[0]]).group(1))
    masters = Counter()
    for line in lines[starts[0] + 1:]:
        if line.strip() == "END COMPONENTS":
            break
        match = COMPONENT.match(line)
        if match:
            masters[match.group(2)] += 1
    else:
        raise SummaryError(f"{path}: COMPONENTS has no END")
    if sum(masters.values()) != stated:
        raise SummaryError(f"{path}: COMPONENTS states {stated} components and lists {sum(masters.values())}")
    return masters


def fillers_of(name, components, masters):
    """Physical-only cells of a version, which must all be kit fill cells."""
    fillers = components - masters
    missing = masters - components
    if missing:
        raise SummaryError(f"{name}: the final DEF lacks cells of the netlist: {', '.join(sorted(missing))}")
    foreign = sorted(master for master in fillers if master not in FILL_CELLS)
    if foreign:
        raise SummaryError(f"{name}: physical-only cells other than the kit's fill cells: {', '.join(foreign)}")
    return fillers


def check_cells(name, masters):
    if name == "own" and CLOCK_GATE not in masters:
        raise SummaryError(f"{name}: the hand-instantiated {CLOCK_GATE} is missing from the final netlist")
    if name == "kit":
        foreign = sorted(master for master in masters if master.startswith(UDAL_PREFIX) or master == CLOCK_GATE)
        if foreign:
            raise SummaryError(f"{name}: the kit-only version holds {', '.join(foreign)}")


def load(work, name):
    seconds, cores = read_time(time_path(work, name))
    metrics = read_metrics(metrics_path(work, name))
    masters = read_masters(netlist_path(work, name))
    check_cells(name, masters)
    fillers = fillers_of(name, read_components(def_path(work, name)), masters)
    instances = sum(masters.values())
    if instances != metrics["cells"]:
        raise SummaryError(f"{name}: the metrics count {metrics['cells']} standard cells "
                           f"and the final netlist {instances}")
    return Version(name, seconds, cores, masters=masters, fillers=fillers, **metrics)


def report(versions):
    lines = ["Pixel counter placed and routed by ORFS on ihp-sg13g2", "",
             "| Version | Flow time (s) | Cores | Standard cells | Cell area (um²) | Core area (um²) "
             "| Die area (um²) | Utilisation |",
             "|---|---|---|---|---|---|---|---|"]
    for version in versions:
        lines.append(f"| {version.name} | {version.seconds} | {version.cores} | {version.cells} "
                     f"| {version.cell_area:.1f} | {version.core_area:.1f} | {version.die_area:.1f} "
                     f"| {100 * version.utilisation:.1f}% |")
    lines += ["", "Standard cells and cell area leave out the fill cells. Utilisation is the cell area over "
              "the core area. The flow time is the wall-clock time of one ORFS run from synthesis to the "
              "final GDS with NUM_CORES set to the cores given, both versions running side by side.", ""]
    for version in versions:
        cells = ", ".join(f"{count} {master}" for master, count in sorted(version.masters.items()))
        lines.append(f"{version.name} cells: {cells}")
    for version in versions:
        fillers = ", ".join(f"{count} {master}" for master, count in sorted(version.fillers.items()))
        lines.append(f"{version.name} fill cells, from the final DEF: {fillers or 'none'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Summarise both pixel counter flow runs.")
    parser.add_argument("--work", default="build/block")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out) if arguments.out else Path(arguments.work) / "summary.txt"
    try:
        versions = []
        for name in VERSIONS:
            version = load(arguments.work, name)
            print(f"udal blocksummary: {name}: flow {version.seconds} s on {version.cores} cores, "
                  f"{version.cells} cells, core {version.core_area:.1f} um², die {version.die_area:.1f} um², "
                  f"utilisation {100 * version.utilisation:.1f}%", flush=True)
            versions.append(version)
    except SummaryError as error:
        print(f"udal blocksummary: error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(versions))
    print(f"udal blocksummary: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
