# Characterisation command

import argparse
import sys
import time
from pathlib import Path

from .. import table
from . import corners as corners_module
from . import sequential
from .run import CharacteriseError, characterise, workers
from .deck import DeckError
from .arcs import ArcError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.characterise")
    parser.add_argument("cells", nargs="*", help="cells of the table (default: all)")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--limits", default=corners_module.LIMITS)
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("-j", "--jobs", type=int, default=0)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        cells = table.load(arguments.table)
        chosen = [cells[name] for name in arguments.cells] if arguments.cells else list(cells.values())
        flops = [cell for cell in chosen if cell.state]
        chosen = [cell for cell in chosen if not cell.state]
        corners = corners_module.load_corners(arguments.limits)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner.name for corner in corners}
            if unknown:
                raise CharacteriseError(f"no corner named {', '.join(sorted(unknown))} in {arguments.limits}")
            corners = [corner for corner in corners if corner.name in arguments.corner]
        setting = {
            "table": arguments.table,
            "netlists": {cell.name: arguments.extracted.format(cell=cell.name) for cell in chosen + flops},
            "lef": arguments.lef,
            "work": str(Path(arguments.out) / "work"),
        }
        written = characterise(chosen, corners, setting, arguments.out, arguments.jobs or workers()) if chosen else []
        if flops:
            written += sequential.characterise_flops(flops, corners, setting, arguments.out,
                                                     arguments.jobs or workers())
    except KeyError as error:
        print(f"characterise: no cell {error} in {arguments.table}", file=sys.stderr)
        return 1
    except (CharacteriseError, DeckError, ArcError, corners_module.CornerError, table.TableError,
            sequential.SequentialError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"characterise: wrote {path}")
    print(f"characterise: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
