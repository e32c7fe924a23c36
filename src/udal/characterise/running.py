# Setup of a toggle flop's data pin against a clock that runs at its Liberty widths

import math
from dataclasses import dataclass, replace

from . import clocked, search, train
from .clocked import Edge, Run
from .deck import ramp_of

# Clock high pulses at the Liberty widths before the rise that the data is set up for
LEAD_PULSES = 1
# Rises from the set-up one on: where the data moves the flop it must move at each of them, and where the
# data holds it, at none
MOVING_RISES = 3
STANDING_RISES = 2
# The clock's low phase before the set-up rise: its Liberty width; as long as the setup, so that the data
# moves as the clock falls; and so long that the data moves train.REFERENCE_NS after the clock's fall ends
ALIGNMENTS = ("least", "together", "long")
# The least setup that works, with a single edge or a running clock, is a cliff: a little less and the
# flop makes a full wrong move, and a clock slower than the one searched can tip it. The Liberty value is
# this share of the clock period at its Liberty widths above it.
MARGIN = 0.02


class RunningError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One point of a setup table: the data and clock slews, the clock's Liberty widths at its slew, the
    single-edge setup that the search starts from, the hold of the same data edge, and the reference delay
    of each move of the output in a train of long phases, all in ns."""
    pin_slew: float
    clock_slew: float
    high: float
    low: float
    single: float
    hold: float
    references: tuple


def low_before(alignment, setup, point, grid):
    if alignment == "least":
        return point.low
    if alignment == "together":
        return setup
    if alignment == "long":
        return setup + ramp_of(point.pin_slew, grid) / 2 + ramp_of(point.clock_slew, grid) / 2 + train.REFERENCE_NS
    raise RunningError(f"unknown alignment {alignment}")


def applies(alignment, setup, point):
    """Whether the alignment is a clock that the Liberty allows, with the data moving after the rise before
    the set-up one and its hold: the least low phase only where the data then moves after that rise's hold,
    and the low phase as long as the setup only where that is longer than the least."""
    if alignment == "least":
        return setup <= point.high + point.low - max(0.0, point.hold)
    if alignment == "together":
        return setup > point.low
    return True


def running_run(clock, pin, level, moves, setup, point, alignment, grid, load, wait, counted):
    """From the clock low, LEAD_PULSES clock high pulses at the point's widths, the low phase of the
    alignment, and counted rises at the widths; pin moves to level setup before the first of those, the rise
    that the output is timed from. The run lasts wait beyond the last fall. Where the data holds the flop
    (moves false) the output's excursion is measured from the timed rise on."""
    ramp_pin, ramp_clock = ramp_of(point.pin_slew, grid), ramp_of(point.clock_slew, grid)
    before = low_before(alignment, setup, point, grid)
    span = (LEAD_PULSES - 1) * (point.high + point.low) + point.high + before
    start = clocked.LEAD_NS + max(ramp_clock / 2, ramp_pin / 2 + setup - span)
    rises = [start + number * (point.high + point.low) for number in range(LEAD_PULSES)]
    timed = rises[-1] + point.high + before
    rises += [timed + number * (point.high + point.low) for number in range(counted)]
    edges = []
    for rise in rises:
        edges += [Edge(clock, rise, 1, ramp_clock), Edge(clock, rise + point.high, 0, ramp_clock)]
    edges.append(Edge(pin, timed - setup, level, ramp_pin))
    # End on a whole number of steps: ngspice can stop a few steps short of an end just off that grid with
    # "timestep too small"
    end = math.ceil((rises[-1] + point.high + ramp_clock / 2 + wait) / clocked.CONSTRAINT_STEP_NS - 1e-9) * \
        clocked.CONSTRAINT_STEP_NS
    crossings = (counted if moves else LEAD_PULSES) + 1
    return Run(tuple(edges), load, end, clocked.CONSTRAINT_STEP_NS, timed_from=timed, crossings=crossings,
               quiet_from=0.0 if moves else timed)


def lead_rises(run):
    """The clock's rises before the timed one."""
    clock = {edge.pin for edge in run.edges if edge.level == 1 and edge.time == run.timed_from}
    if len(clock) != 1:
        raise RunningError(f"{len(clock)} pins rise at the timed rise, {run.timed_from:.4f} ns")
    return [edge.time for edge in run.edges if edge.pin in clock and edge.level == 1 and edge.time < run.timed_from]


def held(found, run, stored_output, vdd):
    """Whether the output moved once after each lead rise, before the next rise, and then stood: no more
    crossings, and from the timed rise on never farther than GLITCH of the supply from the rail of the
    stored bit after the lead moves, where it ends."""
    leads = lead_rises(run)
    times = found.times
    if len(times) <= len(leads) or times[len(leads)] is not None:
        return False
    following = leads[1:] + [run.timed_from]
    for rise, after, time in zip(leads, following, times):
        if time is None or not rise < time < after:
            return False
    rail = vdd * (stored_output ^ (len(leads) % 2))
    deviation = max(abs(found.highest - rail), abs(found.lowest - rail))
    return deviation <= clocked.GLITCH * vdd and abs(found.end - rail) <= clocked.END_FRACTION * vdd


class RunningSearch:
    """The least setup of a toggle flop's data pin at each point of a setup table, where the clock runs at
    its Liberty widths: LEAD_PULSES pulses, a low phase of each alignment that the Liberty allows, and the
    set-up rise and those after it.

    points maps each (row, column) of the table to its Point; the pin moves to level, which moves the flop
    at every rise (moves) or holds it. ends maps the parity of the number of moves to the stage-net levels
    that the flop must end in. simulated maps a list of runs to their outcomes, one deck a call. At the
    smallest load of the delay index every move must come within (1 + PUSH_OUT) times its reference delay,
    or the output must stand; every value is then tried at the largest load, where only the state that runs
    of two lengths leave is judged, and a value that fails there is searched again from itself and the
    larger kept, as for the constraints. There the stage nets other than the outputs are judged, a short time
    after the last fall: the outputs are outside the storage loop and take far longer to settle than the
    state that they show."""

    def __init__(self, clock, pin, level, moves, points, grid, stored_output, ends, vdd, simulated, where,
                 outputs=()):
        self.clock = clock
        self.outputs = set(outputs)
        self.pin = pin
        self.level = level
        self.moves = moves
        self.points = points
        self.grid = grid
        self.stored_output = stored_output
        self.ends = ends
        self.vdd = vdd
        self.simulated = simulated
        self.where = where
        self.trials = 0
        self.decks = 0
        self.confirmations = 0

    @property
    def counted(self):
        return MOVING_RISES if self.moves else STANDING_RISES

    def parity(self, counted):
        return counted % 2 if self.moves else LEAD_PULSES % 2

    def failure(self, key, load, text):
        point = self.points[key]
        return (f"setup of {self.pin} to {self.level} at point {key} ({self.pin} slew {point.pin_slew:g} ns, "
                f"{self.clock} slew {point.clock_slew:g} ns, {self.clock} high {point.high * 1000:.1f} ps and low "
                f"{point.low * 1000:.1f} ps), load {load:g} pF: {text}")

    def account(self, run, result):
        """What the output and the cell did in a run, for a message."""
        crossings = [f"{time - run.timed_from:.4f} ns" for time in result.times if time is not None]
        moved = "crosses half supply at " + ", ".join(crossings) if crossings else "never crosses half supply"
        text = f"from the set-up rise the output {moved}, and ends at {result.end:.3f} V"
        counted = len(train.rises_of(run))
        wrong = train.ended(result, self.ends[self.parity(counted)], self.vdd)
        if wrong:
            text += ", and " + ", ".join(f"{net} ends at {value:.3f} V" for net, value in wrong.items())
        return text

    def judged(self, load, trials):
        """Each (key, setup) trial at load in one deck, with the first run and outcome that fails (or the
        last) and whether the flop works in every alignment that applies."""
        small = load == self.grid.loads[0]
        counts = (self.counted,) if small else (self.counted, self.counted - 1)
        items = []
        for number, (key, setup) in enumerate(trials):
            point = self.points[key]
            wait = clocked.watch_ns(point.references[-1], load) if small and self.moves else \
                clocked.settle_ns(self.grid.loads[0]) + (0.0 if small else train.REFERENCE_NS)
            for alignment in ALIGNMENTS:
                if not applies(alignment, setup, point):
                    continue
                for counted in counts:
                    run = running_run(self.clock, self.pin, self.level, self.moves, setup, point, alignment,
                                      self.grid, load, wait, counted)
                    items.append((number, counted, replace(run, label=(
                        f"{self.pin} to {self.level} {setup * 1000:.1f} ps before rise {LEAD_PULSES + 1}, low "
                        f"phase {alignment}, {counted} rises from it, at {key}, {load:g} pF"))))
        runs = [run for _, _, run in items]
        self.trials += len(runs)
        self.decks += 1
        if not small:
            self.confirmations += len(runs)
        found = self.simulated(runs)
        if len(found) != len(runs):
            raise RunningError(f"{self.where}: {len(found)} outcomes for {len(runs)} runs")
        records = [None] * len(trials)
        lasts = [None] * len(trials)
        for (number, counted, run), result in zip(items, found):
            point = self.points[trials[number][0]]
            nets = self.ends[self.parity(counted)]
            if not small:
                nets = tuple((net, level) for net, level in nets if net not in self.outputs)
            works = not train.ended(result, nets, self.vdd)
            if small and self.moves:
                limits = [(1 + clocked.PUSH_OUT) * delay for delay in point.references[:counted]]
                works = works and train.toggled(result, run, self.stored_output, self.vdd, limits) is not None
            elif small:
                works = works and held(result, run, self.stored_output, self.vdd)
            lasts[number] = (run, result)
            if not works and records[number] is None:
                records[number] = (run, result)
        if any(last is None for last in lasts):
            raise RunningError(f"{self.where}: a trial with no alignment that applies")
        return [(*(records[number] or lasts[number]), records[number] is None) for number in range(len(trials))]

    def upper(self, key, lower):
        point = self.points[key]
        return lower + train.SPAN_NS + ramp_of(point.pin_slew, self.grid) + ramp_of(point.clock_slew, self.grid)

    def oracle(self, load):
        def judge(trials):
            return [works for _, _, works in self.judged(load, [(point, value) for _, point, value in trials])]
        return judge

    def searched(self):
        """Search every point at the smallest load, the columns side by side and each column's rows in
        order, each row from its single-edge value raised as the row before it was raised."""
        def chain(column):
            found = {}
            raised = 0.0
            for key in sorted(key for key in self.points if key[1] == column):
                lower = self.points[key].single
                found[key] = yield key, search.bisect(lower + raised, lower, self.upper(key, lower), floor=True)
                raised = found[key] - lower
            return found

        chains = {column: chain(column) for column in sorted({key[1] for key in self.points})}
        try:
            by_column = search.chained(chains, self.oracle(self.grid.loads[0]))
        except search.SearchError as error:
            raise RunningError(f"{self.where}, running clock at {self.grid.loads[0]:g} pF: {error}") from error
        return {key: value for found in by_column.values() for key, value in found.items()}

    def searched_again(self, load, values):
        """Search each of these points again at load from its value upwards, all side by side."""
        def chain(key, lower):
            return (yield key, search.bisect(lower, lower, self.upper(key, lower), floor=True))

        try:
            return search.chained({key: chain(key, value) for key, value in values.items()}, self.oracle(load))
        except search.SearchError as error:
            raise RunningError(f"{self.where}, running clock at {load:g} pF: {error}") from error

    def run(self):
        small, large = self.grid.loads[0], self.grid.loads[-1]
        for key, point in self.points.items():
            if len(point.references) < MOVING_RISES:
                raise RunningError(f"{self.where}: point {key} has {len(point.references)} reference delays, "
                                   f"not {MOVING_RISES}")
        values = self.searched()

        # Try every value at the largest load, and search those that fail there again from themselves
        trials = list(values.items())
        failing = [key for (key, _), (_, _, works) in zip(trials, self.judged(large, trials)) if not works]
        raised = self.searched_again(large, {key: values[key] for key in failing}) if failing else {}
        values.update(raised)
        if raised:
            again = [(key, values[key]) for key in failing]
            failures = [self.failure(key, small, f"the setup {value * 1000:.1f} ps found at {large:g} pF fails; "
                                                 f"{self.account(run, result)}")
                        for (key, value), (run, result, works) in zip(again, self.judged(small, again))
                        if not works]
            if failures:
                raise RunningError(f"{self.where}: " + "\n  ".join(failures))
        return {"values": {key: round(value, 4) for key, value in values.items()}, "raised": sorted(failing),
                "trials": self.trials, "decks": self.decks, "confirmations": self.confirmations}
