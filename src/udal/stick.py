# Stick placement, routing and compaction of a cell

import itertools
import math
import random
from collections import defaultdict
from itertools import combinations
from dataclasses import dataclass, field

import klayout.db as db

from . import place
from . import route as router


class LayoutError(Exception):
    pass


@dataclass
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    owner: str

    def moved(self, dx):
        return Box(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.owner)


@dataclass
class Rows:
    y: list  # node y of every row, bottom to top
    n: list  # row indices over the N diffusion
    mid: list  # row indices for poly contacts
    p: list  # row indices over the P diffusion
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    poly_bottom: int
    poly_top: int
    edge: int = 0  # least distance from a contact row to its diffusion edge
    widths: dict = field(default_factory=dict)  # stage index -> N and P device widths
    cut: int = 0  # least distance between the two contact rows of a cut poly column

    def n_top_of(self, stage):
        return self.n_bottom + self.widths[stage][0]

    def p_bottom_of(self, stage):
        return self.p_top - self.widths[stage][1]

    def n_rows_of(self, stage):
        """Rows over the N strip that hold a contact inside this stage's diffusion."""
        return [row for row in self.n if self.y[row] + self.edge <= self.n_top_of(stage)]

    def p_rows_of(self, stage):
        return [row for row in self.p if self.y[row] - self.edge >= self.p_bottom_of(stage)]


@dataclass
class Layout:
    name: str
    width: int
    height: int
    boxes: list  # absolute boxes: layer, rectangle and net
    labels: list  # (net, box) port labels on Metal1
    ports: list
    directions: dict
    columns: list = field(default_factory=list)
    x: list = field(default_factory=list)
    rows: Rows = None
    order: object = None
    routes: dict = field(default_factory=dict)
    iterations: int = 0
    metal2_nets: list = field(default_factory=list)
    placement: list = field(default_factory=list)


class Rules:
    """Rule values in nm used by the stick layout, all read from the kit."""

    def __init__(self, kit):
        rule = kit.rule
        self.grid = kit.grid
        self.poly_width = rule("Gat_a")
        self.poly_space = rule("Gat_b")
        self.poly_endcap = rule("Gat_c")
        self.poly_activ = rule("Gat_d")
        self.activ_space = rule("Act_b")
        self.cont = rule("Cnt_a")
        self.cont_space = rule("Cnt_b")
        self.cont_activ = rule("Cnt_c")
        self.cont_poly_enclosure = rule("Cnt_d")
        self.cont_poly_activ = rule("Cnt_e")
        self.cont_gate = rule("Cnt_f")
        self.metal1_width = rule("M1_a")
        self.metal1_space = rule("M1_b")
        self.metal1_endcap = rule("M1_c1")
        self.metal1_area = kit.rule_area("M1_d")
        self.via1 = rule("V1_a")
        self.via1_space = rule("V1_b")
        self.via1_metal1 = rule("V1_c")
        self.via1_metal1_endcap = rule("V1_c1")
        self.metal2_width = rule("Mn_a")
        self.metal2_space = rule("Mn_b")
        self.metal2_via1 = rule("Mn_c")
        self.metal2_area = kit.rule_area("Mn_d")
        self.metal2_endcap = kit.deck_rule("M2.c1")
        self.nwell_nactiv = rule("NW_d")
        self.nwell_pactiv = rule("NW_c")
        self.psd_pactiv = rule("pSD_c")
        self.psd_nactiv = rule("pSD_d")
        self.psd_pgate = rule("pSD_i")
        self.psd_ngate = rule("pSD_j")

    def up(self, value):
        """Round up to the manufacturing grid."""
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    @property
    def landing(self):
        """Narrow side of a Via1 landing on Metal1."""
        return self.via1 + 2 * self.via1_metal1

    @property
    def contact_half(self):
        """Half extent of Metal1 over a contact on a side that carries the endcap."""
        return self.cont // 2 + self.metal1_endcap

    @property
    def pad_half(self):
        return self.cont // 2 + self.cont_poly_enclosure

    @property
    def via_paint(self):
        """Via1 as painted in Magic, which places the cut inside with the Metal2 enclosure as border."""
        return self.via1 + 2 * self.metal2_via1

    @property
    def via_metal1_endcap_half(self):
        return self.via1 // 2 + self.via1_metal1_endcap

    @property
    def via_metal2_endcap_half(self):
        return self.via1 // 2 + self.metal2_endcap


def metal2_rows(rules, rows):
    """Rows that can all carry Metal2 at once, taken from the bottom at the Metal2 pitch."""
    pitch = rules.metal2_width + rules.metal2_space
    chosen = []
    for index, y in enumerate(rows.y):
        if not chosen or y - rows.y[chosen[-1]] >= pitch:
            chosen.append(index)
    return chosen


def make_rows(rules, template, n_width, p_width):
    """Metal1 rows over the N strip, the poly contact channel and the P strip."""
    half_cont = rules.cont // 2
    n_bottom = max(template.psd_tie_half + rules.psd_ngate, template.tie_half + rules.activ_space,
                   template.psd_tie_half + rules.psd_nactiv)
    n_top = n_bottom + n_width
    n_limit = min(template.nwell_bottom - rules.nwell_nactiv, template.psd_bottom - rules.psd_ngate)
    if n_top > n_limit:
        raise LayoutError(f"N devices of {n_width} nm do not fit below {n_limit} nm")
    p_top = min(template.psd_top - rules.psd_pgate, template.height - template.tie_half - rules.activ_space)
    p_bottom = p_top - p_width
    p_limit = max(template.nwell_bottom + rules.nwell_pactiv, template.psd_bottom + rules.psd_pgate)
    if p_bottom < p_limit:
        raise LayoutError(f"P devices of {p_width} nm do not fit above {p_limit} nm")
    # Rows clear two landings, or an endcap beside a plain wire
    pitch = max(rules.landing, rules.contact_half + rules.metal1_width // 2) + rules.metal1_space
    edge = rules.cont_activ + half_cont

    def fill(low, high, from_top=False):
        if high < low:
            return []
        count = (high - low) // pitch + 1
        if from_top:
            return [high - index * pitch for index in range(count)][::-1]
        return [low + index * pitch for index in range(count)]

    n_rows = fill(n_bottom + edge, n_top - edge)
    clear = max(rules.cont_poly_activ + half_cont, rules.poly_activ + rules.pad_half)
    mid_low = max(n_top + clear, n_rows[-1] + pitch if n_rows else 0)
    mid_high = p_bottom - clear
    mid_rows = fill(mid_low, mid_high)
    p_high = p_top - edge
    p_low = max(p_bottom + edge, mid_rows[-1] + pitch if mid_rows else 0)
    p_rows = fill(p_low, p_high, from_top=True)
    if not n_rows or not mid_rows or not p_rows:
        raise LayoutError("the row holds no Metal1 row in a diffusion or in the poly contact channel")
    ys = n_rows + mid_rows + p_rows
    count_n, count_mid = len(n_rows), len(mid_rows)
    return Rows(
        y=ys,
        n=list(range(count_n)),
        mid=list(range(count_n, count_n + count_mid)),
        p=list(range(count_n + count_mid, len(ys))),
        n_bottom=n_bottom,
        n_top=n_top,
        p_bottom=p_bottom,
        p_top=p_top,
        poly_bottom=n_bottom - rules.poly_endcap,
        poly_top=p_top + rules.poly_endcap,
        edge=edge,
        cut=2 * rules.pad_half + rules.poly_space,
    )


def strips(column, rows):
    """(net, contact rows, contact layer) of each strip of a region column that needs a contact."""
    return [(net, found, layer) for net, contact, found, layer in (
        (column.n_net, column.n_contact, rows.n_rows_of(column.stage), "ndc"),
        (column.p_net, column.p_contact, rows.p_rows_of(column.stage), "pdc")) if contact]


def make_nets(columns, rows, ports, inputs, supplies, metal2=()):
    """Terminals of every net: contacts, poly contacts and rails."""
    terminals = defaultdict(list)
    for index, column in enumerate(columns):
        if column.kind == "region":
            for net, strip, _ in strips(column, rows):
                if not strip:
                    raise LayoutError(f"the devices of stage {column.stage} are too narrow for a contact")
                terminals[net].append([(index, row) for row in strip])
        elif column.p_gate:
            low, high = cut_rows(rows, rows.cut)
            terminals[column.gate].append([(index, low)])
            terminals[column.p_gate].append([(index, high)])
        else:
            terminals[column.gate].append([(index, row) for row in rows.mid])
    for supply in supplies:
        terminals[supply].append([router.rail_node(supply)])
    nets = []
    for name in sorted(terminals):
        nets.append(router.Net(name=name, terminals=terminals[name],
                               landing=name in ports and name not in supplies, metal2=name in metal2))
    missing = [name for name in inputs if name not in terminals]
    if missing:
        raise LayoutError(f"inputs {', '.join(missing)} drive no gate")
    return nets


def landings(routes, ports):
    """The vertical segment of each pin net that is drawn wide for a Via1 landing."""
    chosen = {}
    for name in sorted(ports):
        if name not in routes:
            continue
        segments = []
        for edge in routes[name].edges:
            a, b = sorted(edge)
            if router.is_metal1(a) and router.is_metal1(b) and a[0] == b[0]:
                segments.append((a[1], a[0], b[1]))
        if not segments:
            raise LayoutError(f"pin {name} has no vertical segment for a Via1 landing")
        low, column, high = min(segments)
        chosen[name] = ((column, low), (column, high))
    return chosen


def owners(routes):
    """The net on every Metal1 node that a route uses."""
    return {node: name for name, result in routes.items() for node in result.nodes
            if router.is_metal1(node)}


def metal2_owners(routes):
    """The net on every Metal2 node, keyed by its column and row."""
    return {node[:2]: name for name, result in routes.items() for node in result.nodes
            if router.is_metal2(node)}


def via_nodes(routes):
    """Metal1 nodes under a Via1: (column, row) -> net."""
    found = {}
    for name, result in routes.items():
        for edge in result.edges:
            a, b = sorted(edge, key=len)
            if router.is_metal1(a) and router.is_metal2(b):
                found[a] = name
    return found


def extend_contacts(columns, rows, routes, grid):
    """Add contacts down a region column where the rows are free."""
    owner = owners(routes)
    for index, column in enumerate(columns):
        if column.kind != "region":
            continue
        for net, strip, _ in strips(column, rows):
            used = [row for row in strip if owner.get((index, row)) == net]
            if not used:
                continue
            for direction in (-1, 1):
                row = used[0] if direction < 0 else used[-1]
                while row + direction in strip:
                    nxt = (index, row + direction)
                    if nxt in owner:
                        break
                    neighbours = grid.same_row_neighbours(nxt)
                    if any(owner.get(other) not in (None, net) for other in neighbours):
                        break
                    routes[net].nodes.add(nxt)
                    routes[net].edges.add(frozenset(((index, row), nxt)))
                    owner[nxt] = net
                    row += direction


def contact_nodes(columns, rows, owner):
    """Grid nodes that carry a contact: (column, row) -> (layer, net)."""
    found = {}
    for index, column in enumerate(columns):
        if column.kind == "region":
            for net, strip, layer in strips(column, rows):
                for row in strip:
                    if owner.get((index, row)) == net:
                        found[(index, row)] = (layer, net)
        elif column.p_gate:
            low, high = cut_rows(rows, rows.cut)
            for row, net in ((low, column.gate), (high, column.p_gate)):
                if owner.get((index, row)) == net:
                    found[(index, row)] = ("pc", net)
        else:
            for row in rows.mid:
                if owner.get((index, row)) == column.gate:
                    found[(index, row)] = ("pc", column.gate)
    return found


def cut_rows(rows, least):
    """Poly contact rows of the N and P halves of a cut column: the lowest and highest of the channel."""
    low, high = rows.mid[0], rows.mid[-1]
    if rows.y[high] - rows.y[low] < least:
        raise LayoutError(f"the poly contact channel ({rows.y[high] - rows.y[low]} nm between its outer rows) "
                          f"is too narrow for a cut poly column, which needs {least} nm")
    return low, high


SIDES = ("left", "right", "down", "up")
STEPS = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}
FACING = {"left": "right", "right": "left", "down": "up", "up": "down"}


def covered_sides(node, net, routes):
    """Sides of a node that its own wire leaves through."""
    sides = set()
    for edge in routes[net].edges:
        if node not in edge:
            continue
        (other,) = edge - {node}
        if router.is_rail(other):
            sides.add("down" if node[1] == 0 else "up")
            continue
        dx, dy = other[0] - node[0], other[1] - node[1]
        for side, step in STEPS.items():
            if (dx > 0) - (dx < 0) == step[0] and (dy > 0) - (dy < 0) == step[1]:
                sides.add(side)
    return sides


def enclosure_allowed(open_sides):
    """Rule M1.c1: at most one side short of the endcap, or two opposite ones."""
    return len(open_sides) <= 1 or open_sides in ({"left", "right"}, {"down", "up"})


def node_extents(routes, rules, contacts, vias, wide_nodes, owner, ys):
    """Half extents of Metal1 at every node, with the endcaps of each contact and via chosen.

    A vertical endcap costs no width but must clear the node above or below in the same column, which
    compaction cannot move apart; a horizontal one always fits once compaction spreads the columns.
    """
    narrow = rules.metal1_width // 2
    extents = {}
    for node, net in owner.items():
        half = rules.landing // 2 if wide_nodes.get(node) == net or node in vias else narrow
        extents[node] = dict.fromkeys(SIDES, half)
    endcaps = {}
    for node, (_, net) in contacts.items():
        endcaps[node] = (net, rules.contact_half)
    for node, net in vias.items():
        endcaps[node] = (net, max(endcaps.get(node, (net, 0))[1], rules.via_metal1_endcap_half))
    # A wire of minimum width is narrower than a via, so it gives the via no endcap
    choose_endcaps(endcaps, extents, owner, routes, rules.metal1_space, ys, "Metal1", exposed=set(vias))

    # Widen a Metal1 node that stands alone, under a via, to the least area
    for node, net in vias.items():
        if not any(router.is_metal1(other) or router.is_rail(other)
                   for edge in routes[net].edges if node in edge for other in edge - {node}):
            extent = extents[node]
            height = extent["down"] + extent["up"]
            half = rules.up(-(-rules.metal1_area // height) / 2)
            extent["left"] = max(extent["left"], half)
            extent["right"] = max(extent["right"], half)
    return extents


def metal2_extents(routes, rules, vias, ys):
    """Half extents of Metal2 at every node, with the endcaps of each via chosen."""
    owner = metal2_owners(routes)
    extents = {node: dict.fromkeys(SIDES, rules.metal2_width // 2) for node in owner}
    endcaps = {node: (net, rules.via_metal2_endcap_half) for node, net in vias.items()}
    choose_endcaps(endcaps, extents, owner, routes, rules.metal2_space, ys, "Metal2", metal2=True)
    return owner, extents


def choose_endcaps(endcaps, extents, owner, routes, space, ys, layer, metal2=False, exposed=()):
    """Extend each node on the fewest sides that meet its endcap rule, horizontal sides last.

    Nodes in exposed take no endcap from the wires that leave them.
    """
    for node in sorted(endcaps):
        net, endcap = endcaps[node]
        wired = (*node, router.METAL2) if metal2 else node
        open_sides = set(SIDES) if node in exposed else set(SIDES) - covered_sides(wired, net, routes)
        choices = []
        for count in range(len(open_sides) + 1):
            for extend in combinations(sorted(open_sides), count):
                if enclosure_allowed(open_sides - set(extend)):
                    horizontal = sum(side in ("left", "right") for side in extend)
                    choices.append((horizontal, count, extend))
        for _, _, extend in sorted(choices):
            if all(vertical_endcap_fits(node, side, net, endcap, extents, owner, space, ys)
                   for side in extend if side in ("down", "up")):
                for side in extend:
                    extents[node][side] = max(extents[node][side], endcap)
                break
        else:
            raise LayoutError(f"no legal {layer} endcap at {node} of {net}")


def vertical_endcap_fits(node, side, net, endcap, extents, owner, space, ys):
    """The nearest node of another net above or below keeps its spacing from this endcap."""
    step = STEPS[side][1]
    row = node[1] + step
    while 0 <= row < len(ys):
        other = owner.get((node[0], row))
        if other is not None:
            if other == net:
                return True
            return endcap + space + extents[(node[0], row)][FACING[side]] <= abs(ys[row] - ys[node[1]])
        row += step
    return True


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


ADJACENCY = (1.0, 2.5, 6.0)
SHUFFLES = 4
GIVE_UP = 3


def net_orders(nets):
    """Routing orders tried: by name, reversed, by fewest and most candidates, and fixed shuffles."""
    names = [net.name for net in nets]
    size = {net.name: sum(len(terminal) for terminal in net.terminals) for net in nets}
    orders = [names, names[::-1], sorted(names, key=lambda name: (size[name], name)),
              sorted(names, key=lambda name: (-size[name], name))]
    for seed in range(SHUFFLES):
        shuffled = list(names)
        random.Random(seed).shuffle(shuffled)
        orders.append(shuffled)
    unique = []
    for order in orders:
        if order not in unique:
            unique.append(order)
    return unique


def make_grid(columns, rows, rules, metal2):
    return router.Grid(len(columns), len(rows.y), {"VSS": 0, "VDD": len(rows.y) - 1},
                       metal2_rows(rules, rows) if metal2 else ())


def attempt(cell, columns, kit, rules, rows, metal2=()):
    """Route and compact one placement, keeping the narrowest of several routings.

    metal2 names the nets that may use Metal2.
    """
    template = kit.template
    ports = set(cell.outputs + cell.inputs)
    grid = make_grid(columns, rows, rules, bool(metal2))
    nets = make_nets(columns, rows, ports, cell.inputs, SUPPLIES, metal2)
    best = None
    failures = []
    for adjacency, order in itertools.product(ADJACENCY, net_orders(nets)):
        # Leave a placement after three failed routings, to bound the time spent on congested ones
        if best is None and len(failures) >= GIVE_UP:
            break
        try:
            routes, iterations = router.route(grid, nets, adjacency=adjacency, seed_order=order)
        except router.RouteError as error:
            failures.append(str(error))
            continue
        extend_contacts(columns, rows, routes, grid)
        wide = landings(routes, ports)
        boxes = column_boxes(columns, rows, routes, rules, wide, template)
        x, width = compact(columns, boxes, rules, template, edge_margins(rules, template))
        layout = assemble(cell, kit, rules, rows, columns, routes, wide, boxes, x, width)
        small = small_islands(layout, rules)
        if small:
            failures.append(f"metal below its least area at {small[0]}")
            continue
        used = x[-1]
        wire = sum(len(result.edges) for result in routes.values())
        upper = sum(router.is_metal2(node) for result in routes.values() for node in result.nodes)
        key = (width, upper, used, wire)
        if best is None or key < best[0]:
            best = (key, (layout, width, wire, iterations))
    if best is None:
        raise router.RouteError(failures[0])
    return best[1]


def small_islands(layout, rules):
    """Metal pieces smaller than their layer's least area (rules M1.d and M2.d), as (layer, x, y) in um."""
    found = []
    for layer, least in (("m1", rules.metal1_area), ("m2", rules.metal2_area)):
        region = db.Region()
        for box in layout.boxes:
            if box.layer == layer:
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        for polygon in region.merged().each():
            if polygon.area() < least:
                centre = polygon.bbox().center()
                found.append((layer, centre.x / 1000, centre.y / 1000))
    return found


def routes_at_all(cell, columns, rules, rows, metal2):
    """The first of a few routings that succeeds, or None."""
    grid = make_grid(columns, rows, rules, bool(metal2))
    nets = make_nets(columns, rows, set(cell.outputs + cell.inputs), cell.inputs, SUPPLIES, metal2)
    for adjacency in ADJACENCY[:GIVE_UP]:
        try:
            return router.route(grid, nets, adjacency=adjacency)[0]
        except router.RouteError:
            continue
    return None


def fewest_metal2(cell, columns, rules, rows):
    """The smallest sets of nets that must take Metal2 for this placement to route, or [].

    The candidates are the nets that take Metal2 when every net may.
    """
    nets = set(cell.inputs + cell.outputs) | {net for column in columns for net in (column.gate, column.p_gate) if net}
    nets |= {net for column in columns for net in (column.n_net, column.p_net) if net}
    signals = sorted(nets - set(SUPPLIES))
    routes = routes_at_all(cell, columns, rules, rows, signals)
    if routes is None:
        return []
    candidates = sorted(name for name, result in routes.items()
                        if any(router.is_metal2(node) for node in result.nodes))
    for size in range(1, len(candidates) + 1):
        found = [subset for subset in combinations(candidates, size)
                 if routes_at_all(cell, columns, rules, rows, subset) is not None]
        if found:
            return found
    return [tuple(candidates)]


# Placements routed per cell, best estimate first, and Metal2 choices routed in full
PLACEMENTS = 8
METAL2_CHOICES = 4
SUPPLIES = ("VSS", "VDD")


def draw(cell, kit):
    """Place, route and compact the best placements; keep the narrowest."""
    from . import table

    if cell.rows != 1:
        raise LayoutError(f"{cell.name}: double-height cells are not drawn yet")
    rules = Rules(kit)
    template = kit.template
    widths = {index: cell.device_widths(stage, rules.grid) for index, stage in enumerate(cell.stages)}
    rows = make_rows(rules, template, max(n for n, _ in widths.values()), max(p for _, p in widths.values()))
    rows.widths = widths
    stage_orders = [table.orders(cell, stage)[0] for stage in cell.stages]
    arrangements = place.arrangements(cell, stage_orders, PLACEMENTS)
    failures = []

    # Route on Metal1 and poly first
    choices = [(rank, arrangement, ()) for rank, arrangement in enumerate(arrangements)]
    best = route_choices(cell, kit, rules, rows, choices, failures)

    # Take Metal2 inside the cell only where no placement routes without it, on the fewest nets
    if best is None:
        found = []
        for rank, arrangement in enumerate(arrangements):
            columns = place.make_columns(cell, arrangement)
            for subset in fewest_metal2(cell, columns, rules, rows):
                found.append((len(subset), rank, arrangement, subset))
        least = min((item[0] for item in found), default=None)
        choices = [(rank, arrangement, subset) for size, rank, arrangement, subset in found if size == least]
        best = route_choices(cell, kit, rules, rows, choices[:METAL2_CHOICES], failures)
    if best is None:
        raise LayoutError(f"{cell.name}: no placement could be routed: " + "; ".join(failures))
    _, arrangement, (layout, width, wire, iterations) = best
    layout.order = sorted(arrangement, key=lambda segment: segment.stage)
    layout.placement = list(arrangement)
    layout.iterations = iterations
    layout.metal2_nets = sorted(name for name, result in layout.routes.items()
                                if any(router.is_metal2(node) for node in result.nodes))
    return layout


def route_choices(cell, kit, rules, rows, choices, failures):
    """The narrowest of the routed choices, each a placement and the nets that may take Metal2."""
    best = None
    for rank, arrangement, metal2 in choices:
        columns = place.make_columns(cell, arrangement)
        try:
            result = attempt(cell, columns, kit, rules, rows, metal2)
        except router.RouteError as error:
            failures.append(str(error))
            continue
        _, width, wire, _ = result
        key = (width, wire, rank, metal2)
        if best is None or key < best[0]:
            best = (key, arrangement, result)
    return best


def assemble(cell, kit, rules, rows, columns, routes, wide, boxes, x, width):
    """Absolute geometry: column boxes, strips, horizontal wires, rails, ties and well."""
    template = kit.template
    height = template.height
    shapes = []
    for index, column_box in enumerate(boxes):
        for box in column_box:
            if box.layer in ("ndiff", "pdiff"):
                continue
            shapes.append(box.moved(x[index]))

    # Diffusion strips, one per piece
    pieces = defaultdict(list)
    for index, column in enumerate(columns):
        if column.kind == "region":
            pieces[column.piece].append(index)
    reach = rules.cont // 2 + rules.cont_activ
    for piece, indices in sorted(pieces.items()):
        left, right = x[indices[0]] - reach, x[indices[-1]] + reach
        stage = columns[indices[0]].stage
        shapes.append(Box("ndiff", left, rows.n_bottom, right, rows.n_top_of(stage), f"ndiff:{piece}"))
        shapes.append(Box("pdiff", left, rows.p_bottom_of(stage), right, rows.p_top, f"pdiff:{piece}"))

    # Horizontal Metal1 and Metal2 between columns
    for name, result in sorted(routes.items()):
        for edge in result.edges:
            a, b = sorted(edge)
            if a[0] == b[0] or a[1] != b[1] or len(a) != len(b):
                continue
            layer, half = ("m1", rules.metal1_width // 2) if router.is_metal1(a) else \
                ("m2", rules.metal2_width // 2)
            y = rows.y[a[1]]
            shapes.append(Box(layer, x[a[0]], y - half, x[b[0]], y + half, name))
    shapes.extend(join_same_net(shapes, "m1", rules.metal1_space))
    shapes.extend(join_same_net(shapes, "m2", rules.metal2_space))

    # Rails and ties
    rail = template.rail_half
    tie = template.tie_half
    half_cont = rules.cont // 2
    shapes.append(Box("m1", 0, -rail, width, rail, "VSS"))
    shapes.append(Box("m1", 0, height - rail, width, height + rail, "VDD"))
    shapes.append(Box("psd", 0, -tie, width, tie, "VSS"))
    shapes.append(Box("nsd", 0, height - tie, width, height + tie, "VDD"))
    site = template.site_width
    for centre in range(site // 2, width, site):
        shapes.append(Box("psc", centre - half_cont, -half_cont, centre + half_cont, half_cont, "VSS"))
        shapes.append(Box("nsc", centre - half_cont, height - half_cont, centre + half_cont,
                          height + half_cont, "VDD"))
    shapes.append(Box("nwell", -template.nwell_overhang, template.nwell_bottom,
                      width + template.nwell_overhang, template.nwell_top, "VDD"))

    # Port labels on a Via1 landing of each pin, on the rails for the supplies
    labels = []
    half = rules.landing // 2
    for name in cell.outputs + cell.inputs:
        (column, low), (_, high) = wide[name]
        labels.append((name, Box("m1", x[column] - half, rows.y[low] - half, x[column] + half,
                                 rows.y[high] + half, name)))
    labels.append(("VDD", Box("m1", 0, height - rail, width, height + rail, "VDD")))
    labels.append(("VSS", Box("m1", 0, -rail, width, rail, "VSS")))
    directions = {name: "input" for name in cell.inputs}
    directions.update({name: "output" for name in cell.outputs})
    directions.update({"VDD": "inout", "VSS": "inout"})
    return Layout(name=cell.name, width=width, height=height, boxes=shapes, labels=labels, ports=cell.ports,
                  directions=directions, columns=columns, x=x, rows=rows, routes=routes)
