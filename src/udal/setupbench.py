# Setup bench of ud_tffr_1: T moves once at its Liberty setup before a rise of a clock at its minimum widths

import sys
from dataclasses import dataclass

from .characterise.clocked import Edge
from .characterise.deck import ramp_of
from .pulsebench import (BenchError, CLOCK, CLEAR, GUARD_NS, Grid, Pulse, RELEASE_NS, RELEASE_RAMP_NS, TOGGLE, Run,
                         Sample, main_of, pulse_tables, read_common, simulate)

# Slews between those of the width tables, in ns, where the widths and setups are read as OpenSTA
# interpolates them
BETWEEN_SLEWS = (0.2,)
# CLK high pulses before the one whose rise T is set up for, with T still at its first level
PULSES_BEFORE = 2
# Rises from the set-up one on, counted in the rise after which each run stops: with T rising the flop
# must move at each of them, with T falling at none
RISES_AFTER_RISE = (1, 2, 3)
RISES_AFTER_FALL = (1, 2)


@dataclass(frozen=True)
class Point:
    """The CLK widths and the setups of T's rise and fall at one slew of CLK and T, in ns."""
    slew: float
    high: float
    low: float
    rise_setup: float
    fall_setup: float
    between: bool


@dataclass(frozen=True)
class Limits:
    points: tuple
    loads: tuple
    settle: float
    thresholds: dict
    levels: tuple


# Read the Liberty

def interpolated(index, values, at):
    """values over index, read at a point inside the index by straight lines between its neighbours."""
    if len(index) != len(values) or len(index) < 2:
        raise BenchError(f"an index of {len(index)} slews for {len(values)} values")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise BenchError(f"the index {list(index)} is not rising")
    if not index[0] <= at <= index[-1]:
        raise BenchError(f"{at:g} ns lies outside the index {index[0]:g} to {index[-1]:g} ns")
    if at in index:
        return values[list(index).index(at)]
    for number in range(len(index) - 1):
        low, high = index[number], index[number + 1]
        if low < at < high:
            share = (at - low) / (high - low)
            return values[number] * (1 - share) + values[number + 1] * share
    raise BenchError(f"{at:g} ns was not placed in {list(index)}")


def diagonal(table, at, what, source):
    """A two-index table at the same value of both indices, interpolated in each as OpenSTA does."""
    if not table.index_2 or table.index_1 != table.index_2:
        raise BenchError(f"{source}: the {what} table needs two equal indices, not {table.index_1} and "
                         f"{table.index_2}")
    rows = [interpolated(table.index_2, row, at) for row in table.values]
    return interpolated(table.index_1, rows, at)


def setup_tables(cell, source):
    """T's setup_rising group on CLK: its rise_constraint (T rises) and fall_constraint (T falls)."""
    pin = cell.pins.get(TOGGLE)
    if pin is None:
        raise BenchError(f"{source}: cell {cell.name} has no pin {TOGGLE}")
    groups = [timing for timing in pin.timings if timing.timing_type == "setup_rising" and timing.related_pin == CLOCK]
    if len(groups) != 1:
        raise BenchError(f"{source}: {len(groups)} setup_rising groups of {TOGGLE} on {CLOCK}, the bench needs one")
    timing = groups[0]
    for name in ("rise_constraint", "fall_constraint"):
        if getattr(timing, name) is None:
            raise BenchError(f"{source}: the setup_rising group of {TOGGLE} has no {name}")
    return timing.rise_constraint, timing.fall_constraint


def points_of(pulses, rise, fall, source):
    """The widths and setups at every slew of the width tables, and at each slew between them."""
    slews = [pulse.slew for pulse in pulses]
    for slew in slews:
        if slew not in rise.index_1:
            raise BenchError(f"{source}: the width slew {slew:g} ns is not a slew of the setup tables")
    found = []
    for slew in sorted(set(slews) | set(BETWEEN_SLEWS)):
        high = interpolated(slews, [pulse.high for pulse in pulses], slew)
        low = interpolated(slews, [pulse.low for pulse in pulses], slew)
        found.append(Point(slew, high, low, diagonal(rise, slew, "setup rise", source),
                           diagonal(fall, slew, "setup fall", source), slew not in slews))
    return tuple(found)


def read_limits(path):
    rises = PULSES_BEFORE + max(RISES_AFTER_RISE + RISES_AFTER_FALL)
    cell, source, thresholds, loads, settle, levels = read_common(path, rises)
    rise, fall = setup_tables(cell, source)
    return Limits(points=points_of(pulse_tables(cell, source), rise, fall, source), loads=loads, settle=settle,
                  thresholds=thresholds, levels=levels)


# Plan the runs

def plan_run(point, level, count, limits):
    """Release the clear with T at 1 - level, then run CLK at its Liberty widths for PULSES_BEFORE pulses and
    count more rises; T moves to level at its Liberty setup before the first of those. Q is sampled once,
    the sample time after the last rise.

    From a cleared flop, Q has moved at each rise with T high: at the rises before T's edge when T falls,
    and at the count rises from it on when T rises."""
    ramp = ramp_of(point.slew, Grid(limits.thresholds))
    setup = point.rise_setup if level else point.fall_setup
    period = point.high + point.low
    quiet = RELEASE_NS + RELEASE_RAMP_NS / 2 + GUARD_NS
    # The first rise and T's edge both begin after the quiet time
    first = max(quiet + ramp / 2, quiet + ramp / 2 + setup - PULSES_BEFORE * period)
    edges = [Edge(CLEAR, RELEASE_NS, 1, RELEASE_RAMP_NS)]
    rises = []
    for number in range(PULSES_BEFORE + count):
        rise = first + number * period
        rises.append(rise)
        edges += [Edge(CLOCK, rise, 1, ramp), Edge(CLOCK, rise + point.high, 0, ramp)]
    moved = rises[PULSES_BEFORE] - setup
    if moved <= rises[PULSES_BEFORE - 1]:
        raise BenchError(f"T's edge at {moved:.4f} ns comes before the CLK rise at {rises[PULSES_BEFORE - 1]:.4f} ns "
                         f"that is not set up for")
    edges.append(Edge(TOGGLE, moved, level, ramp))
    toggles = count if level else PULSES_BEFORE
    edge = "rises" if level else "falls"
    sample = Sample(rises[-1] + limits.settle, limits.levels[toggles],
                    f"T {edge} {setup * 1000:.1f} ps before rise {PULSES_BEFORE + 1}, {count} rises from it")
    end = max(sample.time, edges[-2].time + ramp / 2) + GUARD_NS
    return Run(Pulse(point.slew, point.high, point.low), ramp, tuple(edges), (sample,), end, train=True,
               toggle_start=1 - level)


def plan_runs(limits):
    runs = []
    for point in limits.points:
        runs += [plan_run(point, 1, count, limits) for count in RISES_AFTER_RISE]
        runs += [plan_run(point, 0, count, limits) for count in RISES_AFTER_FALL]
    return runs


# Run

def bench(liberty, header, netlist, folder, vdd, title, count=1):
    limits = read_limits(liberty)
    for point in limits.points:
        kind = "between the table slews, interpolated" if point.between else "a table slew"
        print(f"setupbench: slew {point.slew:g} ns ({kind}): CLK high {point.high * 1000:.1f} ps and low "
              f"{point.low * 1000:.1f} ps, T rise setup {point.rise_setup * 1000:.1f} ps, T fall setup "
              f"{point.fall_setup * 1000:.1f} ps", flush=True)
    print(f"setupbench: loads {limits.loads[0]:g} and {limits.loads[1]:g} pF, Q sampled {limits.settle:.3f} ns "
          f"after the last CLK rise", flush=True)
    return simulate(limits, plan_runs(limits), header, netlist, folder, vdd, title, count, "setupbench")


def main():
    return main_of("setupbench", bench, "T at its setup", trains=False)


if __name__ == "__main__":
    sys.exit(main())
