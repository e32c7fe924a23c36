# Verilog models and datasheets from the Liberty files

import argparse
import sys
from pathlib import Path

from .. import datasheet, table
from . import corners as corners_module
from .liberty_read import LibertyError, read
from .verilog import write as write_verilog

TYPICAL = "typ_1p20V_25C"
RUN = ("`make models` (signoff extract, then udal.characterise with {simulator} on build/extracted/{cell}.spice "
       "at each corner)")
SIMULATOR = "ngspice-45"


class ViewsError(Exception):
    pass


def write_views(cell, corners, build):
    libraries = {}
    for corner in corners:
        path = build / "lib" / corner.name / f"{cell.name}.lib"
        if not path.is_file():
            raise ViewsError(f"Liberty missing: {path}")
        libraries[corner.name] = read(path)
    if TYPICAL not in libraries:
        raise ViewsError(f"no {TYPICAL} corner among {', '.join(libraries)}")

    # Write the Verilog model from the typical corner
    verilog = build / "verilog" / f"{cell.name}.v"
    verilog.parent.mkdir(parents=True, exist_ok=True)
    verilog.write_text(write_verilog(cell, libraries[TYPICAL]))

    # Add the figures to the layout part of the datasheet
    layout_part = build / "doc" / "layout" / f"{cell.name}.md"
    if not layout_part.is_file():
        raise ViewsError(f"layout datasheet missing: {layout_part} (run udal build first)")
    run = RUN.format(simulator=SIMULATOR, cell=cell.name)
    if cell.state:
        kits = {corner.name: corners_module.kit_liberty(corner) for corner in corners}
        lines = datasheet.flop_figures(cell, libraries, run, kits)
    else:
        lines = datasheet.figures(cell, libraries, run)
    sheet = build / "doc" / "datasheets" / f"{cell.name}.md"
    sheet.parent.mkdir(parents=True, exist_ok=True)
    sheet.write_text(layout_part.read_text().rstrip("\n") + "\n\n" + "\n".join(lines).rstrip("\n") + "\n")
    return [verilog, sheet]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.characterise.views")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--limits", default=corners_module.LIMITS)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        cells = table.load(arguments.table)
        unknown = [name for name in arguments.cells if name not in cells]
        if unknown:
            raise ViewsError(f"no cell named {', '.join(unknown)} in {arguments.table}")
        corners = corners_module.load_corners(arguments.limits)
        for name in arguments.cells or list(cells):
            for path in write_views(cells[name], corners, Path(arguments.build)):
                print(f"views: wrote {path}")
    except (ViewsError, LibertyError, table.TableError, corners_module.CornerError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
