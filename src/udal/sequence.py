# Switch-level walk of a sequential cell

from dataclasses import dataclass
from itertools import product

import networkx as nx

from .conduction import Result, conducts, describe
from .expression import evaluate_function

# Unit-delay passes allowed per step, for each stage of the cell
PASSES_PER_STAGE = 4
GUESSES = (0, 1)


@dataclass
class Fight:
    net: str
    drivers: list


def walk(inputs, start):
    """Input vectors in which every single-input change from every vector happens once, from start."""
    graph = nx.DiGraph()
    for vector in product((0, 1), repeat=len(inputs)):
        for position in range(len(inputs)):
            flipped = list(vector)
            flipped[position] = 1 - flipped[position]
            graph.add_edge(vector, tuple(flipped))
    steps = [start] + [v for _, v in nx.eulerian_circuit(graph, source=start)]
    return [dict(zip(inputs, vector)) for vector in steps]


def reference(cell, steps):
    """The stated outputs after each step, from the table's state and functions."""
    state = cell.state
    stored = None
    previous = None
    expected = []
    for values in steps:
        if state.clear is not None and evaluate_function(state.clear, values):
            stored = 0
        elif previous is not None and not previous[state.clocked_on] and values[state.clocked_on] and stored is not None:
            stored = int(evaluate_function(state.next_state, {**values, state.name: stored}))
        previous = values
        if stored is None:
            expected.append(None)
            continue
        expected.append({output: int(evaluate_function(cell.functions[output], {**values, state.name: stored}))
                         for output in cell.outputs})
    return expected


def drive(stage, values):
    """The level a stage drives its output to, None where it lets go, or "both" where both networks conduct."""
    if stage.kind == "transmission":
        return values[stage.input] if conducts(stage.n, values) or conducts(stage.p, values) else None
    n_on = conducts(stage.n, values)
    p_on = conducts(stage.p, values)
    if n_on and p_on:
        return "both"
    if n_on:
        return 0
    if p_on:
        return 1
    return None


def settle(cell, values):
    """Unit-delay passes until no net changes; the nets driven two ways at the end."""
    drivers = {}
    for stage in cell.stages:
        drivers.setdefault(stage.output, []).append(stage)
    for _ in range(PASSES_PER_STAGE * len(cell.stages)):
        changed = {}
        for net, stages in drivers.items():
            levels = {drive(stage, values) for stage in stages} - {None}
            if len(levels) == 1 and "both" not in levels:
                level = levels.pop()
                if values[net] != level:
                    changed[net] = level
        if not changed:
            break
        values.update(changed)
    else:
        return None
    fights = []
    for net, stages in drivers.items():
        levels = [drive(stage, values) for stage in stages]
        found = set(levels) - {None}
        if "both" in found or len(found) > 1:
            fights.append(Fight(net, [f"{stage.kind} {stage.output}: {level}" for stage, level in zip(stages, levels)]))
    return fights


def start_vector(cell):
    """The first input vector that clears the state, or all zeros for a cell with no clear."""
    for vector in product((0, 1), repeat=len(cell.inputs)):
        if cell.state.clear is None or evaluate_function(cell.state.clear, dict(zip(cell.inputs, vector))):
            return vector
    return tuple(0 for _ in cell.inputs)


def check_cell(cell):
    """Walk every single-input change of the cell from the clear state, from two guesses of every net."""
    result = Result(stage="cell")
    steps = walk(cell.inputs, start_vector(cell))
    expected = reference(cell, steps)
    made = [stage.output for stage in cell.stages]
    for guess in GUESSES:
        values = {net: guess for net in made}
        history = []
        for index, (inputs, wanted) in enumerate(zip(steps, expected)):
            values.update(inputs)
            history.append(describe(inputs, cell.inputs))
            fights = settle(cell, values)
            result.vectors += 1
            where = f"start {guess}, step {index} ({history[-1]})"
            if fights is None:
                result.failures.append(f"{where}: the nets do not settle")
                break
            if fights:
                result.failures.extend(f"{where}: {fight.net} is driven both ways by "
                                       f"{', '.join(fight.drivers)}" for fight in fights)
                break
            if wanted is None:
                continue
            wrong = [f"{output} is {values[output]}, the stated function gives {wanted[output]}"
                     for output in cell.outputs if values[output] != wanted[output]]
            if wrong:
                result.failures.append(f"{where}: {'; '.join(wrong)}")
                break
    return result
