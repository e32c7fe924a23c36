# udal command line

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import (datasheet, expression, kit as kit_module, lef, magic, network, picture, rows, schematic, stick,
               table, template)
from .conduction import ConductionError
from .euler import EulerError

ERRORS = (kit_module.KitError, table.TableError, expression.ExpressionError, network.NetworkError,
          ConductionError, EulerError, rows.LayoutError, magic.MagicError, template.TemplateError,
          picture.PictureError)

LAYOUT_DATASHEETS = "doc/layout"

# View, its folder under build/ and in the tree, and its suffix
VIEWS = {"cdl": ("cdl", "cdl"), "mag": ("mag", "tcl"), "lef": ("lef", "lef"),
         "datasheet": ("doc/datasheets", "md")}


def select(cells, names):
    if not names:
        return list(cells.values())
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise table.TableError(f"no cell named {', '.join(unknown)} in the cell table")
    return [cells[name] for name in names]


def conduction_failures(cell):
    failures = []
    for result in table.check(cell):
        failures.extend(f"{cell.name} {where(result)}: {failure}" for failure in result.failures)
    return failures


def where(result):
    return "cell" if result.stage == "cell" else f"stage {result.stage}"


def build_cell(cell, kit, build, pool=None):
    """Every view of one cell, into build/."""
    failures = conduction_failures(cell)
    if failures:
        raise ConductionError("conduction check fails: " + "; ".join(failures))
    layout = stick.draw(cell, kit, pool)
    views = {
        "cdl": schematic.write(cell, kit),
        "mag": magic.write(layout, cell.source),
        "lef": lef.write(layout, cell.source, kit.template.site_name),
        "datasheet": datasheet.write(cell, layout, cell.source, kit.template.site_width),
    }
    paths = {}
    for view, text in views.items():
        folder, suffix = VIEWS[view]
        # Keep the layout part of the datasheet apart until the models add their figures
        if view == "datasheet":
            folder = LAYOUT_DATASHEETS
        path = build / folder / f"{cell.name}.{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths[view] = path
    raw = build / "gds" / "raw" / f"{cell.name}.gds"
    logs = build / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    magic.run(kit, paths["mag"], build / "mag", raw, cell.name, logs / f"{cell.name}.magic.log")
    out = build / "gds" / f"{cell.name}.gds"
    template.apply(kit, raw, out, cell.name, layout.width)

    # draw the datasheet picture
    picture.render(out, build / "doc" / "datasheets" / f"{cell.name}.png", picture.layer_properties())
    return cell.name, layout.width, layout.height


def refuse_failing(cells):
    """Check every requested cell before any is drawn, so that one refused cell stops the whole build."""
    failures = [failure for cell in cells for failure in conduction_failures(cell)]
    if failures:
        raise ConductionError("conduction check fails: " + "; ".join(failures))


def command_build(arguments):
    cells = select(table.load(arguments.table), arguments.cells)
    refuse_failing(cells)
    kit = kit_module.load(arguments.kit)
    build = Path(arguments.build)
    workers = max(1, arguments.jobs or len(cores()))
    print(f"udal build: {len(cells)} cells, their routings on {workers} workers", flush=True)

    # Draw the cells in turn, each routing its placements side by side
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for cell in cells:
            started = time.monotonic()
            name, width, height = build_cell(cell, kit, build, pool if workers > 1 else None)
            print(f"  {name}: {width / 1000:.2f} x {height / 1000:.2f} um, {time.monotonic() - started:.0f} s",
                  flush=True)
    return 0


def cores():
    """The cores this process may run on."""
    try:
        return os.sched_getaffinity(0)
    except AttributeError:
        return range(os.cpu_count() or 1)


def command_views(arguments):
    """Copy the built views over the committed ones."""
    cells = select(table.load(arguments.table), arguments.cells)
    build = Path(arguments.build)
    for cell in cells:
        for folder, suffix in VIEWS.values():
            source = build / folder / f"{cell.name}.{suffix}"
            if not source.is_file():
                raise magic.MagicError(f"{source} is missing, run udal build first")
            Path(folder).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, Path(folder) / source.name)
            print(f"  {folder}/{source.name}")
        for source in model_views(build, cell):
            target = source.relative_to(build)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)
            print(f"  {target}")
    return 0


def model_views(build, cell):
    """Liberty of every corner and the Verilog model, as the characteriser wrote them."""
    libraries = sorted((build / "lib").glob(f"*/{cell.name}.lib"))
    verilog = build / "verilog" / f"{cell.name}.v"
    if not libraries or not verilog.is_file():
        raise magic.MagicError(f"Liberty or Verilog of {cell.name} missing under {build}, run make models first")
    return libraries + [verilog]


def command_check(arguments):
    cells = select(table.load(arguments.table), arguments.cells)
    failed = 0
    for cell in cells:
        for result in table.check(cell):
            verdict = "pass" if result.passed else "FAIL"
            devices = "" if result.stage == "cell" else f", {result.devices_n}+{result.devices_p} devices"
            print(f"{cell.name} {where(result)}: {result.vectors} vectors{devices}, {verdict}")
            for failure in result.failures:
                print(f"  conduction check fails: {failure}")
            failed += not result.passed
    return 1 if failed else 0


def command_show(arguments):
    cells = select(table.load(arguments.table), [arguments.cell])
    cell = cells[0]
    refuse_failing(cells)
    kit = kit_module.load(arguments.kit)
    layout = stick.draw(cell, kit)
    print(f"cell = {cell.name}")
    for index, (stage, result) in enumerate(zip(cell.stages, table.check(cell))):
        n_vertices, n_arcs = network.counts(stage.n)
        p_vertices, p_arcs = network.counts(stage.p)
        found, (breaks, contacts) = table.orders(cell, stage)
        prefix = f"stage{index}"
        print(f"{prefix}.output = {stage.output}")
        print(f"{prefix}.kind = {stage.kind}")
        print(f"{prefix}.n_vertices = {n_vertices}")
        print(f"{prefix}.n_arcs = {n_arcs}")
        print(f"{prefix}.p_vertices = {p_vertices}")
        print(f"{prefix}.p_arcs = {p_arcs}")
        print(f"{prefix}.p_network = {network.decompose(stage.p)}")
        print(f"{prefix}.orders = {len(found)}")
        print(f"{prefix}.gate_order = {' '.join(layout.order[index].gates)}")
        print(f"{prefix}.breaks = {breaks}")
        print(f"{prefix}.contacts = {contacts}")
        print(f"{prefix}.transistors = {n_arcs + p_arcs}")
        print(f"{prefix}.vectors = {result.vectors}")
        print(f"{prefix}.conduction = {'pass' if result.passed else 'fail'}")
    whole = table.check(cell)[-1]
    print(f"cell.vectors = {whole.vectors}")
    print(f"cell.function = {'pass' if whole.passed else 'fail'}")
    print(f"placement = {' | '.join(' '.join(segment.gates) for segment in layout.placement)}")
    print(f"metal2_nets = {' '.join(layout.metal2_nets) or 'none'}")
    print(f"breaks = {datasheet.breaks(layout)}")
    print(f"width_um = {layout.width / 1000:.2f}")
    print(f"height_um = {layout.height / 1000:.2f}")
    print(f"area_um2 = {layout.width * layout.height / 1e6:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="udal", description="udal cell generator")
    parser.add_argument("--table", default="cells/table.toml")
    parser.add_argument("--kit", default=kit_module.KIT_NAME)
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build every view of the cells into build/")
    build.add_argument("cells", nargs="*")
    build.add_argument("--jobs", type=int, default=0)
    views = commands.add_parser("views", help="copy built views over the committed ones")
    views.add_argument("cells", nargs="*")
    check = commands.add_parser("check", help="run the conduction check")
    check.add_argument("cells", nargs="*")
    show = commands.add_parser("show", help="print a cell's networks, order and checks")
    show.add_argument("cell")
    arguments = parser.parse_args(argv)
    handler = {"build": command_build, "views": command_views, "check": command_check,
               "show": command_show}[arguments.command]
    try:
        return handler(arguments)
    except ERRORS as error:
        print(f"udal: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
