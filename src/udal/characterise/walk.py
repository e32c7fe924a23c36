# Transistor-level walk of a described cell

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import expression, truth
from . import clocked
from .clocked import Edge, Run, Start
from .deck import DeckError, ramp_of
from .flop import MOST_CHANGES, freeze, stage_nets
from .run import netlist_ports

# Time from the start of a deck to the end of its first run, which only settles the operating point, in ns
SETTLE_NS = 2.0


class WalkError(Exception):
    pass


def reference(cell, history):
    """The stored bit after each input vector of a history, None while it is unknown, from the description."""
    stored, previous, found = None, None, []
    for levels in history:
        if cell.state is not None:
            state = cell.state
            if state.clear is not None and expression.evaluate_function(state.clear, levels):
                stored = 0
            elif previous is not None and not previous[state.clocked_on] and levels[state.clocked_on] and \
                    stored is not None:
                stored = int(expression.evaluate_function(state.next_state, {**levels, state.name: stored}))
        elif cell.statetable is not None:
            table = cell.statetable
            following = dict(table.rows)[tuple(levels[name] for name in table.inputs)]
            stored = stored if following is None else following
        previous = levels
        found.append(stored)
    return found


def stored_name(cell):
    return cell.state.name if cell.state is not None else cell.statetable.name


def digits(cell, ends, vdd, where):
    """The level of every net at the end of a run; WalkError where one sits between the rails."""
    levels = {}
    for net in stage_nets(cell):
        value = ends[net]
        if abs(value) <= clocked.DECIDED_FRACTION * vdd:
            levels[net] = 0
        elif abs(value - vdd) <= clocked.DECIDED_FRACTION * vdd:
            levels[net] = 1
        else:
            raise WalkError(f"{where}: {net} ends at {value:.3f} V, between the rails")
    return levels


class Walker:
    """Simulates single input changes from stored states of one cell at one corner."""

    def __init__(self, cell, corner, grid, netlist, library, folder):
        self.cell, self.corner, self.grid = cell, corner, grid
        self.netlist, self.library, self.folder = Path(netlist).resolve(), library, Path(folder)
        self.load = grid.loads[0]
        self.ramp = ramp_of(grid.slews[0], grid)

    def flips(self, start, name):
        """From one stored state, a deck with one run per input pin, each pin moved alone; returns the
        level of every net after each run, by pin."""
        ports = netlist_ports(self.netlist, self.cell.name)
        runs = []
        pins = list(self.cell.inputs) if start.nets else [None]
        for pin in pins:
            edges = () if pin is None else (Edge(pin, clocked.LEAD_NS + self.ramp / 2, 1 - start.levels[pin],
                                                 self.ramp),)
            end = clocked.LEAD_NS + self.ramp + clocked.settle_ns(self.load) + (SETTLE_NS if pin is None else 0)
            runs.append(Run(edges, self.load, end, clocked.delay_step(self.load, self.ramp),
                            label=f"{pin or 'settle'} from {name}"))
        text = clocked.deck(self.cell, ports, self.corner, self.grid, self.netlist, self.library, start, runs)
        folder = self.folder / name
        where = f"{self.cell.name} {self.corner.name} walk {name}"
        try:
            log = truth.run_ngspice(text, folder)
            values = clocked.parse(log, len(runs))
            for index, run in enumerate(runs):
                clocked.outcome(self.cell, start, run, values[index], self.corner.vdd, f"{where} run {index}")
                missing = [net for net in stage_nets(self.cell) if f"z_{net.lower()}" not in values[index]]
                if missing:
                    raise DeckError(f"run {index}: the end level of {', '.join(missing)} was not measured")
        except (truth.TruthError, DeckError) as error:
            raise WalkError(f"{where}: {error}") from error
        return {pin: digits(self.cell, {net: values[index][f"z_{net.lower()}"] for net in stage_nets(self.cell)},
                            self.corner.vdd, f"{where}, {run.label}")
                for index, (pin, run) in enumerate(zip(pins, runs))}


def flips_of(walker, item):
    start, name = item
    return walker.flips(start, name)


def walk(cell, start_inputs, walker, count=1, most=MOST_CHANGES):
    """Every state reached from a DC start by single input changes, with its shortest history, as
    flop.reachable gives them for a cell of the table: a dict from the frozen state (inputs and nets) to its
    list of input vectors. The outputs of each state are checked against the description."""
    nets = stage_nets(cell)
    first = walker.flips(Start(tuple((pin, start_inputs[pin]) for pin in cell.inputs), ()), "start")[None]
    values = {**start_inputs, **first}
    found = {freeze(cell, values): [dict(start_inputs)]}
    check(cell, found[freeze(cell, values)], values)
    level = [values]
    depth = 0
    transients = 1
    pool = ProcessPoolExecutor(max_workers=count) if count > 1 else None
    try:
        while level and depth < most:
            items = []
            for index, state in enumerate(level):
                start = Start(tuple((pin, state[pin]) for pin in cell.inputs), tuple((net, state[net]) for net in nets))
                items.append((start, f"depth{depth}_{index}"))
            mapped = pool.map(flips_of, [walker] * len(items), items) if pool else map(flips_of, [walker] * len(items),
                                                                                      items)
            following = []
            for state, results in zip(level, mapped):
                transients += len(results)
                history = found[freeze(cell, state)]
                for pin, ends in results.items():
                    changed = {**state, pin: 1 - state[pin], **ends}
                    key = freeze(cell, changed)
                    if key not in found:
                        found[key] = history + [{name: changed[name] for name in cell.inputs}]
                        check(cell, found[key], changed)
                        following.append(changed)
            level = following
            depth += 1
    finally:
        if pool:
            pool.shutdown(cancel_futures=True)
    print(f"characterise {cell.name}: {len(found)} states walked on the extracted netlist in {transients} "
          f"transients", flush=True)
    return found


def check(cell, history, values):
    """The outputs of a walked state against the description's stored bit after the same history."""
    stored = reference(cell, history)[-1]
    if stored is None:
        return
    levels = {**history[-1], stored_name(cell): stored}
    for output in cell.outputs:
        wanted = int(expression.evaluate_function(cell.functions[output], levels))
        if values[output] != wanted:
            inputs = " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs)
            raise WalkError(f"{cell.name}: {output} is {values[output]} after the inputs {len(history) - 1} "
                            f"changes from the start ({inputs}), where the description gives {wanted}")
