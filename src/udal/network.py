# Transistor networks of a stage

import itertools
from dataclasses import dataclass, field

import networkx as nx

from .expression import Literal, Parallel, Series


class NetworkError(Exception):
    pass


@dataclass
class Network:
    """One transistor network: arcs are devices, vertices are nets."""

    kind: str  # "n" or "p"
    graph: nx.MultiGraph
    top: str  # output for N, supply for P
    bottom: str  # supply for N, output for P
    supply: str
    output: str
    tree: object = None
    internal: list = field(default_factory=list)

    def devices(self):
        """(top-side net, bottom-side net, gate, index) in build order."""
        found = [(data["index"], data["upper"], data["lower"], data["gate"])
                 for _, _, data in self.graph.edges(data=True)]
        return [(upper, lower, gate, index) for index, upper, lower, gate in sorted(found)]

    def gates(self):
        return [gate for _, _, gate, _ in self.devices()]


class Namer:
    def __init__(self, prefix):
        self.prefix = prefix
        self.count = itertools.count(1)

    def __call__(self):
        return f"{self.prefix}{next(self.count)}"


def build(tree, top, bottom, namer, kind, supply, output):
    """Series for AND, parallel for OR, from top to bottom."""
    graph = nx.MultiGraph()
    graph.add_node(top)
    graph.add_node(bottom)
    internal = []
    counter = itertools.count()

    def place(node, upper, lower):
        if isinstance(node, Literal):
            graph.add_edge(upper, lower, gate=str(node), index=next(counter), upper=upper, lower=lower)
            return
        if isinstance(node, Series):
            nets = [upper]
            for _ in node.parts[:-1]:
                name = namer()
                internal.append(name)
                nets.append(name)
            nets.append(lower)
            for part, (a, b) in zip(node.parts, zip(nets, nets[1:])):
                place(part, a, b)
            return
        if isinstance(node, Parallel):
            for part in node.parts:
                place(part, upper, lower)
            return
        raise NetworkError(f"unknown expression node {node!r}")

    place(tree, top, bottom)
    return Network(kind=kind, graph=graph, top=top, bottom=bottom, supply=supply, output=output,
                   tree=tree, internal=internal)


def n_network(tree, output, supply="VSS", prefix="n"):
    return build(tree, output, supply, Namer(prefix), "n", supply, output)


def decompose(network):
    """Recover the series-parallel tree of a network from its graph alone."""
    graph = nx.MultiGraph()
    arcs = {}
    for index, (u, v, gate, _) in enumerate(network.devices()):
        graph.add_edge(u, v, key=index)
        arcs[index] = (u, v, Literal(gate.lstrip("!"), gate.startswith("!")), index)
    terminals = {network.top, network.bottom}
    serial = itertools.count(len(arcs))

    def oriented(index, start):
        u, v, tree, _ = arcs[index]
        return tree if u == start else reverse(tree)

    changed = True
    while changed:
        changed = False

        # Merge parallel arcs, keeping the order of the first device of each
        for u, v in sorted(set(tuple(sorted((a, b))) for a, b in graph.edges())):
            keys = sorted(graph[u][v], key=lambda key: arcs[key][3])
            if len(keys) > 1:
                parts = [oriented(key, u) for key in keys]
                first = arcs[keys[0]][3]
                for key in keys:
                    graph.remove_edge(u, v, key)
                    del arcs[key]
                index = next(serial)
                graph.add_edge(u, v, key=index)
                arcs[index] = (u, v, flatten(Parallel, parts), first)
                changed = True

        # Merge series arcs at an inner net of degree two
        for net in list(graph.nodes()):
            if net in terminals or graph.degree(net) != 2:
                continue
            (_, a, key_a), (_, b, key_b) = list(graph.edges(net, keys=True))
            if a == b:
                continue
            first = reverse(oriented(key_a, net))
            second = oriented(key_b, net)
            order = min(arcs[key_a][3], arcs[key_b][3])
            graph.remove_edge(a, net, key_a)
            graph.remove_edge(net, b, key_b)
            graph.remove_node(net)
            del arcs[key_a], arcs[key_b]
            index = next(serial)
            graph.add_edge(a, b, key=index)
            arcs[index] = (a, b, flatten(Series, [first, second]), order)
            changed = True
            break

    if graph.number_of_edges() != 1 or set(graph.nodes()) != terminals:
        raise NetworkError(f"the {network.kind.upper()} network of {network.output} is not series-parallel")
    (index,) = list(arcs)
    return oriented(index, network.top)


def flatten(kind, parts):
    flat = []
    for part in parts:
        flat.extend(part.parts if isinstance(part, kind) else [part])
    return kind(tuple(flat))


def reverse(tree):
    if isinstance(tree, Literal):
        return tree
    if isinstance(tree, Series):
        return Series(tuple(reverse(part) for part in reversed(tree.parts)))
    return Parallel(tuple(reverse(part) for part in tree.parts))


def dual_tree(tree):
    """Series becomes parallel and parallel becomes series."""
    if isinstance(tree, Literal):
        return tree
    if isinstance(tree, Series):
        return Parallel(tuple(dual_tree(part) for part in tree.parts))
    return Series(tuple(dual_tree(part) for part in tree.parts))


def p_network(n, supply="VDD", prefix="p"):
    """P network as the dual graph of the N network."""
    tree = dual_tree(decompose(n))
    return build(tree, supply, n.output, Namer(prefix), "p", supply, n.output)


def mirror_network(n, supply="VDD", prefix="p"):
    """P network with the N network's own structure, reflected about the output (mirror stage).

    The device next to VSS in N sits next to VDD in P, so every trail of one network is a trail
    of the other with the supplies swapped.
    """
    return build(reverse(decompose(n)), supply, n.output, Namer(prefix), "p", supply, n.output)


def counts(network):
    return network.graph.number_of_nodes(), network.graph.number_of_edges()


def from_devices(kind, devices, top, bottom, supply, output):
    """A network given as (top-side net, bottom-side net, gate) triples."""
    graph = nx.MultiGraph()
    graph.add_node(top)
    graph.add_node(bottom)
    for index, (upper, lower, gate) in enumerate(devices):
        graph.add_edge(upper, lower, gate=gate, index=index, upper=upper, lower=lower)
    return Network(kind=kind, graph=graph, top=top, bottom=bottom, supply=supply, output=output)


def clocked_networks(tree, output, enable, enable_b, prefix=""):
    """A clocked stage: the expression in series with the enable in N, its dual with the other half in P.

    Each enable device sits next to the output."""
    n_tree = flatten(Series, [Literal(enable), tree])
    p_tree = flatten(Series, [dual_tree(tree), Literal(enable_b)])
    n = build(n_tree, output, "VSS", Namer(f"{prefix}n"), "n", "VSS", output)
    p = build(p_tree, "VDD", output, Namer(f"{prefix}p"), "p", "VDD", output)
    return n, p


def transmission_networks(source, output, enable, enable_b):
    """One N device gated by enable and one P device gated by enable_b, both from source to output."""
    n = from_devices("n", [(output, source, enable)], output, source, source, output)
    p = from_devices("p", [(source, output, enable_b)], source, output, source, output)
    return n, p
