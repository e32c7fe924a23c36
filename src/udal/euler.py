# Common Euler trails of the N and P networks

from dataclasses import dataclass


class EulerError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Order:
    """A gate order common to both networks.

    trails holds one entry per unbroken diffusion: (n_nets, p_nets, gates), where n_nets[i] and
    n_nets[i + 1] are the nets either side of gates[i] on the N strip.
    """

    trails: tuple

    @property
    def gates(self):
        return [gate for trail in self.trails for gate in trail[2]]

    @property
    def breaks(self):
        return len(self.trails) - 1


def arcs(network):
    return [(key, u, v, gate) for u, v, gate, key in network.devices()]


def label(gate, pairs):
    return pairs.get(gate, gate)


def trails(n, p, pairs=None, max_breaks=4):
    """Every common order with the fewest diffusion breaks."""
    pairs = pairs or {}
    n_arcs = arcs(n)
    p_arcs = arcs(p)
    if sorted(label(gate, pairs) for *_, gate in n_arcs) != sorted(gate for *_, gate in p_arcs):
        raise EulerError(f"the N and P networks of {n.output} do not hold the same gates")
    total = len(n_arcs)
    for breaks in range(max_breaks + 1):
        found = []
        search(n_arcs, p_arcs, pairs, total, breaks, [], frozenset(), frozenset(), found)
        if found:
            return unique(found)
    raise EulerError(f"no common gate order of {n.output} within {max_breaks} diffusion breaks")


def search(n_arcs, p_arcs, pairs, total, breaks, done, used_n, used_p, found):
    """Depth-first search that extends the current trail or starts a new one."""
    if len(used_n) == total:
        found.append(tuple(done))
        return
    if done:
        n_nets, p_nets, gates, n_keys, p_keys = done[-1]
        for key_n, u, v, gate in n_arcs:
            if key_n in used_n or n_nets[-1] not in (u, v):
                continue
            n_next = v if n_nets[-1] == u else u
            for key_p, a, b, p_gate in p_arcs:
                if key_p in used_p or p_gate != label(gate, pairs) or p_nets[-1] not in (a, b):
                    continue
                p_next = b if p_nets[-1] == a else a
                trail = (n_nets + (n_next,), p_nets + (p_next,), gates + (gate,), n_keys + (key_n,),
                         p_keys + (key_p,))
                search(n_arcs, p_arcs, pairs, total, breaks, done[:-1] + [trail], used_n | {key_n},
                       used_p | {key_p}, found)
        if len(done) > breaks:
            return
    for key_n, u, v, gate in n_arcs:
        if key_n in used_n:
            continue
        for key_p, a, b, p_gate in p_arcs:
            if key_p in used_p or p_gate != label(gate, pairs):
                continue
            for n_start, n_end in ((u, v), (v, u)):
                for p_start, p_end in ((a, b), (b, a)):
                    trail = ((n_start, n_end), (p_start, p_end), (gate,), (key_n,), (key_p,))
                    search(n_arcs, p_arcs, pairs, total, breaks, list(done) + [trail], used_n | {key_n},
                           used_p | {key_p}, found)


def unique(found):
    """Drop repeats and mirror images."""
    orders = {}
    for trails_found in found:
        trails_plain = tuple((n_nets, p_nets, gates) for n_nets, p_nets, gates, _, _ in trails_found)
        mirror = tuple((n_nets[::-1], p_nets[::-1], gates[::-1]) for n_nets, p_nets, gates in trails_plain[::-1])
        key = min(trails_plain, mirror)
        orders[key] = Order(key)
    return [orders[key] for key in sorted(orders)]


def is_common(n, p, gates, pairs=None):
    """True when this gate sequence is one unbroken trail of both networks."""
    pairs = pairs or {}
    for n_start in n.graph.nodes():
        for p_start in p.graph.nodes():
            if walk(arcs(n), gates, n_start, lambda gate: gate) and \
                    walk(arcs(p), gates, p_start, lambda gate: label(gate, pairs)):
                return True
    return False


def walk(network_arcs, gates, start, name):
    """Follow the gates in order from start, each arc once."""
    used = set()
    current = start
    for gate in gates:
        for key, u, v, arc_gate in network_arcs:
            if key in used or arc_gate != name(gate) or current not in (u, v):
                continue
            used.add(key)
            current = v if current == u else u
            break
        else:
            return False
    return len(used) == len(network_arcs)


def contacts(network_nets, network, ports):
    """Diffusion regions of one strip that need a contact."""
    count = 0
    for trail_nets in network_nets:
        for position, net in enumerate(trail_nets):
            if needs_contact(net, position, trail_nets, network_nets, network, ports):
                count += 1
    return count


def needs_contact(net, position, trail_nets, all_nets, network, ports):
    """An inner net between exactly its two devices needs no contact."""
    if net in ports or net in (network.supply, network.output):
        return True
    seen = sum(trail.count(net) for trail in all_nets)
    if seen > 1:
        return True
    inner = 0 < position < len(trail_nets) - 1
    return not (inner and network.graph.degree(net) == 2)


def rank(order, n, p, ports):
    """Fewest breaks first, then fewest contacts."""
    n_contacts = contacts([trail[0] for trail in order.trails], n, ports)
    p_contacts = contacts([trail[1] for trail in order.trails], p, ports)
    return order.breaks, n_contacts + p_contacts


def fewest(ranks):
    """The orders of least rank, in a fixed order whatever the order given."""
    if not ranks:
        raise EulerError("no gate order to choose from")
    least = min(ranks.values())
    return sorted(order for order, value in ranks.items() if value == least), least


def best(n, p, ports, pairs=None):
    """The common orders that tie for fewest breaks and contacts."""
    found = trails(n, p, pairs)
    return fewest({order: rank(order, n, p, ports) for order in found})
