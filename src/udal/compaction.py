# Column boxes and compaction

import math
from collections import defaultdict

from . import route as router
from .rows import Box, cut_rows
from .wiring import contact_nodes, owners, via_nodes
from .endcaps import metal2_extents, node_extents


def column_boxes(columns, rows, routes, rules, wide, template, ground="VSS"):
    """Boxes of every column, with x relative to the column's centre."""
    boxes = [[] for _ in columns]
    wide_nodes = {node: name for name, pair in wide.items() for node in pair}
    half_cont = rules.cont // 2
    half_poly = rules.poly_width // 2
    owner = owners(routes)
    contacts = contact_nodes(columns, rows, owner)
    vias = via_nodes(routes)
    extents = node_extents(routes, rules, contacts, vias, wide_nodes, owner, rows.y)
    metal2_owner, extents2 = metal2_extents(routes, rules, vias, rows.y)
    via_half = rules.via_paint // 2

    for index, column in enumerate(columns):
        column_box = boxes[index]

        # Contacts, diffusion ends and poly
        for (node_column, row), (layer, net) in sorted(contacts.items()):
            if node_column == index:
                y = rows.y[row]
                column_box.append(Box(layer, -half_cont, y - half_cont, half_cont, y + half_cont, net))
        if column.kind == "region":
            for strip_end, bottom, top, strip in (
                    (column.n_end, rows.n_bottom, rows.n_top_of(column.stage), "ndiff"),
                    (column.p_end, rows.p_bottom_of(column.stage), rows.p_top, "pdiff")):
                if not strip_end:
                    continue
                reach = half_cont + rules.cont_activ
                x0 = -reach if "left" in strip_end else 0
                x1 = reach if "right" in strip_end else 0
                column_box.append(Box(strip, x0, bottom, x1, top, f"{strip}:{column.piece}"))
        elif column.p_gate:
            # Cut the poly between the two halves' contacts, each half contacted to its own net
            low, high = cut_rows(rows, rows.cut)
            pad = rules.pad_half
            for bottom, top, y, half in ((rows.poly_bottom, rows.y[low] + pad, rows.y[low], "n"),
                                         (rows.y[high] - pad, rows.poly_top, rows.y[high], "p")):
                poly_owner = f"poly:{index}:{half}"
                column_box.append(Box("poly", -half_poly, bottom, half_poly, top, poly_owner))
                if (index, low if half == "n" else high) in contacts:
                    column_box.append(Box("poly", -pad, y - pad, pad, y + pad, poly_owner))
        else:
            poly_owner = f"poly:{index}"
            column_box.append(Box("poly", -half_poly, rows.poly_bottom, half_poly, rows.poly_top, poly_owner))
            pads = sorted(row for row in rows.mid if (index, row) in contacts)
            if pads:
                pad = rules.pad_half
                low, high = rows.y[pads[0]], rows.y[pads[-1]]
                column_box.append(Box("poly", -pad, low - pad, pad, high + pad, poly_owner))

        # Metal1 nodes, vertical segments and rail straps in this column
        for row in range(len(rows.y)):
            node = (index, row)
            if node not in owner:
                continue
            extent = extents[node]
            y = rows.y[row]
            column_box.append(Box("m1", -extent["left"], y - extent["down"], extent["right"], y + extent["up"],
                                  owner[node]))
        for name, result in sorted(routes.items()):
            for edge in sorted(tuple(sorted(edge)) for edge in result.edges):
                a, b = edge
                if router.is_rail(a) or router.is_rail(b):
                    node = b if router.is_rail(a) else a
                    if node[0] != index:
                        continue
                    y = rows.y[node[1]]
                    w = min(extents[node]["left"], extents[node]["right"])
                    if (a if router.is_rail(a) else b)[2] == ground:
                        column_box.append(Box("m1", -w, 0, w, y, name))
                    else:
                        column_box.append(Box("m1", -w, y, w, template.height, name))
                elif router.is_metal1(a) and router.is_metal1(b) and a[0] == b[0] == index:
                    both = wide_nodes.get(a) == name and wide_nodes.get(b) == name
                    w = rules.landing // 2 if both else rules.metal1_width // 2
                    column_box.append(Box("m1", -w, rows.y[a[1]], w, rows.y[b[1]], name))
                elif router.is_metal2(a) and router.is_metal2(b) and a[0] == b[0] == index:
                    w = rules.metal2_width // 2
                    column_box.append(Box("m2", -w, rows.y[a[1]], w, rows.y[b[1]], name))

        # Vias and Metal2 nodes in this column
        for (node_column, row), name in sorted(vias.items()):
            if node_column == index:
                y = rows.y[row]
                column_box.append(Box("via1", -via_half, y - via_half, via_half, y + via_half, name))
        for (node_column, row), name in sorted(metal2_owner.items()):
            if node_column == index:
                extent = extents2[(node_column, row)]
                y = rows.y[row]
                column_box.append(Box("m2", -extent["left"], y - extent["down"], extent["right"],
                                      y + extent["up"], name))
    return boxes


SPACING = {
    ("m1", "m1"): "metal1_space",
    ("poly", "poly"): "poly_space",
    ("ndc", "poly"): "cont_gate",
    ("pdc", "poly"): "cont_gate",
    ("ndc", "ndc"): "cont_space",
    ("pdc", "pdc"): "cont_space",
    ("pc", "pc"): "cont_space",
    ("ndc", "pc"): "cont_space",
    ("pdc", "pc"): "cont_space",
    ("ndiff", "ndiff"): "activ_space",
    ("pdiff", "pdiff"): "activ_space",
    ("m2", "m2"): "metal2_space",
    ("via1", "via1"): "via1_space",
}

EDGE_SPACING = {
    "m1": "metal1_space",
    "poly": "poly_space",
    "ndc": "cont_space",
    "pdc": "cont_space",
    "pc": "cont_space",
    "ndiff": "activ_space",
    "pdiff": "activ_space",
    "m2": "metal2_space",
    "via1": "via1_space",
}


def required(a, b, rules):
    """Least centre distance of column b right of column a for boxes a and b."""
    key = (a.layer, b.layer) if (a.layer, b.layer) in SPACING else (b.layer, a.layer)
    if key not in SPACING or a.owner == b.owner:
        return None
    space = getattr(rules, SPACING[key])
    gap_y = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    if gap_y >= space:
        return None
    gap_x = space if gap_y == 0 else rules.up(math.sqrt(space * space - gap_y * gap_y))
    return a.x1 - b.x0 + gap_x


def compact(columns, boxes, rules, template, edge_margin):
    """Least x of every column, by longest path over all pairwise constraints."""
    count = len(columns)
    x = [0] * count
    # Columns farther apart than the widest boxes and the largest spacing cannot constrain each other
    right = max((box.x1 for column_box in boxes for box in column_box), default=0)
    left = max((-box.x0 for column_box in boxes for box in column_box), default=0)
    reach = max(right + left + max(getattr(rules, name) for name in set(SPACING.values())),
                rules.up((rules.poly_width + rules.poly_space) / 2))
    for j in range(count):
        least = max((edge_margin(box) - box.x0 for box in boxes[j]), default=0)
        for i in range(j - 1, -1, -1):
            if x[i] + reach <= least:
                break
            distance = structural(columns, i, j, rules)
            for a in boxes[i]:
                for b in boxes[j]:
                    need = required(a, b, rules)
                    if need is not None:
                        distance = max(distance, need)
            least = max(least, x[i] + distance)
        x[j] = rules.up(least)
    used = max(x[j] + max((box.x1 + edge_margin(box) for box in boxes[j]), default=0) for j in range(count))
    site = template.site_width
    width = -(-used // site) * site
    shift = ((width - used) // 2 // rules.grid) * rules.grid
    return [value + shift for value in x], width


def structural(columns, i, j, rules):
    """Spacing between neighbouring columns that no box carries."""
    if j != i + 1:
        return 0
    a, b = columns[i], columns[j]
    if a.kind == "region" and b.kind == "region":
        return 0
    region = a if a.kind == "region" else b
    if not (region.n_contact or region.p_contact):
        return rules.up((rules.poly_width + rules.poly_space) / 2)
    return 0


def join_same_net(layout_boxes, layer, space):
    """Fill gaps and notches narrower than the spacing rule between the metal of one net."""
    fills = []
    by_net = defaultdict(list)
    for box in layout_boxes:
        if box.layer == layer:
            by_net[box.owner].append(box)
    for net, shapes in by_net.items():
        for a in shapes:
            for b in shapes:
                if a is b:
                    continue
                overlap_x0, overlap_x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                overlap_y0, overlap_y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                if b.x0 >= a.x1 and 0 < b.x0 - a.x1 < space and overlap_y1 > overlap_y0:
                    fills.append(Box(layer, a.x1, overlap_y0, b.x0, overlap_y1, net))
                if b.y0 >= a.y1 and 0 < b.y0 - a.y1 < space and overlap_x1 > overlap_x0:
                    fills.append(Box(layer, overlap_x0, a.y1, overlap_x1, b.y0, net))
    return fills


def edge_margins(rules, template):
    """Half the spacing rule of each layer from the cell's side, as the kit's cells keep it."""
    activ = max(rules.up(rules.activ_space / 2), rules.psd_pactiv - template.psd_overhang)

    def margin(box):
        if box.layer in ("ndiff", "pdiff"):
            return activ
        return rules.up(getattr(rules, EDGE_SPACING[box.layer]) / 2)

    return margin
