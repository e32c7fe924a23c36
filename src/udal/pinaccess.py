# Pin access check

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import kit as kit_module
from .characterise import run as run_module
from . import table

DEFAULT_FLOW_HOME = "/opt/orfs/flow"
TECH_LEF = "lef/sg13g2_tech.lef"
CELL_LEF = "lef/sg13g2_stdcell.lef"
TRACKS = "make_tracks.tcl"
CONFIG = "config.mk"
OPENROAD = "openroad"
POWER_USES = ("POWER", "GROUND")
POWER_NAMES = ("VDD", "VSS")
MARK = "udal-pinaccess"

# Rows of the floorplan, bottom up; the cell stands in the two inner ones so that no die edge is near it
FLOORPLAN_ROWS = 4
ROWS = {"R0": (2, ("R0", "MY")), "MX": (1, ("MX", "R180"))}

NO_ACCESS = re.compile(r"^No access point for (\S+)/(\S+) \((\S+)\)\.$")
ERROR_LINE = re.compile(r"^\[ERROR ([A-Z]+-\d+)\]\s*(.*)$")
PLACEMENT_NAME = re.compile(r"^(R0|MX)row_(R0|MY|MX|R180)_off(\d+)$")


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Platform:
    folder: Path
    tech_lef: Path
    cell_lef: Path
    tracks: Path
    site: str
    site_width: int
    site_height: int
    pitch: int
    bottom_layer: str
    top_layer: str

    @property
    def cycle(self):
        """Width in nm after which the sites and the lowest routing layer's tracks line up again."""
        return math.lcm(self.site_width, self.pitch)

    @property
    def offsets(self):
        return self.cycle // self.site_width


@dataclass(frozen=True)
class Cell:
    name: str
    lef: Path
    width: int
    height: int
    site: str
    pins: tuple
    signal_pins: tuple


@dataclass(frozen=True)
class Placement:
    row: str
    orientation: str
    offset: int

    @property
    def name(self):
        return f"{self.row}row_{self.orientation}_off{self.offset}"

    def describe(self, site_width):
        x = self.offset * site_width / 1000
        return f"offset {self.offset} (x = {x:.2f} um), {self.row} row, {self.orientation}"


@dataclass
class Outcome:
    failures: list
    pins: dict
    status: int


def placements(platform):
    found = []
    for row, (_, orientations) in ROWS.items():
        for orientation in orientations:
            for offset in range(platform.offsets):
                found.append(Placement(row, orientation, offset))
    return found


def placement_of(name):
    match = PLACEMENT_NAME.match(name)
    if not match:
        return None
    return Placement(match.group(1), match.group(2), int(match.group(3)))


# Platform

def platform_folder(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    folder = Path(flow_home) / "platforms" / kit_module.KIT_NAME
    if not folder.is_dir():
        raise PinAccessError(f"platform folder missing: {folder}")
    return folder


def need(path, what):
    if not path.is_file():
        raise PinAccessError(f"{what} missing: {path}")
    return path


def read_text(path, what):
    need(path, what)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"cannot read {what} {path}: {error}") from error


def make_value(text, variable, path):
    match = re.search(rf"^\s*export\s+{variable}\s*\??=\s*(\S+)", text, re.M)
    if not match:
        raise PinAccessError(f"{variable} is missing from {path}")
    return match.group(1)


def track_pitch(text, layer, path):
    """The x pitch in nm of a layer's tracks."""
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["make_tracks", layer]:
            continue
        options = dict(zip(words[2::2], words[3::2]))
        if "-x_pitch" in options:
            try:
                return kit_module.nm(options["-x_pitch"])
            except ValueError as error:
                raise PinAccessError(f"{path}: unreadable tracks of {layer}: {line.strip()}") from error
    raise PinAccessError(f"{path}: no make_tracks line with -x_pitch for {layer}")


def site_size(text, site, path):
    sites = kit_module.lef_blocks(text, "SITE")
    if site not in sites:
        raise PinAccessError(f"SITE {site} is missing from {path}")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", sites[site])
    if not match:
        raise PinAccessError(f"SIZE of SITE {site} is missing from {path}")
    return kit_module.nm(match.group(1)), kit_module.nm(match.group(2))


def load_platform(flow_home=None):
    folder = platform_folder(flow_home)
    config_path = folder / CONFIG
    config = read_text(config_path, "platform file")
    site = make_value(config, "PLACE_SITE", config_path)
    bottom_layer = make_value(config, "MIN_ROUTING_LAYER", config_path)
    top_layer = make_value(config, "MAX_ROUTING_LAYER", config_path)
    tech_lef = need(folder / TECH_LEF, "platform file")
    cell_lef = folder / CELL_LEF
    site_width, site_height = site_size(read_text(cell_lef, "platform file"), site, cell_lef)
    tracks = folder / TRACKS
    pitch = track_pitch(read_text(tracks, "platform file"), bottom_layer, tracks)
    if site_width <= 0 or pitch <= 0:
        raise PinAccessError(f"site width {site_width} nm or track pitch {pitch} nm is not positive")
    return Platform(folder=folder, tech_lef=tech_lef, cell_lef=cell_lef, tracks=tracks, site=site,
                    site_width=site_width, site_height=site_height, pitch=pitch, bottom_layer=bottom_layer,
                    top_layer=top_layer)


# Cells

def read_cell(name, lef):
    """Size, site and pins of one macro, read from its LEF."""
    lef = Path(lef)
    text = read_text(lef, "LEF")
    macros = kit_module.lef_blocks(text, "MACRO")
    if name not in macros:
        raise PinAccessError(f"MACRO {name} is missing from {lef}")
    body = macros[name]
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise PinAccessError(f"SIZE of MACRO {name} is missing from {lef}")
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not site:
        raise PinAccessError(f"SITE of MACRO {name} is missing from {lef}")
    pins = kit_module.lef_blocks(body, "PIN")
    if not pins:
        raise PinAccessError(f"MACRO {name} in {lef} has no pins")
    signal = []
    for pin, pin_body in pins.items():
        use = re.search(r"^\s*USE\s+(\w+)\s*;", pin_body, re.M)
        if pin in POWER_NAMES or (use and use.group(1).upper() in POWER_USES):
            continue
        signal.append(pin)
    if not signal:
        raise PinAccessError(f"MACRO {name} in {lef} has no signal pins to judge")
    return Cell(name=name, lef=lef, width=kit_module.nm(size.group(1)), height=kit_module.nm(size.group(2)),
                site=site.group(1), pins=tuple(pins), signal_pins=tuple(signal))


def fits(cell, platform):
    if cell.site != platform.site:
        raise PinAccessError(f"{cell.name} stands on SITE {cell.site}, the platform places on {platform.site}")
    if cell.height != platform.site_height:
        raise PinAccessError(f"{cell.name} is {cell.height / 1000:.2f} um tall, "
                             f"SITE {platform.site} is {platform.site_height / 1000:.2f} um")
    if cell.width % platform.site_width:
        raise PinAccessError(f"{cell.name} is {cell.width / 1000:.3f} um wide, "
                             f"not a whole number of {platform.site_width / 1000:.2f} um sites")


# Run files

def verilog_name(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return f"\\{name} "


def write_verilog(cell, placement, pins):
    connections = ", ".join(f".{verilog_name(pin)}({verilog_name('net_' + pin)})" for pin in pins)
    lines = ["module top ();"]
    lines += [f"  wire {verilog_name('net_' + pin)};" for pin in pins]
    lines.append(f"  {verilog_name(cell.name)} {placement.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def um(value):
    return f"{value / 1000:.3f}"


def write_script(cell, placement, platform, verilog):
    """The Tcl of one placement; only pin_access may fail without ending the run early."""
    row_index = ROWS[placement.row][0]
    y = row_index * platform.site_height

    # Leave one cycle of empty sites on each side; the tracks start at the die's corner, so a whole cycle
    # keeps the cell's offset to them
    x = platform.cycle + placement.offset * platform.site_width
    right = x + cell.width + platform.cycle
    top = FLOORPLAN_ROWS * platform.site_height
    area = f"{{0 0 {um(right)} {um(top)}}}"
    lefs = []
    for path in (platform.tech_lef, platform.cell_lef, cell.lef):
        if path.resolve() not in [known.resolve() for known in lefs]:
            lefs.append(path)
    lines = [f"# Pin access of {cell.name} at {placement.name}", "set_thread_count 1"]
    lines += [f"read_lef {{{path.resolve()}}}" for path in lefs]
    lines += [
        f"set master [[ord::get_db] findMaster {{{cell.name}}}]",
        'if {$master == "NULL"} { error "master ' + cell.name + ' was not read" }',
        f'foreach mterm [$master getMTerms] {{ puts "{MARK} pin [$mterm getName] [$mterm getSigType]" }}',
        f"read_verilog {{{verilog}}}",
        "link_design top",
        f"initialize_floorplan -die_area {area} -core_area {area} -site {platform.site}",
        f"source {{{platform.tracks}}}",
        f"set_routing_layers -signal {platform.bottom_layer}-{platform.top_layer}",
        f"place_inst -name {placement.name} -location {{{um(x)} {um(y)}}} "
        f"-orientation {placement.orientation} -status FIRM",
        "set status [catch {pin_access} message]",
        f'puts "{MARK} status $status $message"',
        f'puts "{MARK} end"',
    ]
    return "\n".join(lines) + "\n"


# Log

def read_log(text, cell, instances, expected_pins):
    """The (instance, pin) pairs that the router found without an access point.

    instances names every instance of the run, expected_pins the number of connected signal pins the router
    must have judged when no pin failed."""
    failures = []
    pins = {}
    status = None
    message = ""
    ended = False
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(MARK + " "):
            words = line.split(maxsplit=3)
            if words[1] == "pin" and len(words) == 4:
                pins[words[2]] = words[3]
            elif words[1] == "status" and len(words) >= 3:
                status = int(words[2]) if words[2] in ("0", "1") else None
                message = words[3] if len(words) == 4 else ""
                if status is None:
                    raise PinAccessError(f"{cell}: unreadable status line: {line}")
            elif words[1] == "end" and len(words) == 2:
                ended = True
            else:
                raise PinAccessError(f"{cell}: unreadable line: {line}")
            continue

        # Count what the router judged
        statistic = re.match(r"^#(stdCellPinCnt|stdCellPinNoAp)\s*=\s*(\d+)$", line)
        if statistic:
            counts[statistic.group(1)] = int(statistic.group(2))
            continue

        error = ERROR_LINE.match(line)
        if not error:
            if line.startswith("Error") or line.startswith("[ERROR"):
                raise PinAccessError(f"{cell}: unparsed error line: {line}")
            continue
        code, text_after = error.groups()
        missing = NO_ACCESS.match(text_after)
        if code != "DRT-0073" or not missing:
            raise PinAccessError(f"{cell}: unparsed error line: {line}")
        instance, pin, master = missing.groups()
        if master != cell:
            raise PinAccessError(f"{cell}: the router names master {master}: {line}")
        if instance not in instances:
            raise PinAccessError(f"{cell}: the router names an unknown instance {instance}: {line}")
        failures.append((instance, pin))

    if not ended:
        raise PinAccessError(f"{cell}: the log has no end marker, openroad stopped early")
    if status is None:
        raise PinAccessError(f"{cell}: the log has no pin_access status")
    if status == 1:
        if not failures or message != "DRT-0073":
            raise PinAccessError(f"{cell}: pin_access failed without DRT-0073: {message or 'no message'}")
    else:
        if failures:
            raise PinAccessError(f"{cell}: DRT-0073 lines, yet pin_access returned without error")
        if counts.get("stdCellPinCnt") != expected_pins or counts.get("stdCellPinNoAp") != 0:
            raise PinAccessError(f"{cell}: the router judged {counts.get('stdCellPinCnt', 'no')} pins "
                                 f"({counts.get('stdCellPinNoAp', 'unknown')} without access), "
                                 f"{expected_pins} were expected")
    return Outcome(failures=failures, pins=pins, status=status)


def check_pins(cell, outcome):
    """The pins the database read must be the pins of the LEF, and every pin named must be a signal pin."""
    if set(outcome.pins) != set(cell.pins):
        raise PinAccessError(f"{cell.name}: openroad read pins {' '.join(sorted(outcome.pins)) or 'none'}, "
                             f"the LEF has {' '.join(sorted(cell.pins))}")
    power = {pin for pin, kind in outcome.pins.items() if kind in POWER_USES}
    if power - (set(cell.pins) - set(cell.signal_pins)):
        raise PinAccessError(f"{cell.name}: openroad takes {' '.join(sorted(power))} as supplies, "
                             f"the LEF does not")
    for _, pin in outcome.failures:
        if pin not in cell.signal_pins:
            raise PinAccessError(f"{cell.name}: the router names pin {pin}, which is not a signal pin of the cell")


# Runs

def run_openroad(folder, stem, script):
    script_path = folder / f"{stem}.tcl"
    log_path = folder / f"{stem}.log"
    script_path.write_text(script)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run([OPENROAD, "-no_init", "-no_splash", "-threads", "1", "-exit", script_path.name],
                                    cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise PinAccessError(f"cannot run {OPENROAD}: {error.strerror}") from error
    text = read_text(log_path, "log")
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if line.startswith(("[ERROR", "Error"))]
        raise PinAccessError(f"openroad exited with code {result.returncode}"
                             + (f" after {errors[0]}" if errors else ", naming no error"))
    return text


def judge(cell, placement, platform, folder):
    """Every signal pin of one placement without an access point.

    The router names at most the first such pin of an instance, so each failing pin is left unconnected in a
    further run of the same placement until a run finds no more."""
    failing = []
    for attempt in range(1, len(cell.signal_pins) + 1):
        pins = [pin for pin in cell.signal_pins if pin not in failing]
        stem = placement.name if attempt == 1 else f"{placement.name}.{attempt}"
        verilog = folder / f"{stem}.v"
        verilog.write_text(write_verilog(cell, placement, pins))
        try:
            text = run_openroad(folder, stem, write_script(cell, placement, platform, verilog.name))
            outcome = read_log(text, cell.name, {placement.name}, len(pins))
            check_pins(cell, outcome)
        except PinAccessError as error:
            raise PinAccessError(f"{error} (log {folder / (stem + '.log')})") from error
        new = [pin for _, pin in outcome.failures if pin not in failing]
        if outcome.failures and not new:
            raise PinAccessError(f"{cell.name}: the router names {outcome.failures[0][1]} again at {placement.name}")
        failing += new
        if not outcome.failures or len(failing) == len(cell.signal_pins):
            break
    return failing


@dataclass
class Verdict:
    cell: Cell
    failures: dict
    errors: dict
    done: int = 0


def check(cells, platform, build, workers=None):
    """Judge every placement of every cell; returns {cell name: Verdict}."""
    everywhere = placements(platform)
    verdicts = {}
    jobs = []
    for cell in cells:
        verdicts[cell.name] = Verdict(cell=cell, failures={}, errors={})
        folder = Path(build) / "pinaccess" / cell.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        jobs += [(cell, placement, folder) for placement in everywhere]

    # Start the widest cells first, they take longest
    jobs.sort(key=lambda job: -job[0].width)
    workers = workers or run_module.workers()
    print(f"pinaccess: {len(cells)} cells, {len(everywhere)} placements each, on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(judge, cell, placement, platform, folder): (cell, placement)
                   for cell, placement, folder in jobs}
        for future in as_completed(futures):
            cell, placement = futures[future]
            verdict = verdicts[cell.name]
            try:
                failing = future.result()
                if failing:
                    verdict.failures[placement] = failing
            except (PinAccessError, OSError) as error:
                verdict.errors[placement] = str(error)
            verdict.done += 1
            if verdict.done == len(everywhere):
                report(verdict, everywhere, platform)
    return verdicts


def failure_lines(verdict, everywhere, platform):
    lines = []
    for placement in everywhere:
        for pin in verdict.failures.get(placement, []):
            lines.append(f"pinaccess {verdict.cell.name}: {pin} has no access point at "
                         f"{placement.describe(platform.site_width)}")
    return lines


def report(verdict, everywhere, platform):
    name = verdict.cell.name
    for line in failure_lines(verdict, everywhere, platform):
        print(line)

    # Name each distinct fault once, with the first placement it stopped
    faults = {}
    for placement in everywhere:
        if placement in verdict.errors:
            message = verdict.errors[placement]
            faults.setdefault(re.sub(r" \(log .*\)$", "", message), []).append((placement, message))
    for stopped in faults.values():
        placement, message = stopped[0]
        others = f" and {len(stopped) - 1} more placements" if len(stopped) > 1 else ""
        print(f"pinaccess {name}: check failed at {placement.name}{others}: {message}")

    if verdict.errors:
        print(f"pinaccess {name}: FAIL, the check did not run at {len(verdict.errors)} of {len(everywhere)} "
              f"placements")
    elif verdict.failures:
        print(f"pinaccess {name}: FAIL at {len(verdict.failures)} of {len(everywhere)} placements")
    else:
        print(f"pinaccess {name}: pass, {len(verdict.cell.signal_pins)} signal pins reachable "
              f"at all {len(everywhere)} placements")
    sys.stdout.flush()


def table_cells(table_path, names, build):
    cells = table.load(table_path)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise PinAccessError(f"no cell named {', '.join(unknown)} in {table_path}")
    return [read_cell(name, Path(build) / "lef" / f"{name}.lef") for name in (names or list(cells))]


def lef_cells(lefs, names):
    if not names:
        raise PinAccessError("name the cells to judge with --lef")
    paths = [Path(path) for path in lefs]
    for path in paths:
        need(path, "LEF")
    cells = []
    for name in names:
        found = [path for path in paths if re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$",
                                                     read_text(path, "LEF"), re.M)]
        if not found:
            raise PinAccessError(f"no MACRO {name} in {' '.join(str(path) for path in paths)}")
        cells.append(read_cell(name, found[0]))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.pinaccess",
                                     description="pin access of every cell at every offset to the Metal2 tracks")
    parser.add_argument("cells", nargs="*", help="cells to judge (every cell of the table when none is named)")
    parser.add_argument("--lef", action="append", default=[],
                        help="judge cells of this LEF instead of build/lef/CELL.lef (repeatable)")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--flow-home", default=None, help="ORFS flow folder (default $FLOW_HOME or /opt/orfs/flow)")
    arguments = parser.parse_args(argv)
    try:
        platform = load_platform(arguments.flow_home)
        if arguments.lef:
            cells = lef_cells(arguments.lef, arguments.cells)
        else:
            cells = table_cells(arguments.table, arguments.cells, arguments.build)
        for cell in cells:
            fits(cell, platform)
        if shutil.which(OPENROAD) is None:
            raise PinAccessError(f"{OPENROAD} is not on PATH")
    except (PinAccessError, kit_module.KitError, table.TableError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 1

    started = time.monotonic()
    verdicts = check(cells, platform, arguments.build)
    elapsed = f"{time.monotonic() - started:.0f} s"
    failed = [f"{name} ({len(verdict.failures)} failing placements"
              + (f", {len(verdict.errors)} not judged)" if verdict.errors else ")")
              for name, verdict in verdicts.items() if verdict.failures or verdict.errors]
    if failed:
        print(f"pinaccess: FAIL, {len(failed)} of {len(verdicts)} cells in {elapsed}: {', '.join(failed)}")
        return 1
    print(f"pinaccess: pass, {len(verdicts)} cells at {len(placements(platform))} placements each in {elapsed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
