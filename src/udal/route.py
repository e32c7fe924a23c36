# Negotiated-congestion router on the cell's Metal1 grid

import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass, field

import networkx as nx


class RouteError(Exception):
    pass


@dataclass
class Net:
    name: str
    terminals: list  # each a list of candidate nodes, any one of which joins it
    landing: bool = False  # a pin net, which needs a vertical segment for a Via1 landing


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)


def rail_node(name):
    return (-1, -1, name)


def is_rail(node):
    return len(node) == 3


class Grid:
    """Columns by rows of Metal1 nodes, with rails below and above."""

    def __init__(self, columns, rows, rails):
        self.columns = columns
        self.rows = rows
        self.graph = nx.Graph()
        for column in range(columns):
            for row in range(rows):
                node = (column, row)
                self.graph.add_node(node)
                if column + 1 < columns:
                    self.graph.add_edge(node, (column + 1, row))
                if row + 1 < rows:
                    self.graph.add_edge(node, (column, row + 1))
        for name, row in rails.items():
            rail = rail_node(name)
            for column in range(columns):
                self.graph.add_edge(rail, (column, row))

    def same_row_neighbours(self, node):
        if is_rail(node):
            return []
        column, row = node
        return [(other, row) for other in (column - 1, column + 1) if 0 <= other < self.columns]


def route(grid, nets, iterations=60, adjacency=2.5, seed_order=None):
    """PathFinder: route every net, then raise the price of shared nodes until none is shared."""
    order = list(seed_order or [net.name for net in nets])
    by_name = {net.name: net for net in nets}
    history = defaultdict(float)
    occupancy = defaultdict(set)
    routes = {}
    present = 0.5
    for iteration in range(iterations):
        for name in order:
            net = by_name[name]
            if name in routes:
                for node in routes[name].nodes:
                    occupancy[node].discard(name)
            routes[name] = route_net(grid, net, occupancy, history, present, adjacency)
            for node in routes[name].nodes:
                occupancy[node].add(name)
        shared = sorted(node for node, owners in occupancy.items() if len(owners) > 1 and not is_rail(node))
        if not shared:
            return routes, iteration + 1
        for node in shared:
            history[node] += 1.0
        present *= 1.7
    raise RouteError(f"{len(shared)} grid nodes still shared after {iterations} iterations: "
                     + ", ".join(f"{node} by {sorted(occupancy[node])}" for node in shared[:6]))


def node_cost(grid, net, node, occupancy, history, present, adjacency):
    if is_rail(node):
        return 0.0 if node == rail_node(net.name) else None
    others = len(occupancy[node] - {net.name})
    cost = (1.0 + history[node]) * (1.0 + present * others * 10.0)
    for neighbour in grid.same_row_neighbours(node):
        if occupancy[neighbour] - {net.name}:
            cost += adjacency
    return cost


def route_net(grid, net, occupancy, history, present, adjacency):
    """Join the net's terminals by shortest paths grown from a tree."""
    result = Route()
    pending = [list(candidates) for candidates in net.terminals]
    pending.sort(key=len)
    first = pending.pop(0)
    if len(first) == 1:
        result.nodes.add(first[0])
    else:
        costs = [(node_cost(grid, net, node, occupancy, history, present, adjacency), node) for node in first]
        costs = [(cost, node) for cost, node in costs if cost is not None]
        if not costs:
            raise RouteError(f"net {net.name} has no usable node for a terminal")
        result.nodes.add(min(costs)[1])
    while pending:
        pending = [terminal for terminal in pending if not result.nodes.intersection(terminal)]
        if not pending:
            break
        targets = set(itertools.chain.from_iterable(pending))
        path = shortest(grid, net, result.nodes, targets, occupancy, history, present, adjacency)
        if path is None:
            raise RouteError(f"net {net.name} cannot reach its terminals")
        result.nodes.update(path)
        result.edges.update(frozenset(pair) for pair in zip(path, path[1:]))
    if net.landing and not any(vertical(edge) for edge in result.edges):
        add_landing(grid, net, result, occupancy, history, present, adjacency)
    return result


def vertical(edge):
    a, b = tuple(edge)
    return not is_rail(a) and not is_rail(b) and a[0] == b[0]


def add_landing(grid, net, result, occupancy, history, present, adjacency):
    """Give a pin net a vertical segment, on its cheapest free neighbour."""
    options = []
    for node in sorted(result.nodes):
        if is_rail(node):
            continue
        column, row = node
        for other in ((column, row - 1), (column, row + 1)):
            if other in grid.graph and other not in result.nodes:
                cost = node_cost(grid, net, other, occupancy, history, present, adjacency)
                if cost is not None:
                    options.append((cost, other, node))
    if not options:
        raise RouteError(f"pin {net.name} has no room for a Via1 landing")
    _, other, node = min(options)
    result.nodes.add(other)
    result.edges.add(frozenset((node, other)))


def shortest(grid, net, sources, targets, occupancy, history, present, adjacency):
    distance = {node: 0.0 for node in sources}
    previous = {}
    counter = itertools.count()
    queue = [(0.0, next(counter), node) for node in sorted(sources)]
    heapq.heapify(queue)
    done = set()
    while queue:
        cost, _, node = heapq.heappop(queue)
        if node in done:
            continue
        done.add(node)
        if node in targets:
            path = [node]
            while path[-1] in previous:
                path.append(previous[path[-1]])
            return path[::-1]
        for neighbour in sorted(grid.graph[node]):
            if neighbour in done:
                continue
            step = node_cost(grid, net, neighbour, occupancy, history, present, adjacency)
            if step is None:
                continue
            total = cost + step
            if total < distance.get(neighbour, float("inf")):
                distance[neighbour] = total
                previous[neighbour] = node
                heapq.heappush(queue, (total, next(counter), neighbour))
    return None
