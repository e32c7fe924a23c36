# Clock trains of a toggle flop

from dataclasses import replace

from . import clocked, search
from .clocked import Edge, Run
from .deck import ramp_of

# Clock rises in each train, enough for the moves of ud_tffr_1 to reach their steady delays
RISES = 8
# A reference train holds each phase this long beyond its ramp, in ns
REFERENCE_NS = 2.0
# Widths are searched up to this far above the single-pulse high width, in ns
SPAN_NS = 3.0
# The first width tried above the single-pulse one, as a multiple of it
FIRST_SCALE = 1.1
# A train just narrower than the least that works keeps its moves within the push-out for many pulses and
# then loses one, with no warning in the delays, so where trains set a width it is raised by this share
MARGIN = 0.02


class TrainError(Exception):
    pass


def train_run(clock, high, low, slew, grid, load, wait, rises=RISES, data=None):
    """rises clock high pulses of width high with low phases of width low between them, from the clock low;
    the output is timed from the first rise, and the run lasts wait beyond the end of the last fall, so that
    the stage nets have settled after it as well.

    With data, a (pin, level) at which the pin moves the flop, the pin first leaves its level, and comes
    back to it half way through a lead high pulse of the same widths before the train, so that the latch
    takes it at the lead pulse's fall, its low phase before the first rise at the width low."""
    ramp = ramp_of(slew, grid)
    first = clocked.LEAD_NS + ramp / 2
    edges = []
    if data is not None:
        pin, level = data
        edges.append(Edge(pin, first, 1 - level, ramp))
        lead = first + ramp + REFERENCE_NS
        edges += [Edge(clock, lead, 1, ramp), Edge(pin, lead + high / 2, level, ramp),
                  Edge(clock, lead + high, 0, ramp)]
        first = lead + high + low
    for number in range(rises):
        rise = first + number * (high + low)
        edges += [Edge(clock, rise, 1, ramp), Edge(clock, rise + high, 0, ramp)]
    end = edges[-1].time + ramp / 2 + wait
    return Run(tuple(edges), load, end, clocked.CONSTRAINT_STEP_NS, timed_from=first, crossings=rises + 1)


def rises_of(run):
    """The rises of the train: those of the pin that rises at the run's timed_from, from then on."""
    clock = {edge.pin for edge in run.edges if edge.level == 1 and edge.time == run.timed_from}
    if len(clock) != 1:
        raise TrainError(f"{len(clock)} pins rise at the first rise of the train, {run.timed_from:.4f} ns")
    return [edge.time for edge in run.edges if edge.pin in clock and edge.level == 1 and edge.time >= run.timed_from]


def toggled(found, run, stored_output, vdd, limits=None):
    """The delay of each move of the output, one after every rise of the run, or None.

    Each move crosses half supply once, after its own rise and within its limit where limits are given,
    the output crosses no more, and it ends within END_FRACTION of the supply of its last move's rail."""
    rises = rises_of(run)
    times = found.times
    if len(times) <= len(rises) or times[len(rises)] is not None:
        return None
    delays = []
    for number, (rise, time) in enumerate(zip(rises, times)):
        if time is None or time < rise:
            return None
        if limits is not None and time - rise > limits[number]:
            return None
        delays.append(time - rise)
    target = vdd * (stored_output ^ (len(rises) % 2))
    if abs(found.end - target) > clocked.END_FRACTION * vdd:
        return None
    return tuple(delays)


def widened(lower, upper, guess):
    """Least width in [lower, upper] at which trains work, where wider trains work: lower itself where
    the train works there, else a bisection above it."""
    works = yield lower
    if not isinstance(works, bool):
        raise search.SearchError(f"the trial at {lower * 1000:.1f} ps was neither working nor disturbed ({works!r})")
    if works:
        return lower
    return (yield from search.bisect(max(guess, lower + search.RESOLUTION_NS), lower, upper))


def ended(found, nets, vdd):
    """The stage nets that do not end within DECIDED_FRACTION of the supply of their level in nets, by name."""
    return {net: found.ends[net] for net, level in nets
            if abs(found.ends[net] - vdd * level) > clocked.DECIDED_FRACTION * vdd}


class TrainSearch:
    """The least clock high width at each width slew at which a train of RISES pulses, with the low phase
    in the ratio of the single-pulse widths, moves a toggle flop at every rise.

    widths maps each row of the width index to its slew and single-pulse high and low widths, in ns, and
    ends maps the parity of the number of moves to the stage-net levels that the flop must end in.
    simulated maps a list of runs to their outcomes, one deck a call. The search runs at the smallest load
    of the delay index, where every move of the output must come in time. Every value is then tried at the
    largest load, where the output cannot follow a fast train and only the state that trains of RISES and
    RISES - 1 pulses leave is judged; a value that fails there is searched again from itself and the larger
    kept, as for the constraints.

    With data, a (pin, level) at which the pin moves the flop, every trial also runs the trains that start
    with the pin coming back to its level in a lead high pulse (train_run), so that the low phase before
    the first rise holds the latch's move as well; the stage nets end as in the plain trains."""

    def __init__(self, clock, widths, grid, stored_output, ends, vdd, simulated, where, data=None):
        self.clock = clock
        self.data = data
        self.widths = widths
        self.grid = grid
        self.stored_output = stored_output
        self.ends = ends
        self.vdd = vdd
        self.simulated = simulated
        self.where = where
        self.trials = 0
        self.decks = 0
        self.confirmations = 0

    def ratio(self, row):
        _, high, low = self.widths[row]
        return low / high

    def ramp(self, row):
        return ramp_of(self.widths[row][0], self.grid)

    def outcomes(self, items):
        """Run (row, high, low, load, wait, rises, data) items in one deck; returns the runs and their
        outcomes."""
        runs = [replace(train_run(self.clock, high, low, self.widths[row][0], self.grid, load, wait, rises, data),
                        label=f"{rises} rises at row {row}, high {high * 1000:.1f} ps, low {low * 1000:.1f} ps, "
                              f"{load:g} pF" + ("" if data is None else f", {data[0]} back to {data[1]} in a lead "
                                                                       f"pulse"))
                for row, high, low, load, wait, rises, data in items]
        self.trials += len(runs)
        self.decks += 1
        self.confirmations += sum(1 for item in items if item[3] != self.grid.loads[0])
        found = self.simulated(runs)
        if len(found) != len(runs):
            raise TrainError(f"{self.where}: {len(found)} outcomes for {len(runs)} runs")
        return runs, found

    def failure(self, row, load, text):
        slew, high, low = self.widths[row]
        return (f"train at width slew {slew:g} ns (single pulses {high * 1000:.1f} ps high and {low * 1000:.1f} ps "
                f"low), load {load:g} pF: {text}")

    def references(self, load):
        """Each move's delay in a train of long phases at load, by row."""
        items = []
        for row in self.widths:
            phase = REFERENCE_NS + self.ramp(row)
            items.append((row, phase, phase, load, clocked.settle_ns(load), RISES, None))
        runs, found = self.outcomes(items)
        delays = {}
        failures = []
        for (row, *_), run, result in zip(items, runs, found):
            moves = toggled(result, run, self.stored_output, self.vdd)
            if moves is None or ended(result, self.ends[RISES % 2], self.vdd):
                failures.append(self.failure(row, load, f"the flop does not move cleanly at every rise with phases "
                                             f"of {REFERENCE_NS:g} ns; {account(run, result, self.ends, self.vdd)}"))
            else:
                delays[row] = moves
        if failures:
            raise TrainError(f"{self.where}: " + "\n  ".join(failures))
        return delays

    def judged(self, delays, load, trials):
        """Each (row, high) trial at load in one deck, with its runs, outcomes and whether the flop works.

        At the smallest load it works where every move comes within (1 + PUSH_OUT) times its reference
        delay and the flop ends in its state; at a larger load where trains of RISES and RISES - 1 pulses
        both leave the flop in its state. The run and outcome given are the first that fails, or the last."""
        small = load == self.grid.loads[0]
        counts = (RISES,) if small else (RISES, RISES - 1)
        variants = (None,) if self.data is None else (None, self.data)
        kinds = [(rises, data) for rises in counts for data in variants]
        wait = (lambda row: clocked.watch_ns(delays[row][-1], load)) if small else \
            (lambda row: clocked.settle_ns(load))
        items = [(row, high, high * self.ratio(row), load, wait(row), rises, data)
                 for row, high in trials for rises, data in kinds]
        runs, found = self.outcomes(items)
        judged = []
        for number, (row, _) in enumerate(trials):
            mine = list(zip(kinds, runs[number * len(kinds):], found[number * len(kinds):]))
            record = None
            for (rises, _), run, result in mine:
                works = not ended(result, self.ends[rises % 2], self.vdd)
                if small:
                    limits = [(1 + clocked.PUSH_OUT) * delay for delay in delays[row]]
                    works = works and toggled(result, run, self.stored_output, self.vdd, limits) is not None
                if not works and record is None:
                    record = (run, result)
            run, result = record or mine[-1][1:]
            judged.append((run, result, record is None))
        return judged

    def searched(self, delays, load, starts):
        """Search each row from its (lower, guess) at load, all rows side by side."""
        def chain(row, lower, guess):
            return (yield row, widened(lower, lower + SPAN_NS + self.ramp(row), guess))

        chains = {row: chain(row, lower, guess) for row, (lower, guess) in starts.items()}
        try:
            return search.chained(chains, lambda trials: [works for _, _, works in self.judged(
                delays, load, [(row, value) for row, _, value in trials])])
        except search.SearchError as error:
            raise TrainError(f"{self.where}, trains at {load:g} pF: {error}") from error

    def run(self):
        small, large = self.grid.loads[0], self.grid.loads[-1]
        delays = self.references(small)
        values = self.searched(delays, small, {row: (high, FIRST_SCALE * high)
                                               for row, (_, high, _) in self.widths.items()})

        # Try every value at the largest load, and search those that fail there again from themselves
        trials = list(values.items())
        failing = [row for (row, _), (_, _, works) in zip(trials, self.judged(delays, large, trials)) if not works]
        raised = self.searched(delays, large, {row: (values[row], values[row]) for row in failing}) if failing else {}
        values.update(raised)
        if raised:
            again = [(row, values[row]) for row in failing]
            failures = [self.failure(row, small, f"the width {value * 1000:.1f} ps found at {large:g} pF fails; "
                                                 f"{account(run, result, self.ends, self.vdd)}")
                        for (row, value), (run, result, works) in zip(again, self.judged(delays, small, again))
                        if not works]
            if failures:
                raise TrainError(f"{self.where}: " + "\n  ".join(failures))
        return {"values": {row: round(value, 4) for row, value in values.items()}, "raised": sorted(failing),
                "references": {row: [round(delay, 6) for delay in delays[row]] for row in self.widths},
                "trials": self.trials, "decks": self.decks, "confirmations": self.confirmations}


def account(run, result, ends, vdd):
    """What the output and the cell did in a train, for a message."""
    crossings = [f"{time - run.timed_from:.4f} ns" for time in result.times if time is not None]
    moved = "crosses half supply at " + ", ".join(crossings) if crossings else "never crosses half supply"
    text = f"from the first rise the output {moved}, and ends at {result.end:.3f} V"
    wrong = ended(result, ends[len(rises_of(run)) % 2], vdd)
    if wrong:
        text += ", and " + ", ".join(f"{net} ends at {value:.3f} V" for net, value in wrong.items())
    return text
