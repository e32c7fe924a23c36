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
    timing_type: str = "combinational"

    @property
    def name(self):
        if self.timing_type != "combinational":
            return f"{self.input}_{self.output}_{self.timing_type.split('_')[-1]}"
        sense = "pos" if self.sense == POSITIVE else "neg"
        return f"{self.input}_{self.output}_{sense}"


def input_states(inputs):
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def side_states(inputs, pin):
    others = [name for name in inputs if name != pin]
    return [dict(zip(others, bits)) for bits in product((0, 1), repeat=len(others))]


def value(cell, output, state):
    return int(expression.evaluate_function(cell.functions[output], state))


def driven(cell, output, state):
    """Whether a three-state output is enabled in a state; any other output always is."""
    condition = cell.three_state.get(output)
    return condition is None or not expression.evaluate_function(condition, state)


def start_level(cell, output, state, held=None):
    """The level of an output before an edge. A disabled output keeps what was last driven, taken as held
    where given and otherwise as what its function gives in this state."""
    if driven(cell, output, state) or held is None:
        return value(cell, output, state)
    return held


def end_level(cell, output, start, end, held=None):
    if driven(cell, output, end):
        return value(cell, output, end)
    return start_level(cell, output, start, held)


def sense_in(cell, output, pin, state):
    """The sense of pin to output in one side state, or None where the output does not follow."""
    if not (driven(cell, output, {**state, pin: 0}) and driven(cell, output, {**state, pin: 1})):
        return None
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
            if not outputs_moving(cell, pin, state, 1) and not outputs_moving(cell, pin, state, 0)]


def outputs_moving(cell, pin, state, pin_level, held=None):
    """Outputs that move when pin goes to pin_level from the other level, with their new values; held maps
    a three-state output to the level it is held at while disabled."""
    held = held or {}
    moved = {}
    for output in cell.outputs:
        start, end = {**state, pin: 1 - pin_level}, {**state, pin: pin_level}
        before = start_level(cell, output, start, held.get(output))
        after = end_level(cell, output, start, end, held.get(output))
        if before != after:
            moved[output] = after
    return moved


ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


def three_state_groups(cell):
    """The enable and disable groups of every three-state output, one per pin of its condition.

    An enable group's states are the side states in which the pin enables the output; its runs hold the
    output at the other level before, so that it moves. A disable group's are timed with a pull."""
    found = []
    for output in cell.outputs:
        condition = cell.three_state.get(output)
        if condition is None:
            continue
        for pin in cell.inputs:
            if pin not in expression.function_names(condition):
                continue
            for kind in (ENABLE, DISABLE):
                by_level = {}
                for state in side_states(cell.inputs, pin):
                    for level in (0, 1):
                        wanted = kind == ENABLE
                        if driven(cell, output, {**state, pin: level}) == wanted and \
                                driven(cell, output, {**state, pin: 1 - level}) != wanted:
                            by_level.setdefault(level, []).append(state)
                for level, states in sorted(by_level.items()):
                    sense = POSITIVE if level else NEGATIVE
                    found.append(Group(output, pin, sense, states, timing_type=kind))
    return found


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
