# Kit cell characterisation

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import table
from ..blocksummary import SummaryError, read_masters
from ..characterise import clockgate, corners as corners_module, described, liberty, run, sequential
from ..characterise.arcs import ArcError
from ..characterise.deck import DeckError

GENERATOR = "udal.energy.kitcells"
NETLIST = "build/block/{version}/results/ihp-sg13g2/pixel_counter_{version}/base/6_final.v"
VERSIONS = ("own", "kit")
CORNER = "typ_1p20V_25C"
CONFIG = "signoff/udal.toml"
NOTE = ("Constraint tables are left out, because this file serves power analysis, which reads delays, slews, "
        "energies, pin capacitances and leakage only.")


class KitCellsError(Exception):
    pass


def used_cells(netlists, own_cells, liberty_cells):
    """Kit cells that the netlists instantiate, sorted, without the project's own cells and the kit's fill cells."""
    used = set()
    for path in netlists:
        try:
            used |= set(read_masters(path))
        except SummaryError as error:
            raise KitCellsError(str(error)) from error
    fill = {name for name, group in liberty_cells.items() if described.flag(group, "is_filler_cell")}
    return sorted(used - set(own_cells) - fill)


def extract(cells, extracted, log, jobs):
    """Extract the cells with signoff into extracted/CELL.spice."""
    program = shutil.which("signoff")
    if program is None:
        raise KitCellsError("signoff is not on PATH")
    command = [program, "extract", CONFIG, *cells, "--to", str(extracted), "--out", str(log), "-j", str(jobs)]
    print(f"kitcells: {' '.join(command[1:])}", flush=True)
    status = subprocess.run(command).returncode
    if status != 0:
        raise KitCellsError(f"signoff extract exited with status {status}, logs in {log}")
    missing = [cell for cell in cells if not (Path(extracted) / f"{cell}.spice").is_file()]
    if missing:
        raise KitCellsError(f"signoff extract wrote no netlist for {', '.join(missing)} in {extracted}")


def describe_all(names, liberty_cells, source, extracted):
    cells = {}
    for name in names:
        cell = described.describe(liberty_cells, name, source)
        cell.nets = described.netlist_nets(Path(extracted) / f"{name}.spice", cell)
        cells[name] = cell
    return cells


def characterise(cells, corner, extracted, work, count):
    """The results file of every cell. The flops are characterised without their constraint tables."""
    lef = described.kit_lef()
    setting = {
        "table": None,
        "described": cells,
        "netlists": {name: str(Path(extracted) / f"{name}.spice") for name in cells},
        "sizes": {name: described.macro_size(lef, name) for name in cells},
        "lef": None,
        "work": str(Path(work) / "work"),
    }
    plain = [cell for cell in cells.values() if not cell.state and not cell.clock_gate]
    flops = [cell for cell in cells.values() if cell.state]
    gates = [cell for cell in cells.values() if cell.clock_gate]
    written = []
    if plain:
        written += run.characterise(plain, [corner], setting, work, count)
    if flops:
        written += sequential.characterise_flops(flops, [corner], setting, work, count, constraints=False)
    if gates:
        written += clockgate.characterise_gates(gates, [corner], setting, work, count)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--netlist", action="append", help="routed netlist (default: both pixel counters)")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--limits", default=corners_module.LIMITS)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--liberty", help="Liberty file of the kit cells (default: the kit's at the corner)")
    parser.add_argument("--extracted", default="build/energy/extracted")
    parser.add_argument("--extract-log", default="build/energy/kitcells_extract")
    parser.add_argument("--work", default="build/energy/characterise")
    parser.add_argument("--out", default="build/energy/lib")
    parser.add_argument("-j", "--jobs", type=int, default=0)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    count = arguments.jobs or run.workers()
    netlists = arguments.netlist or [NETLIST.format(version=version) for version in VERSIONS]
    try:
        corners = corners_module.load_corners(arguments.limits)
        chosen = [corner for corner in corners if corner.name == arguments.corner]
        if not chosen:
            raise KitCellsError(f"no corner named {arguments.corner} in {arguments.limits}")
        corner = chosen[0]
        source = Path(arguments.liberty) if arguments.liberty else corners_module.kit_liberty(corner)
        liberty_cells = described.kit_cells(source)
        names = used_cells(netlists, table.load(arguments.table), liberty_cells)
        if not names:
            raise KitCellsError(f"no kit cell in {', '.join(netlists)}")
        print(f"kitcells: {len(names)} kit cells in {', '.join(netlists)}: {' '.join(names)}", flush=True)
        missing = [name for name in names if name not in liberty_cells]
        if missing:
            raise KitCellsError(f"{source} has no cell {', '.join(missing)}")
        extract(names, arguments.extracted, arguments.extract_log, count)
        cells = describe_all(names, liberty_cells, source, arguments.extracted)
        paths = characterise(cells, corner, arguments.extracted, arguments.work, count)
        for path in paths:
            data = json.loads(Path(path).read_text())
            data["described_by"] = Path(source).name
            if data.get("clock_gate") or data.get("ff"):
                data["note"] = NOTE
            target = Path(arguments.out) / corner.name / f"{data['cell']}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(liberty.write(data, GENERATOR))
            print(f"kitcells: wrote {target}", flush=True)
    except (KitCellsError, described.DescriptionError, run.CharacteriseError, sequential.SequentialError,
            clockgate.ClockGateError, corners_module.CornerError, table.TableError, DeckError, ArcError) as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    print(f"kitcells: done in {time.monotonic() - started:.0f} s on {count} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
