# Characterisation of a flop: clock-to-output and clear arcs, constraints by bisection, power and leakage

import json
import math
from concurrent.futures import ProcessPoolExecutor, FIRST_COMPLETED, wait
from dataclasses import dataclass, replace
from pathlib import Path

from .. import truth
from . import arcs, clocked, corners as corners_module, flop as flop_module, run as run_module, running, search, \
    train, walk
from .clocked import Edge, Run, Window
from .deck import DeckError, ramp_of

JOULES_TO_PJ = 1e12
PF_TO_FARADS = 1e-12
FARADS_TO_PF = 1e12
PW_NS_TO_PJ = 1e-9

# A reference run puts the other edge this far away, in ns, beyond both ramps
SAFE_NS = 2.0
# Constraint searches stay within this span, in ns, beyond both ramps
SPAN_NS = 3.0
# First guesses of the first grid point of each search, in ns
FIRST_GUESS_NS = {"setup_rising": 0.1, "hold_rising": 0.0, "recovery_rising": 0.1, "removal_rising": 0.0,
                  "min_pulse_width": 0.2}
SMALLEST_WIDTH_NS = 0.001

LEADS = "one lead pulse" if running.LEAD_PULSES == 1 else f"{running.LEAD_PULSES} lead pulses"
CRITERION = (f"bisection to {search.RESOLUTION_NS * 1000:g} ps from the neighbouring grid point; an "
             f"output that must move does so once, no later than {1 + clocked.PUSH_OUT:g} times its delay with "
             f"the other edge {SAFE_NS:g} ns away, and ends at its new rail; an output that must stand never "
             f"leaves its rail by more than {clocked.GLITCH * 100:g}% of the supply; in both every stage net "
             f"ends within {clocked.DECIDED_FRACTION * 100:g}% of the supply of a rail; the search runs at the "
             f"smallest load of the delay index and every value found is tried by the same criterion at its "
             f"largest load, where a value that fails is searched again and the larger kept; the worst side "
             f"state is taken at each point; the clock is low from a DC start before each rising edge; a "
             f"toggle flop's clock widths are then searched, both in the ratio of their single-pulse values, for "
             f"the least at which a train of {train.RISES} high pulses moves it at every rise, each move no later "
             f"than {1 + clocked.PUSH_OUT:g} times its delay in a train of {train.REFERENCE_NS:g} ns phases, "
             f"both with the data held and with the data moving half way through a lead high pulse, and "
             f"confirmed as above from both stored bits; where that is wider than a single pulse needs, the "
             f"widths are {train.MARGIN * 100:g}% above it; the data's setup is then searched again with the "
             f"clock at those widths, {LEADS} and a low phase before the set-up rise at "
             f"the least width, as long as the setup, or long after the data, the output moving at each of "
             f"{running.MOVING_RISES} rises no later than {1 + clocked.PUSH_OUT:g} times its train delay or "
             f"standing at {running.STANDING_RISES}, confirmed as above; the setup is {running.MARGIN * 100:g}% "
             f"of the clock period at its widths above the larger of that and the single-edge value")


class SequentialError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    """One constraint table. The constrained pin moves to level at a distance from the related clock edge,
    before it (setup, recovery) or after it (hold, removal); or the pin makes a pulse at level, whose width
    is the distance. The output must move (or stand), timed from the clock edge, or for a pulse from its
    first or last edge."""
    pin: str
    related: str
    timing_type: str
    table: str
    level: int
    before: bool
    moves: bool
    timed: str = "related"

    @property
    def name(self):
        return f"{self.timing_type}_{self.pin}_{self.table.split('_')[0]}"

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"


def checks(cell, flop, found=None):
    """Every constraint table of the flop, each with its side states (frozen stage-net levels)."""
    found = flop_module.reachable(cell, flop) if found is None else found

    def side(want):
        return [key for key, _ in flop_module.matching(cell, flop, want, found)]

    def first(want):
        return flop_module.matching(cell, flop, want, found)[0][0]

    live = {flop.clear: 1 - flop.clear_level}
    made = []
    for pin in flop.data:
        for level in (1, 0):
            table = "rise_constraint" if level else "fall_constraint"
            for timing_type, before in (("setup_rising", True), ("hold_rising", False)):
                captured = level if before else 1 - level
                by_move = {}
                for stored in (0, 1):
                    if flop.next_state(cell, stored, {pin: level}) == flop.next_state(cell, stored, {pin: 1 - level}):
                        continue
                    moves = flop.next_state(cell, stored, {pin: captured}) != stored
                    key = first({**live, flop.clock: 0, pin: 1 - level, flop.output: shown(flop, stored)})
                    by_move.setdefault(moves, []).append(key)
                for moves, states in sorted(by_move.items()):
                    made.append((Check(pin, flop.clock, timing_type, table, level, before, moves), states))
    # Release of the clear against the clock, with data that would move the cleared state
    start = first({flop.clear: flop.clear_level, flop.clock: 0, **moving_data(cell, flop, 0)})
    release = "rise_constraint" if flop.clear_level == 0 else "fall_constraint"
    made.append((Check(flop.clear, flop.clock, "recovery_rising", release, 1 - flop.clear_level, True, True),
                 [start]))
    made.append((Check(flop.clear, flop.clock, "removal_rising", release, 1 - flop.clear_level, False, False),
                 [start]))
    # Pulses: the clock high and low with data that moves the state, and the clear from a stored 1
    high = [first({**live, flop.clock: 0, **moving_data(cell, flop, stored), flop.output: shown(flop, stored)})
            for stored in (0, 1)]
    made.append((Check(flop.clock, flop.clock, "min_pulse_width", "rise_constraint", 1, True, True, "first"),
                 high))
    low = []
    for stored in (0, 1):
        low += side({**live, flop.clock: 1, **moving_data(cell, flop, stored), flop.output: shown(flop, stored)})
    made.append((Check(flop.clock, flop.clock, "min_pulse_width", "fall_constraint", 0, True, True, "last"), low))
    made.append((Check(flop.clear, flop.clear, "min_pulse_width", "fall_constraint" if flop.clear_level == 0
                       else "rise_constraint", flop.clear_level, True, True, "first"),
                 side({**live, flop.output: shown(flop, 1)})))
    return made


def moving_data(cell, flop, stored):
    """The first data vector with which a clock edge moves the stored bit."""
    for vector in arcs.input_states(list(flop.data)):
        if flop.next_state(cell, stored, vector) != stored:
            return vector
    raise SequentialError(f"{cell.name}: no data moves the stored {stored}")


def standing_data(cell, flop, stored):
    return [vector for vector in arcs.input_states(list(flop.data))
            if flop.next_state(cell, stored, vector) == stored]


# Runs

def constraint_run(check, offset, slew_pin, slew_related, grid, load, wait):
    """One trial of a constraint at a distance offset in ns; the output is timed from the deciding edge."""
    ramp_pin = ramp_of(slew_pin, grid)
    if check.pulse:
        first = clocked.LEAD_NS + ramp_pin / 2
        second = first + offset
        edges = (Edge(check.pin, first, check.level, ramp_pin), Edge(check.pin, second, 1 - check.level, ramp_pin))
        timed = second if check.timed == "last" else first
        return Run(edges, load, second + ramp_pin / 2 + wait, clocked.CONSTRAINT_STEP_NS, timed_from=timed)
    ramp_related = ramp_of(slew_related, grid)
    pin_time, clock_time = (0.0, offset) if check.before else (offset, 0.0)
    shift = clocked.LEAD_NS - min(pin_time - ramp_pin / 2, clock_time - ramp_related / 2)
    pin_time += shift
    clock_time += shift
    edges = (Edge(check.pin, pin_time, check.level, ramp_pin), Edge(check.related, clock_time, 1, ramp_related))
    end = max(pin_time + ramp_pin / 2, clock_time + ramp_related / 2) + wait
    return Run(edges, load, end, clocked.CONSTRAINT_STEP_NS, timed_from=clock_time)


def toggle_run(pin, start_level, slew, load, grid, slew_edge=None, loaded=None):
    """pin moves away from its start level and back, each edge given time to settle; windows a and b."""
    ramp = ramp_of(slew, grid)
    settle = clocked.settle_ns(load)
    first = clocked.LEAD_NS + ramp / 2
    second = first + ramp + settle
    end = second + ramp / 2 + settle
    edges = (Edge(pin, first, 1 - start_level, ramp), Edge(pin, second, start_level, ramp))
    windows = (Window("a", first - ramp / 2, second - ramp / 2, pin, first),
               Window("b", second - ramp / 2, end, pin, second))
    return Run(edges, load, end, clocked.delay_step(load, ramp), windows, timed_from=first, slew=slew_edge,
               loaded=loaded)


def inputs_after(start_inputs, edges, time):
    levels = dict(start_inputs)
    for edge in sorted(edges, key=lambda edge: edge.time):
        if edge.time <= time:
            levels[edge.pin] = edge.level
    return levels


# Jobs

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    key: str
    kind: str
    starts: tuple = ()
    runs: tuple = ()
    checks: tuple = ()
    widths: tuple = ()
    points: tuple = ()


def context(job, setting):
    cell = run_module.setting_cell(setting, job.cell)
    corner = corners_module.Corner(**setting["corners"][job.corner])
    netlist = Path(setting["netlists"][job.cell]).resolve()
    return cell, corner, setting["grids"][job.corner], run_module.netlist_ports(netlist, job.cell), netlist, \
        truth.kit_file(None, run_module.MODEL_LIBRARY)


def simulate(cell, corner, grid, ports, netlist, library, start, runs, folder, where,
             options=clocked.DELAY_OPTIONS):
    text = clocked.deck(cell, ports, corner, grid, netlist, library, start, runs, options)
    try:
        log = truth.run_ngspice(text, folder)
        values = clocked.parse(log, len(runs))
        return [clocked.outcome(cell, start, run, values[index], corner.vdd, f"{where} run {index} ({run.label})")
                for index, run in enumerate(runs)]
    except (truth.TruthError, DeckError) as error:
        raise SequentialError(f"{where}: {error}") from error


def execute(job, setting):
    """Run one job in its own folder: a list of runs from one state, leakage points, or a constraint table."""
    cell, corner, grid, ports, netlist, library = context(job, setting)
    folder = run_module.job_folder(setting, job)
    where = f"{job.cell} {job.corner} {job.key}"
    if job.kind == "runs":
        return simulate(cell, corner, grid, ports, netlist, library, job.starts[0], job.runs, folder, where)
    if job.kind == "leakage":
        return [leakage_point(cell, corner, ports, netlist, library, start, folder / str(index), where)
                for index, start in enumerate(job.starts)]
    if job.kind == "constraint":
        return constraint_table(job, setting, cell, corner, grid, ports, netlist, library, folder, where)
    if job.kind == "train":
        return train_widths(job, cell, corner, grid, ports, netlist, library, folder, where)
    if job.kind == "running":
        return running_setups(job, cell, corner, grid, ports, netlist, library, folder, where)
    raise SequentialError(f"{where}: unknown job kind {job.kind}")


def leakage_point(cell, corner, ports, netlist, library, start, folder, where):
    text = clocked.leakage_deck(cell, ports, corner, netlist, library, start)
    try:
        log = truth.run_ngspice(text, folder)
        values = clocked.parse(log, 1)[0]
    except (truth.TruthError, DeckError) as error:
        raise SequentialError(f"{where}: {error}") from error
    for net, level in start.nets:
        measured = values.get(f"v_{clocked.node(cell, net).replace('.', '_')}")
        if measured is None:
            raise SequentialError(f"{where}: {net} was not printed")
        if abs(measured - corner.vdd * level) > clocked.CHECK_FRACTION * corner.vdd:
            raise SequentialError(f"{where}: {net} sits at {measured:.3f} V, not at the stored {corner.vdd * level:g} V")
    if "i_supply" not in values:
        raise SequentialError(f"{where}: no supply current")
    power = -corner.vdd * values["i_supply"] * 1e12
    if power <= 0:
        raise SequentialError(f"{where}: leakage {power:g} pW is not positive")
    return power


def constraint_points(check, cgrid):
    if check.pulse:
        return [(row,) for row in range(len(cgrid.width_slews))]
    return [(row, column) for row in range(len(cgrid.pin_slews)) for column in range(len(cgrid.related_slews))]


def point_slews(check, cgrid, point):
    if check.pulse:
        return cgrid.width_slews[point[0]], cgrid.width_slews[point[0]]
    return cgrid.pin_slews[point[0]], cgrid.related_slews[point[1]]


def deck_runner(cell, corner, grid, ports, netlist, library, start, folder, where):
    """A function from a list of runs to their outcomes, one numbered constraint deck a call."""
    decks = []

    def simulated(runs):
        decks.append(len(runs))
        return simulate(cell, corner, grid, ports, netlist, library, start, runs, folder,
                        f"{where} deck {len(decks)}", clocked.CONSTRAINT_OPTIONS)
    return simulated


def constraint_table(job, setting, cell, corner, grid, ports, netlist, library, folder, where):
    """Bisect every grid point of the job's tables, all from one stored state, the tables side by side, and
    confirm every value at the largest load.

    Returns each table's values and reference delays by its place in job.checks, and the trials run."""
    start = job.starts[0]
    output = cell.outputs[0]
    simulated = deck_runner(cell, corner, grid, ports, netlist, library, start, folder, where)
    state = arcs.state_text({**start.levels, output: start.net_levels[output]})
    searches = Searches([check for check, _ in job.checks], setting["constraint_grids"][job.corner], grid,
                        start.net_levels[output], corner.vdd, simulated, where, state)
    return searches.run()


def train_widths(job, cell, corner, grid, ports, netlist, library, folder, where):
    """The least clock high width of each row of the job's widths at which trains move the flop."""
    start = job.starts[0]
    simulated = deck_runner(cell, corner, grid, ports, netlist, library, start, folder, where)
    widths = {row: (slew, high, low) for row, slew, high, low in job.widths}
    flop = flop_module.flop_of(cell)
    state = arcs.state_text({**start.levels, cell.outputs[0]: start.net_levels[cell.outputs[0]]})
    ends = {0: start.nets, 1: job.starts[1].nets}
    try:
        return train.TrainSearch(flop.clock, widths, grid, start.net_levels[cell.outputs[0]], ends, corner.vdd,
                                 simulated, f"{where} from the state {state}", data_pin(cell, flop)).run()
    except train.TrainError as error:
        raise SequentialError(str(error)) from error


def running_setups(job, cell, corner, grid, ports, netlist, library, folder, where):
    """The least setup of the data pin at each point of the job's table in a clock at its Liberty widths."""
    start = job.starts[0]
    output = cell.outputs[0]
    simulated = deck_runner(cell, corner, grid, ports, netlist, library, start, folder, where)
    flop = flop_module.flop_of(cell)
    pin, _ = data_pin(cell, flop)
    _, level, stored = job.key.split()
    level, stored = int(level), int(stored)
    moves = flop.next_state(cell, stored, {pin: level}) != stored
    state = arcs.state_text({**start.levels, output: start.net_levels[output]})
    ends = {0: job.starts[1].nets, 1: job.starts[2].nets}
    try:
        return running.RunningSearch(flop.clock, pin, level, moves, dict(job.points), grid, start.net_levels[output],
                                     ends, corner.vdd, simulated, f"{where} from the state {state}",
                                     cell.outputs).run()
    except running.RunningError as error:
        raise SequentialError(str(error)) from error


class Searches:
    """The constraint searches of one job's tables, all from one stored state, and their confirmation.

    simulated maps a list of runs to their outcomes and is called once a round, each call one ngspice deck.
    The first round holds the references at the smallest and the largest load of the delay index, the
    searches run at the smallest, and a round then tries every value found at the largest. A value that fails
    there is searched again at the largest load, and the larger is tried once more at the smallest."""

    def __init__(self, checks, cgrid, grid, stored_output, vdd, simulated, where, state):
        self.checks = dict(enumerate(checks))
        self.cgrid = cgrid
        self.grid = grid
        self.stored_output = stored_output
        self.vdd = vdd
        self.simulated = simulated
        self.where = where
        self.state = state
        self.trials = 0
        self.decks = 0
        self.confirmations = 0

    def points(self):
        return [(position, point) for position, check in self.checks.items()
                for point in constraint_points(check, self.cgrid)]

    def ramps(self, check, point):
        pin_slew, related_slew = point_slews(check, self.cgrid, point)
        return ramp_of(pin_slew, self.grid) + (0 if check.pulse else ramp_of(related_slew, self.grid))

    def outcomes(self, items):
        """Run (position, point, offset, wait, load) items in one deck; returns the runs and their outcomes."""
        runs = []
        for position, point, offset, wait, load in items:
            check = self.checks[position]
            pin_slew, related_slew = point_slews(check, self.cgrid, point)
            runs.append(labelled(constraint_run(check, offset, pin_slew, related_slew, self.grid, load, wait),
                                 f"{check.name} at {point}, {offset * 1000:.1f} ps, {load:g} pF"))
        self.trials += len(runs)
        self.decks += 1
        self.confirmations += sum(1 for *_, load in items if load != self.grid.loads[0])
        found = self.simulated(runs)
        if len(found) != len(runs):
            raise SequentialError(f"{self.where}: {len(found)} outcomes for {len(runs)} runs")
        return runs, found

    def failure(self, position, point, load, text):
        check = self.checks[position]
        pin_slew, related_slew = point_slews(check, self.cgrid, point)
        slews = f"{check.pin} slew {pin_slew:g} ns"
        if not check.pulse:
            slews += f", {check.related} slew {related_slew:g} ns"
        return f"{check.name} at point {point} ({slews}, load {load:g} pF) from the state {self.state}: {text}"

    def stop(self, failures):
        if failures:
            raise SequentialError(f"{self.where}: " + "\n  ".join(failures))

    def references(self, loads):
        """The other edge far away, or a long pulse, at each load in one deck; the delay of each check whose
        output moves, by (load, position, point)."""
        items = [(position, point, SAFE_NS + self.ramps(self.checks[position], point), clocked.settle_ns(load), load)
                 for load in loads for position, point in self.points()]
        runs, found = self.outcomes(items)
        delays = {}
        failures = []
        for (position, point, _, _, load), run, result in zip(items, runs, found):
            if clocked.undecided(result, self.vdd):
                failures.append(self.failure(position, point, load, f"the cell has not decided with the edges "
                                             f"{SAFE_NS:g} ns apart; {account(run, result, self.vdd)}"))
            elif self.checks[position].moves:
                delay = clocked.moved(result, run.timed_from, self.stored_output, self.vdd)
                if delay is None:
                    failures.append(self.failure(position, point, load, f"the output does not move cleanly with "
                                                 f"the edges {SAFE_NS:g} ns apart; {account(run, result, self.vdd)}"))
                else:
                    delays[(load, position, point)] = delay
            elif not clocked.stood(result, self.stored_output, self.vdd):
                failures.append(self.failure(position, point, load, f"the output does not stand with the edges "
                                             f"{SAFE_NS:g} ns apart; {account(run, result, self.vdd)}"))
        self.stop(failures)
        return delays

    def limit(self, delays, load, position, point):
        return (1 + clocked.PUSH_OUT) * delays[(load, position, point)]

    def judged(self, delays, load, trials):
        """Each (position, point, offset) trial at load in one deck, with the run, its outcome and whether
        the cell works there by the references at that load."""
        items = [(position, point, offset,
                  clocked.watch_ns(delays.get((load, position, point), clocked.DELAY_GUESS_NS), load), load)
                 for position, point, offset in trials]
        runs, found = self.outcomes(items)
        judged = []
        for (position, point, _), run, result in zip(trials, runs, found):
            if self.checks[position].moves:
                limit = self.limit(delays, load, position, point)
                works = clocked.moved(result, run.timed_from, self.stored_output, self.vdd, limit) is not None
            else:
                works = clocked.stood(result, self.stored_output, self.vdd)
            judged.append((run, result, works and not clocked.undecided(result, self.vdd)))
        return judged

    def searching_for(self, check):
        def searching(point, guess):
            if check.pulse:
                lower, upper = SMALLEST_WIDTH_NS, SPAN_NS + self.ramps(check, point)
            else:
                lower, upper = -(SPAN_NS + self.ramps(check, point)), SPAN_NS + self.ramps(check, point)
            return search.bisect(guess, lower, upper)
        return searching

    def confirm(self, values, delays, load):
        """Try every value found at load in one deck. A value that fails there is searched again at load from
        itself upwards, and the larger is kept, so that the table holds at every load of the index. Returns
        the values and the (position, point) of each that was raised."""
        trials = [(position, point, values[position][point]) for position, point in self.points()]
        failing = [(position, point) for (position, point, _), (_, _, works)
                   in zip(trials, self.judged(delays, load, trials)) if not works]
        if not failing:
            return values, []

        # Search each failing point again at load, bracketed below by the value that failed there
        def named(position, point, inner):
            try:
                return (yield from inner)
            except search.SearchError as error:
                raise search.SearchError(self.failure(position, point, load, str(error))) from error

        def chain(position, point):
            upper = SPAN_NS + self.ramps(self.checks[position], point)
            found = yield point, named(position, point, search.bisect(values[position][point],
                                                                       values[position][point], upper))
            return found

        chains = {(position, point): chain(position, point) for position, point in failing}
        try:
            raised = search.chained(chains, lambda trials: [works for _, _, works in self.judged(
                delays, load, [(key[0], point, value) for key, point, value in trials])])
        except search.SearchError as error:
            raise SequentialError(f"{self.where}, searched again at {load:g} pF: {error}") from error
        values = {position: dict(table) for position, table in values.items()}
        for (position, point), value in raised.items():
            values[position][point] = value

        # Check the raised values at the smallest load too
        small = self.grid.loads[0]
        again = [(position, point, values[position][point]) for position, point in failing]
        failures = []
        for (position, point, value), (run, result, works) in zip(again, self.judged(delays, small, again)):
            if not works:
                failures.append(self.failure(position, point, small, f"the value {value * 1000:.1f} ps found at "
                                             f"{load:g} pF fails; {account(run, result, self.vdd)}"))
        self.stop(failures)
        return values, failing

    def run(self):
        small, large = self.grid.loads[0], self.grid.loads[-1]
        delays = self.references((small, large))
        chains = {position: search.table_chain(constraint_points(check, self.cgrid),
                                               FIRST_GUESS_NS[check.timing_type], self.searching_for(check))
                  for position, check in self.checks.items()}
        try:
            values = search.chained(chains, lambda trials: [works for _, _, works in
                                                            self.judged(delays, small, trials)])
        except search.SearchError as error:
            raise SequentialError(f"{self.where} from the state {self.state}: {error}") from error
        values, raised = self.confirm(values, delays, large)
        return {"tables": {position: {"values": {point: round(value, 4) for point, value in values[position].items()},
                                      "raised": [list(point) for raised_position, point in raised
                                                 if raised_position == position],
                                      "references": {point: round(delays[(small, position, point)], 6)
                                                     for point in values[position]
                                                     if (small, position, point) in delays}}
                           for position in self.checks},
                "trials": self.trials, "decks": self.decks, "confirmations": self.confirmations}


def account(run, result, vdd):
    """What the output and the cell did in a run, for a message."""
    crossings = [time - run.timed_from for time in (result.first, result.second) if time is not None]
    if crossings:
        moved = "crosses half supply at " + " and ".join(f"{time:.4f} ns" for time in crossings)
        moved += " from the deciding edge"
    else:
        moved = "never crosses half supply"
    text = f"it {moved}, spans {result.lowest:.3f} to {result.highest:.3f} V and ends at {result.end:.3f} V"
    between = clocked.undecided(result, vdd)
    if between:
        text += ", and " + ", ".join(f"{net} ends at {value:.3f} V" for net, value in between.items())
    return text


# Lead side

def shown(flop, stored):
    return stored ^ int(flop.inverted)


def freeze_start(cell, key):
    return clocked.start_of(cell, dict(key))


def hidden_plan(cell, flop, found):
    """(pin, start state, when, rise measured) of every input edge that moves no output."""
    live, active = 1 - flop.clear_level, flop.clear_level
    plan = []

    def first(want):
        return flop_module.matching(cell, flop, want, found)[0][0]

    for stored in (0, 1):
        for data in standing_data(cell, flop, stored):
            key = first({flop.clear: live, flop.clock: 0, **data, flop.output: shown(flop, stored)})
            plan.append((flop.clock, key, {**data, flop.clear: live, **flop.levels(stored)}))
    for data in arcs.input_states(list(flop.data)):
        key = first({flop.clear: active, flop.clock: 0, **data})
        plan.append((flop.clock, key, {**data, flop.clear: active}))
    for pin in flop.data:
        others = {name: 0 for name in flop.data if name != pin}
        for clock in (0, 1):
            for clear, stored in ((live, 0), (live, 1), (active, 0)):
                want = {flop.clock: clock, pin: 0, **others, flop.clear: clear, flop.output: shown(flop, stored)}
                when = {flop.clock: clock, **others, flop.clear: clear}
                if clear == live:
                    when.update(flop.levels(stored))
                plan.append((pin, first(want), when))
    for clock in (0, 1):
        for data in arcs.input_states(list(flop.data)):
            want = {flop.clock: clock, **data, flop.clear: live, flop.output: shown(flop, 0)}
            plan.append((flop.clear, first(want), {flop.clock: clock, **data, **flop.levels(0)}))
    return plan


def labelled(run, label):
    return replace(run, label=label)


def clear_states(cell, flop, found):
    return [key for key, _ in flop_module.matching(cell, flop, {flop.clear: 1 - flop.clear_level,
                                                                 flop.output: shown(flop, 1)}, found)]


def clock_start(cell, flop, found, stored):
    want = {flop.clear: 1 - flop.clear_level, flop.clock: 0, **moving_data(cell, flop, stored),
            flop.output: shown(flop, stored)}
    return flop_module.matching(cell, flop, want, found)[0][0]


def output_key(key, output, flop):
    """A job key of the first output as it is, and of another output with the output's name added."""
    return key if output == flop.output else f"{key} {output}"


def edge_of(flop, output, stored):
    """The edge an output makes when the stored bit leaves this level."""
    return "rise" if flop.levels(stored)[output] == 0 else "fall"


def plan_jobs(cell, flop, corner, grid, found, constraints=True):
    """Every job of one flop at one corner but the clear arc's grids, which follow its probes."""
    live = 1 - flop.clear_level
    jobs = []
    by_start = {}
    for check, states in (checks(cell, flop, found) if constraints else []):
        for index, key in enumerate(states):
            by_start.setdefault(key, []).append((check, index))
    for number, (key, entries) in enumerate(by_start.items()):
        jobs.append(Job(cell.name, corner.name, f"checks {number}", "constraint", (freeze_start(cell, key),),
                        checks=tuple(entries)))
    # Clock to each output from each stored bit, with data that moves it
    for output, _ in flop.shows:
        loaded = None if output == flop.output else output
        for stored in (0, 1):
            edge = edge_of(flop, output, stored)
            start = freeze_start(cell, clock_start(cell, flop, found, stored))
            for row, slew in enumerate(grid.slews):
                runs = tuple(labelled(toggle_run(flop.clock, 0, slew, load, grid, edge, loaded),
                                      f"slew {slew} load {load}") for load in grid.loads)
                jobs.append(Job(cell.name, corner.name, output_key(f"clock {edge} {row}", output, flop), "runs",
                                (start,), runs))
    # Clear: every stored-1 state, probed at the corners and the centre of the grid
    for index, key in enumerate(clear_states(cell, flop, found)):
        runs = tuple(labelled(toggle_run(flop.clear, live, grid.slews[row], grid.loads[column], grid,
                                         edge_of(flop, flop.output, 1)), f"probe {row},{column}")
                     for row, column in run_module.probe_points(grid))
        jobs.append(Job(cell.name, corner.name, f"probe {index}", "runs", (freeze_start(cell, key),), runs))
    for index, (pin, key, _) in enumerate(hidden_plan(cell, flop, found)):
        level = dict(key)[pin]
        runs = tuple(labelled(toggle_run(pin, level, slew, grid.loads[0], grid), f"slew {slew}")
                     for slew in grid.slews)
        jobs.append(Job(cell.name, corner.name, f"hidden {index}", "runs", (freeze_start(cell, key),), runs))
    starts = tuple(freeze_start(cell, flop_module.matching(cell, flop, {**vector, flop.output: shown(flop, stored)},
                                                           found)[0][0])
                   for vector, stored in flop_module.input_states(cell, flop))
    jobs.append(Job(cell.name, corner.name, "leakage", "leakage", starts))
    return jobs


def clear_grid_jobs(cell, flop, corner, grid, indices, found):
    states = clear_states(cell, flop, found)
    live = 1 - flop.clear_level
    jobs = []
    for output, _ in flop.shows:
        loaded = None if output == flop.output else output
        edge = edge_of(flop, output, 1)
        for index in indices:
            for row, slew in enumerate(grid.slews):
                runs = tuple(labelled(toggle_run(flop.clear, live, slew, load, grid, edge, loaded),
                                      f"slew {slew} load {load}") for load in grid.loads)
                jobs.append(Job(cell.name, corner.name, output_key(f"clear {index} {row}", output, flop), "runs",
                                (freeze_start(cell, states[index]),), runs))
    return jobs


def toggles(cell, flop):
    """Whether the data that moves the stored 0 also moves the stored 1, so that the flop moves at every
    clock edge and its next state comes from its own output, as in a toggle flop."""
    data = moving_data(cell, flop, 0)
    return flop.next_state(cell, 0, data) == 1 and flop.next_state(cell, 1, data) == 0


def single_widths(constraints, clock):
    """The clock's high and low pulse-width entries of a cell's worst constraints."""
    found = {}
    for item in constraints:
        if item["pin"] == clock and item["timing_type"] == "min_pulse_width":
            found[item["table"]] = item
    if set(found) != {"rise_constraint", "fall_constraint"}:
        raise SequentialError(f"no high and low pulse widths of {clock} to widen in trains, only {sorted(found)}")
    return found["rise_constraint"], found["fall_constraint"]


def data_pin(cell, flop):
    """The one data pin of a toggle flop and the level at which it moves the stored bit."""
    if len(flop.data) != 1:
        raise SequentialError(f"{cell.name}: a toggle flop with {len(flop.data)} data pins; trains and the "
                              f"running-clock setup move one")
    pin = flop.data[0]
    return pin, moving_data(cell, flop, 0)[pin]


def train_jobs(cell, flop, corner, cgrid, found, results):
    """A train search from each stored bit, at the single-pulse widths of the finished constraint jobs."""
    high, low = single_widths(worst_constraints(results, cgrid, cell.outputs[0]), flop.clock)
    widths = tuple((row, slew, high["values"][row], low["values"][row])
                   for row, slew in enumerate(cgrid.width_slews))
    starts = [freeze_start(cell, clock_start(cell, flop, found, stored)) for stored in (0, 1)]
    return [Job(cell.name, corner.name, f"train {stored}", "train", (starts[stored], starts[1 - stored]), widths=widths)
            for stored in (0, 1)]


def constraint_entry(constraints, pin, timing_type, table):
    found = [item for item in constraints
             if (item["pin"], item["timing_type"], item["table"]) == (pin, timing_type, table)]
    if len(found) != 1:
        raise SequentialError(f"{len(found)} {timing_type} {table} tables of {pin}, not one")
    return found[0]


def running_jobs(cell, flop, corner, cgrid, found, constraints, trains):
    """A running-clock setup search of the data pin for each edge and stored bit, from the worst
    constraints with the clock widths already widened by the trains, whose reference delays it takes."""
    output = cell.outputs[0]
    pin, moving = data_pin(cell, flop)
    if list(cgrid.width_slews) != list(cgrid.related_slews):
        raise SequentialError(f"{cell.name}: the width slews {list(cgrid.width_slews)} are not the clock slews "
                              f"{list(cgrid.related_slews)} of the setup tables")
    high, low = single_widths(constraints, flop.clock)
    references = {int(job.key.split()[1]): result["references"] for job, result in trains}
    if sorted(references) != [0, 1]:
        raise SequentialError(f"{cell.name} {corner.name}: train references for {sorted(references)}, not 0 and 1")
    live = 1 - flop.clear_level
    jobs = []
    for level in (moving, 1 - moving):
        table = "rise_constraint" if level else "fall_constraint"
        setup = constraint_entry(constraints, pin, "setup_rising", table)["values"]
        hold = constraint_entry(constraints, pin, "hold_rising", table)["values"]
        for stored in (0, 1):
            points = tuple(((row, column), running.Point(
                pin_slew, clock_slew, high["values"][column], low["values"][column], setup[row][column],
                hold[row][column], tuple(references[stored][column])))
                for row, pin_slew in enumerate(cgrid.pin_slews)
                for column, clock_slew in enumerate(cgrid.related_slews))

            def state(pin_level, bit):
                want = {flop.clear: live, flop.clock: 0, pin: pin_level, flop.output: shown(flop, bit)}
                return freeze_start(cell, flop_module.matching(cell, flop, want, found)[0][0])

            starts = (state(1 - level, stored), state(level, stored), state(level, 1 - stored))
            jobs.append(Job(cell.name, corner.name, f"running {level} {stored}", "running", starts, points=points))
    return jobs


def raise_setups(constraints, runnings, pin, clock):
    """Set the data pin's setup tables to the larger running-clock value of either stored bit, which is
    never below the single-edge value, plus running.MARGIN of the clock period at its Liberty widths,
    rounded up to 0.1 ps. The single-edge values are kept beside them."""
    high, low = single_widths(constraints, clock)
    for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
        entry = constraint_entry(constraints, pin, "setup_rising", table)
        mine = sorted(((job, result) for job, result in runnings if int(job.key.split()[1]) == level),
                      key=lambda item: item[0].key)
        if len(mine) != 2:
            raise SequentialError(f"{len(mine)} running-clock setup searches of {pin} to {level}, not one from "
                                  f"each stored bit")
        single = [list(row) for row in entry["values"]]
        stated = []
        for row, values in enumerate(single):
            stated.append([])
            for column, value in enumerate(values):
                needed = max(result["values"][(row, column)] for _, result in mine)
                if needed < value:
                    raise SequentialError(f"running-clock setup {needed} of {pin} to {level} at {(row, column)} lies "
                                          f"below its single-edge value {value}")
                period = high["values"][column] + low["values"][column]
                stated[-1].append(rounded_up(needed + running.MARGIN * period))
        entry["values"] = stated
        entry["single_edge_values"] = single
        entry["running_states"] = [{**dict(job.starts[0].inputs), "stored": int(job.key.split()[2])} for job, _ in mine]
        entry["running_per_state"] = [[[result["values"][(row, column)] for column in range(len(single[row]))]
                                       for row in range(len(single))] for _, result in mine]
        entry["running_raised_at_largest_load"] = sorted({tuple(key) for _, result in mine
                                                          for key in result["raised"]})


def widen(constraints, trains, clock, output):
    """Raise the clock's pulse widths where the trains of either stored bit need a wider high phase than a
    single pulse: the high width to the largest train width plus the margin, the low width in its
    single-pulse ratio, each rounded up to 0.1 ps. The single-pulse values are kept beside them."""
    high, low = single_widths(constraints, clock)
    single_high, single_low = list(high["values"]), list(low["values"])
    rows = range(len(single_high))
    for job, result in trains:
        if sorted(result["values"]) != list(rows):
            raise SequentialError(f"{job.key}: train widths for rows {sorted(result['values'])}, not {list(rows)}")
    needed = [max(result["values"][row] for _, result in trains) for row in rows]
    if any(value < single for value, single in zip(needed, single_high)):
        raise SequentialError(f"train widths {needed} lie below the single-pulse widths {single_high}")
    stated = [single if value == single else (1 + train.MARGIN) * value
              for value, single in zip(needed, single_high)]
    high["values"] = [rounded_up(stated[row]) for row in rows]
    low["values"] = [rounded_up(stated[row] * single_low[row] / single_high[row]) for row in rows]
    for item, single in ((high, single_high), (low, single_low)):
        item["single_pulse_values"] = single
        item["train_states"] = [{**dict(job.starts[0].inputs), output: job.starts[0].net_levels[output]}
                                for job, _ in trains]
        item["train_raised_at_largest_load"] = sorted({row for _, result in trains for row in result["raised"]})
    high["train_per_state"] = [[result["values"][row] for row in rows] for _, result in trains]


def rounded_up(value):
    return math.ceil(round(value * 1e4, 6)) / 1e4


def move_delay(job, run, result, vdd, output):
    """Delay of the watched output's one clean move in a run that must move it; SequentialError otherwise."""
    stored_output = job.starts[0].net_levels[output]
    delay = clocked.moved(result, run.timed_from, stored_output, vdd)
    if delay is None or result.slew is None:
        raise SequentialError(f"{job.cell} {job.corner} {job.key} {run.label}: the output does not move cleanly")
    return delay


def probe_choice(jobs, results, grid, vdd, output):
    """The slowest stored-1 state of the clear arc at the probe points, or None where the points disagree."""
    points = run_module.probe_points(grid)
    by_point = {point: [] for point in points}
    for job in jobs:
        index = int(job.key.split()[1])
        for point, run, result in zip(points, job.runs, results[job]):
            by_point[point].append((index, move_delay(job, run, result, vdd, output)))
    return arcs.agreed_slowest(by_point, grid.centre), by_point


def run_pool(first, setting, count, follow, report):
    """Run the jobs on count workers; follow(job, result) may return more jobs, which are run too."""
    results = {}
    if count == 1:
        queue = list(first)
        while queue:
            job = queue.pop(0)
            results[job] = execute(job, setting)
            report(job)
            queue += follow(job, results[job])
        return results
    pool = ProcessPoolExecutor(max_workers=count)
    try:
        pending = {pool.submit(execute, job, setting): job for job in first}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                job = pending.pop(future)
                results[job] = future.result()
                report(job)
                for more in follow(job, results[job]):
                    pending[pool.submit(execute, more, setting)] = more
    except BaseException:
        # Drop the jobs not yet started, so that a failed job stops the run when those running end; a with
        # block would shut the pool down again without cancelling and let every queued job run
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    return results


class Tracker:
    """Which probe jobs of each cell and corner are still out, and the progress print."""

    def __init__(self, jobs):
        self.total = {}
        self.done = {}
        self.probes = {}
        self.add(jobs)

    def add(self, jobs):
        for job in jobs:
            key = (job.cell, job.corner)
            self.total[key] = self.total.get(key, 0) + 1
            self.done.setdefault(key, 0)
            if job.key.startswith("probe "):
                self.probes.setdefault(key, set()).add(job)

    def report(self, job):
        key = (job.cell, job.corner)
        self.done[key] += 1
        print(f"characterise {job.cell} {job.corner}: {job.key} done; jobs {self.done[key]} of {self.total[key]}",
              flush=True)


def characterise_flops(cells, corners, setting, out, count, constraints=True):
    """Characterise each flop at each corner and write its results file; returns the paths written.

    Without constraints the setup, hold, recovery, removal and pulse-width tables are left out."""
    grids = {corner.name: corners_module.read_grid(corner) for corner in corners}
    cgrids = {name: corners_module.read_constraint_grid(grid) for name, grid in grids.items()}
    setting = dict(setting, grids=grids, constraint_grids=cgrids,
                   corners={corner.name: corner.as_dict() for corner in corners})
    flops = {}
    first = []
    for cell in cells:
        try:
            flop = flop_module.flop_of(cell)
            found = states_of(cell, flop, corners[0], grids[corners[0].name], setting, count)
        except (flop_module.FlopError, walk.WalkError) as error:
            raise SequentialError(str(error)) from error
        flops[cell.name] = (cell, flop, found)
        for corner in corners:
            first += plan_jobs(cell, flop, corner, grids[corner.name], found, constraints)
    # The constraint searches are the longest: start them first
    first.sort(key=lambda job: job.kind != "constraint")
    tracker = Tracker(first)
    choices = {}

    def follow(job, result):
        key = (job.cell, job.corner)
        if job.kind == "constraint":
            return trains_after(job, result)
        if job.kind == "train":
            return runnings_after(job, result)
        if job not in tracker.probes.get(key, ()):
            return []
        tracker.probes[key].discard(job)
        done_probes[key][job] = result
        if tracker.probes[key]:
            return []
        cell, flop, found = flops[job.cell]
        corner = next(corner for corner in corners if corner.name == job.corner)
        grid = grids[job.corner]
        probe_jobs = sorted(done_probes[key], key=lambda probe: probe.key)
        chosen, by_point = probe_choice(probe_jobs, done_probes[key], grid, corner.vdd, cell.outputs[0])
        choices[key] = (chosen, by_point)
        indices = [chosen] if chosen is not None else [int(probe.key.split()[1]) for probe in probe_jobs]
        more = clear_grid_jobs(cell, flop, corner, grid, indices, found)
        tracker.add(more)
        return more

    done_probes = {key: {} for key in tracker.probes}
    open_constraints = {}
    for job in first:
        if job.kind == "constraint":
            open_constraints.setdefault((job.cell, job.corner), set()).add(job)
    done_constraints = {key: {} for key in open_constraints}

    def trains_after(job, result):
        """The train jobs of a toggle flop once the last of its constraint jobs at a corner is done."""
        key = (job.cell, job.corner)
        open_constraints[key].discard(job)
        done_constraints[key][job] = result
        cell, flop, found = flops[job.cell]
        if open_constraints[key] or not toggles(cell, flop):
            return []
        corner = next(corner for corner in corners if corner.name == job.corner)
        more = train_jobs(cell, flop, corner, cgrids[job.corner], found, done_constraints[key])
        tracker.add(more)
        return more

    done_trains = {}

    def runnings_after(job, result):
        """The running-clock setup jobs of a toggle flop once both its train jobs at a corner are done."""
        key = (job.cell, job.corner)
        done_trains.setdefault(key, {})[job] = result
        if len(done_trains[key]) < 2:
            return []
        cell, flop, found = flops[job.cell]
        corner = next(corner for corner in corners if corner.name == job.corner)
        constraints = worst_constraints(done_constraints[key], cgrids[job.corner], cell.outputs[0])
        trains = sorted(done_trains[key].items(), key=lambda item: item[0].key)
        widen(constraints, trains, flop.clock, cell.outputs[0])
        more = running_jobs(cell, flop, corner, cgrids[job.corner], found, constraints, trains)
        tracker.add(more)
        return more

    print(f"characterise: {len(cells)} flops at {len(corners)} corners, {len(first)} jobs on {count} workers",
          flush=True)
    results = run_pool(first, setting, count, follow, tracker.report)
    transients = sum(len(job.runs) for job in results if job.kind == "runs")
    searches = {job: result for job, result in results.items() if job.kind in ("constraint", "train", "running")}
    transients += sum(result["trials"] for result in searches.values())
    decks = sum(result["decks"] for result in searches.values())
    confirmations = sum(result["confirmations"] for result in searches.values())
    raised = sum(len(table["raised"]) for job, result in searches.items() if job.kind == "constraint"
                 for table in result["tables"].values())
    raised += sum(len(result["raised"]) for job, result in searches.items() if job.kind in ("train", "running"))
    points = sum(len(job.starts) for job in results if job.kind == "leakage")
    print(f"characterise: flops took {transients} transients ({decks} constraint, train and running-clock decks, "
          f"{confirmations} transients at the largest load, {raised} points searched again there) and {points} "
          f"operating points", flush=True)
    written = []
    for name, (cell, flop, found) in flops.items():
        for corner in corners:
            mine = {job: result for job, result in results.items() if (job.cell, job.corner) == (name, corner.name)}
            data = results_of(cell, flop, found, corner, grids[corner.name], cgrids[corner.name], mine,
                              choices[(name, corner.name)], setting, constraints)
            path = Path(out) / corner.name / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            written.append(path)
    return written


def states_of(cell, flop, corner, grid, setting, count):
    """The reachable states of a flop: walked at switch level through the stages of a table cell, and on
    the extracted netlist for a described cell, whose states do not depend on the corner."""
    if cell.stages:
        return flop_module.reachable(cell, flop)
    inputs = {pin: 0 for pin in cell.inputs}
    inputs[flop.clear] = flop.clear_level
    library = truth.kit_file(None, run_module.MODEL_LIBRARY)
    walker = walk.Walker(cell, corner, grid, setting["netlists"][cell.name], library,
                         Path(setting["work"]) / corner.name / cell.name / "walk")
    return walk.walk(cell, inputs, walker, count)


# Results

def state_key(levels, names):
    return tuple((name, levels[name]) for name in names)


class Energies:
    """Internal energy of a window: the supply's energy less each state's DC leakage and less the CV² of
    the load of each output that rises in the window. The levels given are the first output's; an output
    other than the run's loaded one sits on the smallest load."""

    def __init__(self, cell, shows, leakages, vdd, smallest=None):
        self.cell, self.shows, self.leakages, self.vdd, self.smallest = cell, shows, leakages, vdd, smallest

    def leakage(self, inputs, output_level):
        key = (state_key(inputs, self.cell.inputs), output_level)
        if key not in self.leakages:
            raise SequentialError(f"{self.cell.name}: no leakage for {dict(key[0])} with the output at {output_level}")
        return self.leakages[key]

    def internal(self, run, result, window, start, output_before, output_after):
        before = inputs_after(start.inputs, run.edges, window.switch - 1e-9)
        after = inputs_after(start.inputs, run.edges, window.switch)
        leaked = (self.leakage(before, output_before) * (window.switch - window.start)
                  + self.leakage(after, output_after) * (window.end - window.switch))
        charged = 0.0
        for output, inverted in self.shows:
            flipped = int(inverted != self.shows[0][1])
            if output_after ^ flipped > output_before ^ flipped:
                load = run.load if output == run.watched(self.cell) else self.smallest
                charged += load * PF_TO_FARADS * self.vdd ** 2
        return (result.energies[window.name] - charged) * JOULES_TO_PJ - leaked * PW_NS_TO_PJ


def hidden_entry(job, job_results, pin, when, output, energies, charges, vdd, error, where, moved):
    """The hidden energy of one input's edge and its return, which must leave the output standing, with the
    input's charge of the first run added to charges."""
    start = job.starts[0]
    level = start.levels[pin]
    standing = start.net_levels[output]
    away, back = [], []
    for run, result in zip(job.runs, job_results):
        if not clocked.stood(result, standing, vdd):
            raise error(f"{where} {job.key} {run.label}: {pin} moves {moved}")
        away.append(round(energies.internal(run, result, run.windows[0], start, standing, standing), 8))
        back.append(round(energies.internal(run, result, run.windows[1], start, standing, standing), 8))
    first_run = job_results[0]
    swing = {"a": "fall" if level else "rise", "b": "rise" if level else "fall"}
    for window, half in swing.items():
        charges[pin][half].append(abs(first_run.charges[window]) / vdd * FARADS_TO_PF)
    rise_power, fall_power = (back, away) if level else (away, back)
    return {"pin": pin, "when": arcs.state_text(when), "rise_power": rise_power, "fall_power": fall_power}


def results_of(cell, flop, found, corner, grid, cgrid, results, choice, setting, constraints=True):
    output = cell.outputs[0]
    vdd = corner.vdd
    width, height = setting["sizes"][cell.name] if cell.name in setting.get("sizes", {}) else \
        run_module.lef_size(Path(setting["lef"].format(cell=cell.name)))
    leak_job = next(job for job in results if job.kind == "leakage")
    leakages = {}
    leakage_items = []
    for start, value in zip(leak_job.starts, results[leak_job]):
        inputs = start.levels
        level = start.net_levels[output]
        leakages[(state_key(inputs, cell.inputs), level)] = value
        shown_levels = {name: start.net_levels[name] for name in cell.outputs}
        leakage_items.append({"when": arcs.state_text({**inputs, **shown_levels}), "value": round(value, 4)})
    energies = Energies(cell, flop.shows, leakages, vdd, grid.loads[0])
    by_key = {job.key: job for job in results}
    # Every output shows the stored bit, so an edge that moves it moves them all and they share its energy
    moving = len(flop.shows)

    def grid_tables(prefix, watched=output):
        delay, slew, energy = [], [], []
        for row in range(len(grid.slews)):
            job = by_key[output_key(f"{prefix} {row}", watched, flop)]
            delay.append([]), slew.append([]), energy.append([])
            start = job.starts[0]
            stored_output = start.net_levels[output]
            for run, result in zip(job.runs, results[job]):
                delay[-1].append(round(move_delay(job, run, result, vdd, watched), 6))
                slew[-1].append(round(result.slew, 6))
                clocked.settled_at(result, "a", 1 - start.net_levels[watched], vdd, f"{job.key} {run.label}")
                energy[-1].append(round(energies.internal(run, result, run.windows[0], start, stored_output,
                                                          1 - stored_output) / moving, 8))
        return delay, slew, energy

    data = {
        "cell": cell.name, "corner": corner.as_dict(), "netlist": str(setting["netlists"][cell.name]),
        "simulator": run_module.SIMULATOR, "area_um2": round(width * height, 4), "width_um": width,
        "height_um": height,
        "inputs": list(cell.inputs), "outputs": list(cell.outputs),
        "functions": {name: run_module.liberty_function(cell.functions[name]) for name in cell.outputs},
        "ff": {"name": flop.state, "clocked_on": flop.clock,
               "next_state": run_module.liberty_function(cell.state.next_state),
               "clear": run_module.liberty_function(cell.state.clear)},
        "index_1": list(grid.slews), "index_2": list(grid.loads), "thresholds": grid.thresholds,
        "constraint_index_1": list(cgrid.pin_slews), "constraint_index_2": list(cgrid.related_slews),
        "width_index_1": list(cgrid.width_slews), "criterion": CRITERION if constraints else None, "arcs": [],
        "hidden": [], "constraints": [],
    }
    chosen, by_point = choice
    states = clear_states(cell, flop, found)
    indices = [chosen] if chosen is not None else list(range(len(states)))
    for watched, _ in flop.shows:
        rise = grid_tables("clock rise", watched)
        fall = grid_tables("clock fall", watched)
        data["arcs"].append({"output": watched, "input": flop.clock, "timing_type": "rising_edge",
                             "sense": "non_unate", "when": None, "cell_rise": rise[0], "rise_transition": rise[1],
                             "rise_power": rise[2], "cell_fall": fall[0], "fall_transition": fall[1],
                             "fall_power": fall[2]})

        # Clear: an output that falls has a clear arc, one that rises a preset arc
        edge = edge_of(flop, watched, 1)
        tables = {index: grid_tables(f"clear {index}", watched) for index in indices}
        delay, slew, energy = [], [], []
        for row in range(len(grid.slews)):
            delay.append([]), slew.append([]), energy.append([])
            for column in range(len(grid.loads)):
                index = arcs.slowest([(index, tables[index][0][row][column]) for index in indices])
                delay[-1].append(tables[index][0][row][column])
                slew[-1].append(tables[index][1][row][column])
                energy[-1].append(tables[index][2][row][column])
        data["arcs"].append({
            "output": watched, "input": flop.clear, "timing_type": "clear" if edge == "fall" else "preset",
            "sense": "positive_unate" if (flop.clear_level == 0) == (edge == "fall") else "negative_unate",
            "when": None,
            "states": [dict(states[index]) for index in range(len(states))],
            "chosen": None if chosen is None else dict(states[chosen]),
            "probes": {f"{row},{column}": [round(delay, 6) for _, delay in delays]
                       for (row, column), delays in by_point.items()},
            f"cell_{edge}": delay, f"{edge}_transition": slew, f"{edge}_power": energy})

    # Hidden energy, and the charge of each input at the smallest slew
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    plan = hidden_plan(cell, flop, found)
    for index, (pin, key, when) in enumerate(plan):
        job = by_key[f"hidden {index}"]
        data["hidden"].append(hidden_entry(job, results[job], pin, when, output, energies, charges, vdd,
                                           SequentialError, f"{cell.name} {corner.name}", "the output"))
    # The clock's fall after it moved the state, with the rise's energy in the output's arc
    for stored in (0, 1):
        edge = "rise" if shown(flop, stored) == 0 else "fall"
        fall_power = []
        for row in range(len(grid.slews)):
            job = by_key[f"clock {edge} {row}"]
            run, result = job.runs[0], results[job][0]
            after = 1 - job.starts[0].net_levels[output]
            clocked.settled_at(result, "b", after, vdd, f"{job.key} {run.label}")
            fall_power.append(round(energies.internal(run, result, run.windows[1], job.starts[0], after, after), 8))
            if row == 0:
                charges[flop.clock]["rise"].append(abs(result.charges["a"]) / vdd * FARADS_TO_PF)
                charges[flop.clock]["fall"].append(abs(result.charges["b"]) / vdd * FARADS_TO_PF)
        data_levels = moving_data(cell, flop, stored)
        after_stored = flop.next_state(cell, stored, data_levels)
        when = arcs.state_text({**data_levels, flop.clear: 1 - flop.clear_level, **flop.levels(after_stored)})
        # Where the state after the move is one of the idle cycle's, as in a D flop, its fall is given there
        if any(item["pin"] == flop.clock and item["when"] == when for item in data["hidden"]):
            continue
        data["hidden"].append({"pin": flop.clock, "when": when, "rise_power": None, "fall_power": fall_power})
    data["pins"] = {}
    for pin in cell.inputs:
        if not charges[pin]["rise"] or not charges[pin]["fall"]:
            raise SequentialError(f"{cell.name} {corner.name}: no run measured the charge of {pin}")
        rise_cap = sum(charges[pin]["rise"]) / len(charges[pin]["rise"])
        fall_cap = sum(charges[pin]["fall"]) / len(charges[pin]["fall"])
        data["pins"][pin] = {"rise_capacitance": round(rise_cap, 7), "fall_capacitance": round(fall_cap, 7),
                             "capacitance": round((rise_cap + fall_cap) / 2, 7)}

    # Constraints: the worst side state at each point
    data["constraints"] = worst_constraints(results, cgrid, output)
    trains = sorted(((job, result) for job, result in results.items() if job.kind == "train"),
                    key=lambda item: item[0].key)
    if constraints and toggles(cell, flop):
        if len(trains) != 2:
            raise SequentialError(f"{cell.name} {corner.name}: {len(trains)} train searches, not one from each "
                                  f"stored bit")
        widen(data["constraints"], trains, flop.clock, output)
        runnings = [(job, result) for job, result in results.items() if job.kind == "running"]
        raise_setups(data["constraints"], runnings, data_pin(cell, flop)[0], flop.clock)
    trials = sum(result["trials"] for job, result in results.items()
                 if job.kind in ("constraint", "train", "running"))
    data["leakage"] = leakage_items
    data["cell_leakage_power"] = round(sum(item["value"] for item in leakage_items) / len(leakage_items), 4)
    data["transients"] = sum(len(job.runs) for job in results if job.kind == "runs") + trials
    return data


def worst_constraints(results, cgrid, output):
    """Every constraint table of one cell at one corner from the results of its constraint jobs, each point
    from its worst side state, ordered by pin, timing type and table."""
    tables_by_check = {}
    for job, result in results.items():
        if job.kind != "constraint":
            continue
        for position, (check, index) in enumerate(job.checks):
            tables_by_check.setdefault(check, []).append((index, job, result["tables"][position]))
    constraints = []
    for check, entries in tables_by_check.items():
        entries.sort(key=lambda entry: entry[0])
        points = constraint_points(check, cgrid)
        worst_values = {}
        for point in points:
            index = search.worst([(entry[0], entry[2]["values"][point]) for entry in entries])
            worst_values[point] = next(entry[2]["values"][point] for entry in entries if entry[0] == index)
        if check.pulse:
            values = [worst_values[point] for point in points]
        else:
            rows = sorted({point[0] for point in points})
            columns = sorted({point[1] for point in points})
            values = [[worst_values[(row, column)] for column in columns] for row in rows]
        constraints.append({
            "pin": check.pin, "related": check.related, "timing_type": check.timing_type, "table": check.table,
            "moves": check.moves, "values": values,
            "states": [dict(entry[1].starts[0].inputs + ((output, entry[1].starts[0].net_levels[output]),))
                       for entry in entries],
            "per_state": [[entry[2]["values"][point] for point in points] for entry in entries],
            "raised_at_largest_load": sorted({tuple(point) for entry in entries
                                              for point in entry[2]["raised"]})})
    constraints.sort(key=lambda item: (item["pin"], item["timing_type"], item["table"]))
    return constraints
