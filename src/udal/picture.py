# Layout pictures for the datasheets

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

from .kit import KIT_NAME, LAYER_PROPERTIES

WIDTH_PX = 1200
HEIGHT_PX = 900


class PictureError(Exception):
    pass


def layer_properties(pdk_root=None):
    """The kit's layer properties, or None where the kit has none."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / KIT_NAME / LAYER_PROPERTIES
    if path.is_file():
        return path
    found = sorted((root / KIT_NAME / "libs.tech" / "klayout").rglob("*.lyp"))
    return found[0] if found else None


def render(gds, png, properties=None, width=WIDTH_PX, height=HEIGHT_PX):
    """Draw every layer of a GDS file, all levels of its hierarchy, into a PNG."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} is missing, run udal build first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # load the layout, with the kit's colours where there are some
    index = view.load_layout(str(gds), True)
    if properties:
        view.load_layer_props(str(properties), index, False)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.picture",
                                     description="Render build/gds/CELL.gds to build/doc/datasheets/CELL.png")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    properties = layer_properties()
    try:
        for name in arguments.cells:
            png = render(build / "gds" / f"{name}.gds", build / "doc" / "datasheets" / f"{name}.png", properties)
            print(f"  {png}")
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
