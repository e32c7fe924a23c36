# Stage placement in one row

import itertools
from dataclasses import dataclass

from .euler import Order, needs_contact

SUPPLIES = ("VSS", "VDD")

# Orders kept per stage before stages are combined
STAGE_ORDERS = 4

# Stages placed by trying every order; more keep the table's order and are placed by a beam search
EXHAUSTIVE_STAGES = 6
BEAM = 200


@dataclass
class Column:
    kind: str  # "region" or "gate"
    stage: int
    n_net: str = None
    p_net: str = None
    n_contact: bool = False
    p_contact: bool = False
    gate: str = None
    p_gate: str = None  # the P half of a cut column, where it differs from gate
    n_end: tuple = ()  # "left" and/or "right" where a diffusion piece ends here
    p_end: tuple = ()
    piece: int = 0


@dataclass(frozen=True)
class Segment(Order):
    """One stage's gate order as placed: its trails left to right."""

    stage: int = 0

    def flipped(self):
        return Segment(tuple((n[::-1], p[::-1], g[::-1]) for n, p, g in self.trails[::-1]), self.stage)

    @property
    def first(self):
        return self.trails[0][0][0], self.trails[0][1][0]

    @property
    def last(self):
        return self.trails[-1][0][-1], self.trails[-1][1][-1]


def widths(cell, stage_index):
    stage = cell.stages[stage_index]
    return stage.n_factor, stage.p_factor


def shares(cell, left, right):
    """Two segments share a diffusion column where both meet at the supplies with equal widths."""
    return left.last == right.first == SUPPLIES and widths(cell, left.stage) == widths(cell, right.stage)


def make_columns(cell, segments):
    """Region and gate columns of the placed segments, left to right."""
    ports = set(cell.ports)
    columns = []
    piece = -1
    previous = None
    for segment in segments:
        stage = cell.stages[segment.stage]
        all_n = [trail[0] for trail in segment.trails]
        all_p = [trail[1] for trail in segment.trails]
        for trail_index, (n_nets, p_nets, gates) in enumerate(segment.trails):
            joined = trail_index == 0 and previous is not None and shares(cell, previous, segment)
            if joined:
                columns[-1].n_end = columns[-1].p_end = tuple(side for side in columns[-1].n_end
                                                               if side != "right")
            else:
                piece += 1
            for position in range(len(n_nets)):
                last = position == len(n_nets) - 1
                if position == 0 and joined:
                    columns.append(Column(kind="gate", stage=segment.stage, gate=gates[0],
                                          p_gate=stage.pairs.get(gates[0]), piece=piece))
                    continue
                ends = tuple(side for side, flag in (("left", position == 0), ("right", last)) if flag)
                columns.append(Column(
                    kind="region", stage=segment.stage, n_net=n_nets[position], p_net=p_nets[position],
                    n_contact=needs_contact(n_nets[position], position, n_nets, all_n, stage.n, ports),
                    p_contact=needs_contact(p_nets[position], position, p_nets, all_p, stage.p, ports),
                    n_end=ends, p_end=ends, piece=piece))
                if not last:
                    columns.append(Column(kind="gate", stage=segment.stage, gate=gates[position],
                                          p_gate=stage.pairs.get(gates[position]), piece=piece))
        previous = segment
    return columns


def terminal_columns(columns):
    """Columns of every signal net's terminals: contacted regions and gates."""
    found = {}
    for index, column in enumerate(columns):
        if column.kind == "gate":
            nets = [column.gate] + ([column.p_gate] if column.p_gate else [])
        else:
            nets = [net for net, contact in ((column.n_net, column.n_contact), (column.p_net, column.p_contact))
                    if contact]
        for net in nets:
            if net not in SUPPLIES:
                found.setdefault(net, []).append(index)
    return found


def estimate(columns):
    """Breaks, the most nets across one gap between columns, the summed net spans, contacts."""
    spans = [(min(places), max(places)) for places in terminal_columns(columns).values()]
    density = [0] * len(columns)
    for low, high in spans:
        for gap in range(low, high):
            density[gap] += 1
    breaks = len({column.piece for column in columns}) - 1
    contacts = sum(column.n_contact + column.p_contact for column in columns if column.kind == "region")
    return breaks, max(density, default=0), sum(high - low for low, high in spans), contacts


def stage_segments(cell, stage_index, orders):
    """The stage's best orders by their own estimate, each in both orientations."""
    ranked = []
    for order in orders:
        segment = Segment(order.trails, stage_index)
        ranked.append((estimate(make_columns(cell, [segment])), order.trails, segment))
    ranked.sort(key=lambda item: (item[0], item[1]))
    kept = [segment for _, _, segment in ranked[:STAGE_ORDERS]]
    return [variant for segment in kept for variant in (segment, segment.flipped())]


def mirror(arrangement):
    return tuple(segment.flipped() for segment in arrangement[::-1])


def arrangements(cell, stage_orders, limit):
    """The best placements of every stage in one row, by estimate.

    stage_orders holds the candidate gate orders of each stage. Every order of the stages is
    tried, with each stage's kept orders in both orientations; a placement and its mirror image
    count once. A cell of more stages than EXHAUSTIVE_STAGES keeps the table's stage order instead.
    """
    choices = [stage_segments(cell, index, orders) for index, orders in enumerate(stage_orders)]
    if len(cell.stages) > EXHAUSTIVE_STAGES:
        return beam(cell, choices, limit)
    scored = {}
    for sequence in itertools.permutations(range(len(cell.stages))):
        for picked in itertools.product(*(choices[index] for index in sequence)):
            key = min(picked, mirror(picked), key=canonical)
            if key in scored:
                continue
            scored[key] = estimate(make_columns(cell, key))
    ranked = sorted(scored.items(), key=lambda item: (item[1], canonical(item[0])))
    return [arrangement for arrangement, _ in ranked[:limit]]


def canonical(arrangement):
    return tuple((segment.stage, segment.trails) for segment in arrangement)


def routability(cell, arrangement):
    """Estimate ranked for routing: the most nets across one gap, then breaks and net spans."""
    breaks, density, spans, contacts = estimate(make_columns(cell, arrangement))
    return density, breaks, spans, contacts


def beam(cell, choices, limit):
    """The stages in the table's order, which follows the signal, with each stage's orders and orientations
    searched left to right, keeping the BEAM best partial rows; rows are ranked by routability."""
    rows = [()]
    for variants in choices:
        grown = {row + (segment,): None for row in rows for segment in variants}
        ranked = sorted(grown, key=lambda row: (routability(cell, row), canonical(row)))
        rows = ranked[:BEAM]
    scored = {}
    for row in rows:
        key = min(row, mirror(row), key=canonical)
        scored[key] = routability(cell, key)
    ranked = sorted(scored.items(), key=lambda item: (item[1], canonical(item[0])))
    return [arrangement for arrangement, _ in ranked[:limit]]
