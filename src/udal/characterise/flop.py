# The clocked pins of a flop and the internal states its inputs can reach

from collections import deque
from dataclasses import dataclass
from itertools import product

from .. import expression, sequence

# Single-input changes allowed in a history from the cleared state; states further away are not reached
MOST_CHANGES = 8


class FlopError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    """A flop: one clock, one clear pin, data pins and outputs that show the state. The first output is the
    one the constraints watch; shows gives each output with whether it shows the state inverted."""
    clock: str
    clear: str
    clear_level: int
    data: tuple
    output: str
    inverted: bool
    state: str
    shows: tuple = ()

    def next_state(self, cell, stored, data):
        return int(expression.evaluate_function(cell.state.next_state, {**data, self.state: stored}))

    def levels(self, stored):
        """Every output's level with this stored bit."""
        return {output: stored ^ int(inverted) for output, inverted in self.shows}


def flop_of(cell):
    """The flop's pins, or FlopError for a cell this characteriser does not handle."""
    state = cell.state
    if state is None:
        raise FlopError(f"{cell.name} has no state")
    if state.clear is None:
        raise FlopError(f"{cell.name}: a flop without a clear pin is not handled")
    clear_pins = sorted(expression.function_names(state.clear))
    if len(clear_pins) != 1:
        raise FlopError(f"{cell.name}: the clear '{state.clear}' must name one pin, not {clear_pins}")
    clear = clear_pins[0]
    active = [level for level in (0, 1) if expression.evaluate_function(state.clear, {clear: level})]
    if len(active) != 1:
        raise FlopError(f"{cell.name}: the clear '{state.clear}' is not active at exactly one level of {clear}")
    shows = []
    for output in cell.outputs:
        names = expression.function_names(cell.functions[output])
        if names != {state.name}:
            raise FlopError(f"{cell.name}: {output} reads {sorted(names)}, not the state {state.name} alone")
        shown = {stored: int(expression.evaluate_function(cell.functions[output], {state.name: stored}))
                 for stored in (0, 1)}
        if shown[0] == shown[1]:
            raise FlopError(f"{cell.name}: {output} does not show the state {state.name}")
        shows.append((output, bool(shown[0])))
    output, inverted = shows[0]
    data = tuple(pin for pin in cell.inputs if pin not in (state.clocked_on, clear))
    return Flop(state.clocked_on, clear, active[0], data, output, inverted, state.name, tuple(shows))


def stage_nets(cell):
    return list(cell.nets)


def step(cell, values, inputs):
    """Settle the stage nets after an input change; FlopError where they do not settle or fight."""
    values = dict(values)
    values.update(inputs)
    fights = sequence.settle(cell, values)
    if fights is None:
        raise FlopError(f"{cell.name}: the nets do not settle at {inputs}")
    if fights:
        raise FlopError(f"{cell.name}: {fights[0].net} is driven both ways at {inputs}")
    return values


def cleared(cell, flop):
    """Stage nets with the clear active, the clock low and the data pins low."""
    inputs = {pin: 0 for pin in cell.inputs}
    inputs[flop.clear] = flop.clear_level
    values = {net: 0 for net in stage_nets(cell)}
    return step(cell, values, inputs)


def freeze(cell, values):
    return tuple((name, values[name]) for name in list(cell.inputs) + stage_nets(cell))


def reachable(cell, flop, most=MOST_CHANGES):
    """Every internal state reached from the cleared state by single-input changes, with its shortest history.

    Returns a dict from the frozen state (inputs and stage nets) to its list of input vectors."""
    start = cleared(cell, flop)
    first = freeze(cell, start)
    found = {first: [{pin: start[pin] for pin in cell.inputs}]}
    queue = deque([(start, 0)])
    while queue:
        values, depth = queue.popleft()
        if depth >= most:
            continue
        history = found[freeze(cell, values)]
        for pin in cell.inputs:
            changed = step(cell, values, {pin: 1 - values[pin]})
            key = freeze(cell, changed)
            if key not in found:
                found[key] = history + [{name: changed[name] for name in cell.inputs}]
                queue.append((changed, depth + 1))
    return found


def matching(cell, flop, want, found=None):
    """The reached states whose inputs and nets take the wanted levels, in order of history length."""
    found = reachable(cell, flop) if found is None else found
    chosen = [(key, history) for key, history in found.items() if all(dict(key)[name] == level
                                                                       for name, level in want.items())]
    if not chosen:
        raise FlopError(f"{cell.name}: no reachable state has {want}")
    return sorted(chosen, key=lambda item: (len(item[1]), item[0]))


def input_states(cell, flop):
    """Every vector of the inputs, each with the stored bits that the clear allows."""
    states = []
    for bits in product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, bits))
        for stored in ((0,) if vector[flop.clear] == flop.clear_level else (0, 1)):
            states.append((vector, stored))
    return states
