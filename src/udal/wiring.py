# Nets, terminals and routing grid of a stick diagram

from collections import defaultdict

from . import route as router
from .rows import LayoutError, cut_rows, metal2_rows, strips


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


def make_grid(columns, rows, rules, metal2):
    return router.Grid(len(columns), len(rows.y), {"VSS": 0, "VDD": len(rows.y) - 1},
                       metal2_rows(rules, rows) if metal2 else ())
