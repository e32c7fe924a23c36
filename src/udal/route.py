# Negotiated-congestion router on the cell's Metal1 grid

import heapq
import itertools
from dataclasses import dataclass, field


class RouteError(Exception):
    pass


@dataclass
class Net:
    name: str
    terminals: list  # each a list of candidate nodes, any one of which joins it
    landing: bool = False  # a pin net, which needs a vertical segment for a Via1 landing
    metal2: bool = True  # may use Metal2 where the grid has it


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)


METAL2 = 2


def rail_node(name):
    return (-1, -1, name)


def is_rail(node):
    return len(node) == 3 and isinstance(node[2], str)


def is_metal1(node):
    return len(node) == 2


def is_metal2(node):
    return len(node) == 3 and node[2] == METAL2


class Grid:
    """Columns by rows of Metal1 nodes, with rails below and above, and Metal2 on some rows.

    Nodes are numbered column by column; each rail is one more node joined to every node of its row.
    A Metal2 node sits over the Metal1 node of the same column and row, joined to it by a via.
    """

    def __init__(self, columns, rows, rails, metal2_rows=()):
        self.columns = columns
        self.rows = rows
        self.metal2_rows = sorted(metal2_rows)
        self.nodes = [(column, row) for column in range(columns) for row in range(rows)]
        self.nodes += [(column, row, METAL2) for column in range(columns) for row in self.metal2_rows]
        self.rails = {}
        for name in sorted(rails):
            self.rails[name] = len(self.nodes)
            self.nodes.append(rail_node(name))
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.neighbours = [[] for _ in self.nodes]
        self.row_neighbours = [[] for _ in self.nodes]
        for column in range(columns):
            for row in range(rows):
                here = self.index[(column, row)]
                for other in ((column - 1, row), (column, row - 1), (column, row + 1), (column + 1, row)):
                    if other in self.index:
                        self.neighbours[here].append(self.index[other])
                for other in ((column - 1, row), (column + 1, row)):
                    if other in self.index:
                        self.row_neighbours[here].append(self.index[other])
        for column in range(columns):
            for position, row in enumerate(self.metal2_rows):
                here = self.index[(column, row, METAL2)]
                self.neighbours[here].append(self.index[(column, row)])
                self.neighbours[self.index[(column, row)]].append(here)
                others = [(column - 1, row, METAL2), (column + 1, row, METAL2)]
                for step in (-1, 1):
                    if 0 <= position + step < len(self.metal2_rows):
                        others.append((column, self.metal2_rows[position + step], METAL2))
                for other in others:
                    if other in self.index:
                        self.neighbours[here].append(self.index[other])
                for other in ((column - 1, row, METAL2), (column + 1, row, METAL2)):
                    if other in self.index:
                        self.row_neighbours[here].append(self.index[other])
        for name, row in sorted(rails.items()):
            rail = self.rails[name]
            for column in range(columns):
                here = self.index[(column, row)]
                self.neighbours[rail].append(here)
                self.neighbours[here].append(rail)
        for entries in self.neighbours:
            entries.sort()

    def __contains__(self, node):
        return node in self.index

    def same_row_neighbours(self, node):
        if is_rail(node):
            return []
        column, row = node
        return [(other, row) for other in (column - 1, column + 1) if 0 <= other < self.columns]


class Costs:
    """Present occupancy and history of every node during one routing."""

    def __init__(self, grid, adjacency, metal2_price):
        self.grid = grid
        self.adjacency = adjacency
        self.upper = [is_metal2(node) for node in grid.nodes]
        self.base = [metal2_price if upper else 1.0 for upper in self.upper]
        self.occupancy = [set() for _ in grid.nodes]
        self.history = [0.0] * len(grid.nodes)
        self.present = 0.5
        self.rail_ids = set(grid.rails.values())

    def node(self, name, own_rail, number, metal2=True):
        """Price of one node for a net, or None where the net may not go."""
        if number in self.rail_ids:
            return 0.0 if number == own_rail else None
        if not metal2 and self.upper[number]:
            return None
        occupied = self.occupancy[number]
        others = len(occupied) - (name in occupied)
        cost = (self.base[number] + self.history[number]) * (1.0 + self.present * others * 10.0)
        for neighbour in self.grid.row_neighbours[number]:
            around = self.occupancy[neighbour]
            if len(around) - (name in around) > 0:
                cost += self.adjacency
        return cost


# Price of a Metal2 node against 1 for Metal1, so that Metal2 carries only what Metal1 cannot
METAL2_PRICE = 40.0


# Iterations without a new least count of shared nodes after which a routing is given up
STALL = 30


def route(grid, nets, iterations=60, adjacency=2.5, seed_order=None):
    """PathFinder: route every net, then raise the price of shared nodes until none is shared."""
    order = list(seed_order or [net.name for net in nets])
    by_name = {net.name: net for net in nets}
    costs = Costs(grid, adjacency, METAL2_PRICE)
    found = {}
    shared = []
    least = None
    since = 0
    for iteration in range(iterations):
        for name in order:
            net = by_name[name]
            if name in found:
                for number in found[name][0]:
                    costs.occupancy[number].discard(name)
            found[name] = route_net(grid, net, costs)
            for number in found[name][0]:
                costs.occupancy[number].add(name)
        shared = [number for number, owners in enumerate(costs.occupancy)
                  if len(owners) > 1 and number not in costs.rail_ids]
        if not shared:
            return {name: as_route(grid, nodes, edges) for name, (nodes, edges) in found.items()}, iteration + 1
        if least is None or len(shared) < least:
            least, since = len(shared), 0
        else:
            since += 1
            if since >= STALL:
                break
        for number in shared:
            costs.history[number] += 1.0
        costs.present *= 1.7
    raise RouteError(f"{len(shared)} grid nodes still shared after {iteration + 1} iterations: "
                     + ", ".join(f"{grid.nodes[number]} by {sorted(costs.occupancy[number])}"
                                 for number in shared[:6]))


def as_route(grid, nodes, edges):
    return Route(nodes={grid.nodes[number] for number in nodes},
                 edges={frozenset((grid.nodes[a], grid.nodes[b])) for a, b in edges})


def route_net(grid, net, costs):
    """Join the net's terminals by shortest paths grown from a tree."""
    own_rail = grid.rails.get(net.name)
    nodes = set()
    edges = set()
    pending = sorted(([grid.index[node] for node in candidates] for candidates in net.terminals), key=len)
    first = pending.pop(0)
    if len(first) == 1:
        nodes.add(first[0])
    else:
        priced = [(costs.node(net.name, own_rail, number, net.metal2), number) for number in first]
        priced = [(cost, number) for cost, number in priced if cost is not None]
        if not priced:
            raise RouteError(f"net {net.name} has no usable node for a terminal")
        nodes.add(min(priced)[1])
    while pending:
        pending = [terminal for terminal in pending if nodes.isdisjoint(terminal)]
        if not pending:
            break
        targets = set(itertools.chain.from_iterable(pending))
        path = shortest(grid, net, own_rail, nodes, targets, costs)
        if path is None:
            raise RouteError(f"net {net.name} cannot reach its terminals")
        nodes.update(path)
        edges.update(tuple(sorted(pair)) for pair in zip(path, path[1:]))
    if net.landing and not any(is_vertical(grid, edge) for edge in edges):
        add_landing(grid, net, own_rail, nodes, edges, costs)
    return nodes, edges


def is_vertical(grid, edge):
    a, b = (grid.nodes[number] for number in edge)
    return is_metal1(a) and is_metal1(b) and a[0] == b[0]


def add_landing(grid, net, own_rail, nodes, edges, costs):
    """Give a pin net a vertical segment, on its cheapest free neighbour."""
    options = []
    for number in sorted(nodes):
        node = grid.nodes[number]
        if not is_metal1(node):
            continue
        column, row = node
        for other in ((column, row - 1), (column, row + 1)):
            if other in grid.index and grid.index[other] not in nodes:
                cost = costs.node(net.name, own_rail, grid.index[other], net.metal2)
                if cost is not None:
                    options.append((cost, grid.index[other], number))
    if not options:
        raise RouteError(f"pin {net.name} has no room for a Via1 landing")
    _, other, number = min(options)
    nodes.add(other)
    edges.add(tuple(sorted((number, other))))


def shortest(grid, net, own_rail, sources, targets, costs):
    """Least-price path from the tree to any target, node prices as in Costs.node."""
    name = net.name
    rails = costs.rail_ids
    upper = costs.upper
    base = costs.base
    history = costs.history
    occupancy = costs.occupancy
    present = costs.present * 10.0
    adjacency = costs.adjacency
    row_neighbours = grid.row_neighbours
    neighbours = grid.neighbours
    metal2 = net.metal2
    distance = {number: 0.0 for number in sources}
    previous = {}
    counter = itertools.count()
    queue = [(0.0, next(counter), number) for number in sorted(sources)]
    heapq.heapify(queue)
    done = set()
    while queue:
        cost, _, number = heapq.heappop(queue)
        if number in done:
            continue
        done.add(number)
        if number in targets:
            path = [number]
            while path[-1] in previous:
                path.append(previous[path[-1]])
            return path[::-1]
        for neighbour in neighbours[number]:
            if neighbour in done:
                continue
            if neighbour in rails:
                if neighbour != own_rail:
                    continue
                step = 0.0
            else:
                if not metal2 and upper[neighbour]:
                    continue
                occupied = occupancy[neighbour]
                others = len(occupied) - (name in occupied)
                step = (base[neighbour] + history[neighbour]) * (1.0 + present * others)
                for beside in row_neighbours[neighbour]:
                    around = occupancy[beside]
                    if around and len(around) - (name in around) > 0:
                        step += adjacency
            total = cost + step
            if total < distance.get(neighbour, float("inf")):
                distance[neighbour] = total
                previous[neighbour] = number
                heapq.heappush(queue, (total, next(counter), neighbour))
    return None
