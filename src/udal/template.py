# Row template on the Magic GDS (KLayout)

import klayout.db as db


class TemplateError(Exception):
    pass


def template_boxes(template, width, rows=1):
    """prBoundary, NWell and pSD of the row template, in nm."""
    height = template.height * rows
    nwell = (-template.nwell_overhang, template.nwell_bottom, width + template.nwell_overhang, template.nwell_top)
    psd = [
        (-template.psd_overhang, -template.psd_tie_half, width + template.psd_overhang, template.psd_tie_half),
        (-template.psd_overhang, template.psd_bottom, width + template.psd_overhang, template.psd_top),
    ]
    return {"boundary": [(0, 0, width, height)], "nwell": [nwell], "psd": psd}


def apply(kit, raw_gds, out_gds, name, width):
    """Add the template layers; Magic's own NWell and pSD must lie inside them."""
    layout = db.Layout()
    layout.read(str(raw_gds))
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"cell {name} is missing from {raw_gds}")
    scale = layout.dbu * 1000
    boxes = template_boxes(kit.template, width)
    for key, rectangles in boxes.items():
        index = layout.layer(*kit.layers[key])
        wanted = db.Region()
        for x0, y0, x1, y1 in rectangles:
            wanted.insert(db.Box(round(x0 / scale), round(y0 / scale), round(x1 / scale), round(y1 / scale)))
        drawn = db.Region(cell.begin_shapes_rec(index))
        outside = drawn - wanted
        if not outside.is_empty():
            box = outside.bbox()
            raise TemplateError(f"{name}: Magic's {key} reaches outside the row template at "
                                f"({box.left * scale / 1000:.3f}, {box.bottom * scale / 1000:.3f}) um")
        cell.shapes(index).clear()
        cell.shapes(index).insert(wanted.merged())
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(out_gds), options)
