# Metal endcaps and enclosures

from itertools import combinations

from . import route as router
from .rows import LayoutError
from .wiring import metal2_owners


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
