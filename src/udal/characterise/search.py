# Bisection of a constraint and the pick of the worst side state

import math

# Constraints are searched to this resolution, in ns
RESOLUTION_NS = 0.001
# First step away from the start point, in ns; doubled until the outcome changes
FIRST_STEP_NS = 0.008
# Trials allowed in one search, counted; a search that needs more is undecided
MOST_TRIALS = 40


class SearchError(Exception):
    pass


def bisect(start, lower, upper, step=FIRST_STEP_NS, resolution=RESOLUTION_NS, most=MOST_TRIALS, floor=False):
    """Least value in [lower, upper] at which the cell works, where larger values work.

    A generator: it yields each trial value and is sent True where the cell works there and False where it
    is disturbed. It returns the smallest working value found, within resolution above the least. A search
    that works at its lower limit, fails at its upper limit, is sent anything but a bool, or runs past its
    count of trials raises SearchError, so it never gives a number it has not bracketed. With floor, a
    lower limit that is itself a value the cell may be given (a width or setup found before) is returned
    where the cell works there."""
    if not lower < upper:
        raise SearchError(f"search range [{lower:g}, {upper:g}] ns is empty")
    if not (math.isfinite(start) and step > 0 and resolution > 0):
        raise SearchError(f"search from {start!r} with step {step!r} and resolution {resolution!r} cannot run")
    trials = 0

    def judge(value):
        nonlocal trials
        trials += 1
        if trials > most:
            raise SearchError(f"undecided after {most} trials, last at {value * 1000:.1f} ps")
        outcome = yield value
        if not isinstance(outcome, bool):
            raise SearchError(f"the trial at {value * 1000:.1f} ps was neither working nor disturbed ({outcome!r})")
        return outcome

    value = min(max(start, lower), upper)
    works = yield from judge(value)
    # Walk away from the start with a doubling step until the outcome changes
    if works:
        high = value
        low = None
        while low is None:
            if high <= lower:
                if floor:
                    return lower
                raise SearchError(f"the cell still works at the lower limit {lower * 1000:.1f} ps")
            trial = max(lower, high - step)
            if (yield from judge(trial)):
                high = trial
                step *= 2
            else:
                low = trial
    else:
        low = value
        high = None
        while high is None:
            if low >= upper:
                raise SearchError(f"the cell is still disturbed at the upper limit {upper * 1000:.1f} ps")
            trial = min(upper, low + step)
            if (yield from judge(trial)):
                high = trial
            else:
                low = trial
                step *= 2
    # Halve the bracket until it is within the resolution
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if (yield from judge(middle)):
            high = middle
        else:
            low = middle
    return high


def run_search(search, oracle):
    """Drive one search with a function from trial value to outcome; returns the search's result."""
    try:
        value = next(search)
        while True:
            value = search.send(oracle(value))
    except StopIteration as stop:
        return stop.value


def worst(values):
    """Index of the largest constraint from a list of (state index, value) pairs; ties keep the first.

    The largest setup, hold, recovery, removal or pulse width is the one every side state meets."""
    if not values:
        raise SearchError("no constraint values to pick the worst from")
    best = None
    for index, value in values:
        if value is None or not math.isfinite(value):
            raise SearchError(f"side state {index} has no constraint value")
        if best is None or value > best[1]:
            best = (index, value)
    return best[0]


def chained(chains, oracle_many):
    """Drive chains of searches together. Each chain is a generator that yields (point, search) and is sent
    each search's result, so that it can start the next search from it; it returns its values.

    oracle_many maps a list of (chain key, point, value) to a list of outcomes; each round asks it once for
    the trial of every search still open. Returns each chain's value by key."""
    results = {}
    active = {}

    def advance(key, sent):
        try:
            point, search = chains[key].send(sent)
        except StopIteration as stop:
            results[key] = stop.value
            return
        active[key] = [point, search, next(search)]

    for key in list(chains):
        advance(key, None)
    while active:
        keys = list(active)
        outcomes = oracle_many([(key, active[key][0], active[key][2]) for key in keys])
        if len(outcomes) != len(keys):
            raise SearchError(f"{len(outcomes)} outcomes for {len(keys)} trials")
        for key, outcome in zip(keys, outcomes):
            try:
                active[key][2] = active[key][1].send(outcome)
            except StopIteration as stop:
                del active[key]
                advance(key, stop.value)
    return results


def predicted(point, values, first):
    """The start of a search at a grid point: its left neighbour moved as the row above moves there, or
    along the line of the two points before it where there is no row above; first where nothing is known."""
    if len(point) == 1:
        row = point[0]
        if row >= 2:
            return 2 * values[(row - 1,)] - values[(row - 2,)]
        return values[(row - 1,)] if row == 1 else first
    row, column = point
    if row and column:
        return values[(row, column - 1)] + values[(row - 1, column)] - values[(row - 1, column - 1)]
    if column:
        return 2 * values[(0, column - 1)] - values[(0, column - 2)] if column >= 2 else values[(0, 0)]
    if row:
        return 2 * values[(row - 1, 0)] - values[(row - 2, 0)] if row >= 2 else values[(0, 0)]
    return first


def table_chain(points, first, searching):
    """A chain over the grid points in row order, each search started from its neighbours' results."""
    values = {}
    for point in points:
        values[point] = yield point, searching(point, predicted(point, values, first))
    return values
