# Stick layout of a cell: placement, routing and assembly

import itertools
import random
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from . import place
from . import route as router
from .rows import Box, LayoutError, Rows, Rules, make_rows
from .wiring import extend_contacts, landings, make_grid, make_nets
from .compaction import column_boxes, compact, edge_margins, join_same_net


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


def routing(task):
    """Route and compact one placement with one adjacency weight and net order.

    Returns (key, layout, width, wire, iterations), or the reason it failed as a string."""
    cell, columns, kit, rules, rows, metal2, adjacency, order = task
    template = kit.template
    ports = set(cell.outputs + cell.inputs)
    grid = make_grid(columns, rows, rules, bool(metal2))
    nets = make_nets(columns, rows, ports, cell.inputs, SUPPLIES, metal2)
    try:
        routes, iterations = router.route(grid, nets, adjacency=adjacency, seed_order=order)
    except router.RouteError as error:
        return str(error)
    extend_contacts(columns, rows, routes, grid)
    wide = landings(routes, ports)
    boxes = column_boxes(columns, rows, routes, rules, wide, template)
    x, width = compact(columns, boxes, rules, template, edge_margins(rules, template))
    layout = assemble(cell, kit, rules, rows, columns, routes, wide, boxes, x, width)
    small = small_islands(layout, rules)
    if small:
        return f"metal below its least area at {small[0]}"
    used = x[-1]
    wire = sum(len(result.edges) for result in routes.values())
    upper = sum(router.is_metal2(node) for result in routes.values() for node in result.nodes)
    return (width, upper, used, wire), layout, width, wire, iterations


def attempts(cell, kit, rules, rows, choices, run):
    """Route each choice (a placement's columns and its Metal2 nets) several times, keeping the narrowest.

    The first GIVE_UP routings of every choice run together, and the rest only for the choices that routed
    once, to bound the time spent on congested placements. Returns a result or a list of failures per choice."""
    plans = []
    for columns, metal2 in choices:
        nets = make_nets(columns, rows, set(cell.outputs + cell.inputs), cell.inputs, SUPPLIES, metal2)
        plans.append([(cell, columns, kit, rules, rows, metal2, adjacency, order)
                      for adjacency, order in itertools.product(ADJACENCY, net_orders(nets))])
    outcomes = [[] for _ in plans]
    first = [(index, task) for index, tasks in enumerate(plans) for task in tasks[:GIVE_UP]]
    for (index, _), outcome in zip(first, run(routing, [task for _, task in first])):
        outcomes[index].append(outcome)
    rest = [(index, task) for index, tasks in enumerate(plans)
            if any(not isinstance(outcome, str) for outcome in outcomes[index]) for task in tasks[GIVE_UP:]]
    for (index, _), outcome in zip(rest, run(routing, [task for _, task in rest])):
        outcomes[index].append(outcome)

    # Keep the narrowest routing of each choice, the earliest on a tie
    found = []
    for results in outcomes:
        routed = [outcome for outcome in results if not isinstance(outcome, str)]
        if not routed:
            found.append(list(results))
            continue
        best = routed[0]
        for outcome in routed[1:]:
            if outcome[0] < best[0]:
                best = outcome
        found.append(best[1:])
    return found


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


def routes_at_all(task):
    """The first of a few routings that succeeds, or None."""
    cell, columns, rules, rows, metal2 = task
    grid = make_grid(columns, rows, rules, bool(metal2))
    nets = make_nets(columns, rows, set(cell.inputs + cell.outputs), cell.inputs, SUPPLIES, metal2)
    for adjacency in ADJACENCY[:GIVE_UP]:
        try:
            return router.route(grid, nets, adjacency=adjacency)[0]
        except router.RouteError:
            continue
    return None


def metal2_candidates(cell, columns, rules, rows, run=map):
    """The nets that take Metal2 when every net but the pins may, for each placement's columns, or None
    where a placement does not route even then."""
    tasks = []
    for placed in columns:
        nets = set(cell.inputs + cell.outputs) | {net for column in placed for net in (column.gate, column.p_gate)
                                                  if net}
        nets |= {net for column in placed for net in (column.n_net, column.p_net) if net}
        # Keep pins on Metal1 and poly, because a pin joined through Metal2 under OBS loses its access points
        signals = tuple(sorted(nets - set(SUPPLIES) - set(cell.inputs + cell.outputs)))
        tasks.append((cell, placed, rules, rows, signals))
    found = []
    for routes in run(routes_at_all, tasks):
        if routes is None:
            found.append(None)
            continue
        found.append(tuple(sorted(name for name, result in routes.items()
                                  if any(router.is_metal2(node) for node in result.nodes))))
    return found


# Placements routed per cell, best estimate first, and Metal2 choices routed in full
PLACEMENTS = 8
METAL2_CHOICES = 4
SUPPLIES = ("VSS", "VDD")


def draw(cell, kit, pool=None):
    """Place, route and compact the best placements; keep the narrowest. pool, an executor, runs the
    routings side by side."""
    from . import table

    if cell.rows != 1:
        raise LayoutError(f"{cell.name}: double-height cells are not drawn yet")
    run = pool.map if pool is not None else map
    rules = Rules(kit)
    template = kit.template
    widths = {index: cell.device_widths(stage, rules.grid) for index, stage in enumerate(cell.stages)}
    rows = make_rows(rules, template, max(n for n, _ in widths.values()), max(p for _, p in widths.values()))
    rows.widths = widths
    stage_orders = [table.orders(cell, stage)[0] for stage in cell.stages]
    arrangements = place.arrangements(cell, stage_orders, PLACEMENTS)
    placed = [place.make_columns(cell, arrangement) for arrangement in arrangements]
    failures = []

    # Route on Metal1 and poly first
    choices = [(rank, arrangement, ()) for rank, arrangement in enumerate(arrangements)]
    best = route_choices(cell, kit, rules, rows, choices, placed, failures, run)

    # Take Metal2 inside the cell only where no placement routes without it, on the placements that need it
    # for the fewest nets
    if best is None:
        found = [(len(nets), rank, nets) for rank, nets in
                 enumerate(metal2_candidates(cell, placed, rules, rows, run)) if nets is not None]
        found.sort()
        choices = [(rank, arrangements[rank], nets) for _, rank, nets in found[:METAL2_CHOICES]]
        best = route_choices(cell, kit, rules, rows, choices, placed, failures, run)
    if best is None:
        raise LayoutError(f"{cell.name}: no placement could be routed: " + "; ".join(failures))
    _, arrangement, (layout, width, wire, iterations) = best
    layout.order = sorted(arrangement, key=lambda segment: segment.stage)
    layout.placement = list(arrangement)
    layout.iterations = iterations
    layout.metal2_nets = sorted(name for name, result in layout.routes.items()
                                if any(router.is_metal2(node) for node in result.nodes))
    return layout


def route_choices(cell, kit, rules, rows, choices, placed, failures, run=map):
    """The narrowest of the routed choices, each a placement and the nets that may take Metal2."""
    results = attempts(cell, kit, rules, rows, [(placed[rank], metal2) for rank, _, metal2 in choices], run)
    best = None
    for (rank, arrangement, metal2), result in zip(choices, results):
        if isinstance(result, list):
            failures.extend(result[:1])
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
