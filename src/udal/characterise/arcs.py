# Timing arcs from the stated function

from dataclasses import dataclass, field
from itertools import product

from .. import expression

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


class ArcError(Exception):
    pass


@dataclass
class Group:
    """One timing group: an input to an output, one sense, and the side states it covers."""
    output: str
    input: str
    sense: str
    states: list
    when: str = None
    chosen: dict = field(default_factory=dict)

    @property
    def name(self):
        sense = "pos" if self.sense == POSITIVE else "neg"
        return f"{self.input}_{self.output}_{sense}"


def input_states(inputs):
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def side_states(inputs, pin):
    others = [name for name in inputs if name != pin]
    return [dict(zip(others, bits)) for bits in product((0, 1), repeat=len(others))]


def value(cell, output, state):
    return int(expression.evaluate_function(cell.functions[output], state))


def sense_in(cell, output, pin, state):
    """The sense of pin to output in one side state, or None where the output does not follow."""
    low = value(cell, output, {**state, pin: 0})
    high = value(cell, output, {**state, pin: 1})
    if low == high:
        return None
    return POSITIVE if high else NEGATIVE


def state_text(state):
    return "*".join(name if level else f"!{name}" for name, level in state.items())


def when_text(states, all_states):
    """A Liberty condition that holds in exactly these side states, or None where it holds in all."""
    if len(states) == len(all_states):
        return None
    kept = list(states[0])
    for name in list(kept):
        trial = [other for other in kept if other != name]
        covered = {tuple(state[other] for other in trial) for state in states}
        # Drop a side input that the condition does not depend on
        if all((tuple(state[other] for other in trial) in covered) == (state in states) for state in all_states):
            kept = trial
    terms = sorted({state_text({name: state[name] for name in kept}) for state in states})
    return terms[0] if len(terms) == 1 else "+".join(f"({term})" for term in terms)


def groups(cell):
    """Timing groups of every output, one per input and sense, in table order."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = side_states(cell.inputs, pin)
            by_sense = {}
            for state in states:
                sense = sense_in(cell, output, pin, state)
                if sense:
                    by_sense.setdefault(sense, []).append(state)
            split = len(by_sense) > 1
            for sense in (POSITIVE, NEGATIVE):
                if sense not in by_sense:
                    continue
                allowed = by_sense[sense]
                when = when_text(allowed, states) if split else None
                found.append(Group(output, pin, sense, allowed, when))
    return found


def quiet_states(cell, pin):
    """Side states in which pin switches no output."""
    return [state for state in side_states(cell.inputs, pin)
            if all(sense_in(cell, output, pin, state) is None for output in cell.outputs)]


def outputs_moving(cell, pin, state, pin_level):
    """Outputs that move when pin goes to pin_level from the other level, with their new values."""
    moved = {}
    for output in cell.outputs:
        before = value(cell, output, {**state, pin: 1 - pin_level})
        after = value(cell, output, {**state, pin: pin_level})
        if before != after:
            moved[output] = after
    return moved


# Side states this close to the slowest count as equally slow
TIE_FRACTION = 0.005
TIE_NS = 0.0005


def slowest(delays):
    """Index of the slowest side state from a list of (state index, delay) pairs; ties keep the first."""
    if not delays:
        raise ArcError("no delays to pick the slowest from")
    best = None
    for index, delay in delays:
        if delay is None or delay != delay:
            raise ArcError(f"side state {index} has no delay")
        if best is None or delay > best[1]:
            best = (index, delay)
    return best[0]


def close_to_slowest(delay, worst):
    return delay >= worst - max(TIE_NS, TIE_FRACTION * worst)


def agreed_slowest(points, centre):
    """The side state slowest at the centre if it is also slowest, within a tie, at every probed point.

    points maps a grid point to its list of (state index, delay) pairs; None means the points disagree."""
    if centre not in points:
        raise ArcError("the centre point was not probed")
    pick = slowest(points[centre])
    for delays in points.values():
        found = dict(delays)
        if pick not in found:
            raise ArcError(f"side state {pick} was not probed at every point")
        worst = found[slowest(delays)]
        if not close_to_slowest(found[pick], worst):
            return None
    return pick
