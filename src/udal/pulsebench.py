# Minimum CLK pulse bench of ud_tffr_1

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import expression, truth
from .characterise import crosscheck, liberty_read
from .characterise.clocked import Edge, pwl
from .characterise.deck import DeckError, ramp_of
from .characterise.run import CharacteriseError, netlist_ports, workers

CELL = "ud_tffr_1"
CLOCK = "CLK"
TOGGLE = "T"
CLEAR = "RESET_B"
OUTPUT = "Q"
DELAY_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
THRESHOLDS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# Q is sampled this many times the largest CLK->Q delay plus output transition at the largest load after
# each CLK rise, and no edge starts within the guard time after a sample or after the end of an edge
SAMPLE_MARGIN = 2.0
GUARD_NS = 1.0
# RESET_B rises with its 50% point here, on an edge of this length, in ns
RELEASE_NS = 0.5
RELEASE_RAMP_NS = 0.1
STEP_NS = 0.01
# Two CLK high pulses, a plain rise and two CLK low pulses in each run
TOGGLES_PER_RUN = 5
# Back-to-back trains of CLK high pulses from a cleared flop, with the high and low widths at these multiples
# of the Liberty widths, and long trains at the Liberty widths themselves, for the steady state
TRAIN_RATIOS = ((1, 1), (1, 1.3), (1, 1.6), (1, 2), (1.3, 1), (1.6, 1), (2, 1))
TRAIN_LENGTHS = (2, 3)
LONG_TRAIN_LENGTHS = (16, 17)
# Liberty Boolean operators in the project's expression grammar
OPERATORS = {"*": "&", "+": "|"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    slew: float
    high: float
    low: float


@dataclass(frozen=True)
class Limits:
    """What the bench takes from the Liberty of one corner, times in ns and loads in pF."""
    pulses: tuple
    loads: tuple
    settle: float
    thresholds: dict
    levels: tuple


@dataclass(frozen=True)
class Sample:
    time: float
    level: int
    label: str


@dataclass(frozen=True)
class Run:
    pulse: Pulse
    ramp: float
    edges: tuple
    samples: tuple
    end: float
    train: bool = False
    toggle_start: int = 1


# Read the Liberty

def only(items, what, source):
    if len(items) != 1:
        raise BenchError(f"{source}: {len(items)} {what}, the bench needs exactly one")
    return items[0]


def pulse_tables(cell, source):
    """The CLK high (rise_constraint) and low (fall_constraint) widths of the clock's min_pulse_width group."""
    clock = cell.pins.get(CLOCK)
    if clock is None:
        raise BenchError(f"{source}: cell {cell.name} has no pin {CLOCK}")
    timing = only([timing for timing in clock.timings
                   if timing.timing_type == "min_pulse_width" and timing.related_pin == CLOCK],
                  f"min_pulse_width groups on {CLOCK}", source)
    tables = {}
    for side, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        table = getattr(timing, name)
        if table is None:
            raise BenchError(f"{source}: the min_pulse_width group of {CLOCK} has no {name} (CLK {side})")
        if table.index_2:
            raise BenchError(f"{source}: the {name} of {CLOCK}'s min_pulse_width has a second index")
        tables[side] = table
    high, low = tables["high"], tables["low"]
    if high.index_1 != low.index_1:
        raise BenchError(f"{source}: the CLK high and low width tables have different slew indices")
    pulses = []
    for slew, high_width, low_width in zip(high.index_1, high.values[0], low.values[0]):
        if slew <= 0 or high_width <= 0 or low_width <= 0:
            raise BenchError(f"{source}: CLK pulse widths {high_width:g} and {low_width:g} ns at slew {slew:g} ns "
                             f"are not all positive")
        pulses.append(Pulse(slew, high_width, low_width))
    return tuple(pulses)


def delay_timing(cell, source):
    output = cell.pins.get(OUTPUT)
    if output is None:
        raise BenchError(f"{source}: cell {cell.name} has no pin {OUTPUT}")
    return only([timing for timing in output.timings
                 if timing.timing_type == "rising_edge" and timing.related_pin == CLOCK],
                f"rising_edge groups from {CLOCK} on {OUTPUT}", source)


def load_index(timing, source):
    """The load index shared by the four CLK->Q tables."""
    indices = {}
    for pair in DELAY_TABLES:
        for name in pair:
            table = getattr(timing, name)
            if table is None or not table.index_2:
                raise BenchError(f"{source}: the {CLOCK}->{OUTPUT} {name} table has no load index")
            indices[name] = table.index_2
    first = next(iter(indices.values()))
    if any(index != first for index in indices.values()):
        raise BenchError(f"{source}: the {CLOCK}->{OUTPUT} tables disagree on the load index")
    if min(first) <= 0:
        raise BenchError(f"{source}: the load index {first} holds a load that is not positive")
    return first


def settle_time(timing, load, source):
    """SAMPLE_MARGIN times the largest delay plus transition at this load, over every slew and both edges."""
    sums = []
    for delay_name, transition_name in DELAY_TABLES:
        delay, transition = getattr(timing, delay_name), getattr(timing, transition_name)
        column = delay.index_2.index(load)
        for row in range(len(delay.index_1)):
            sums.append(delay.at(row, column) + transition.at(row, column))
    if min(sums) <= 0:
        raise BenchError(f"{source}: a {CLOCK}->{OUTPUT} delay plus transition at {load:g} pF is not positive")
    return SAMPLE_MARGIN * max(sums)


def function(text, known, source):
    try:
        return expression.parse_function(text.translate(str.maketrans(OPERATORS)), known)
    except expression.ExpressionError as error:
        raise BenchError(f"{source}: Liberty function '{text}': {error}") from error


def expected_levels(cell, count, source):
    """Q after the released clear and after each of count CLK rises with T high, from the ff group."""
    flop = cell.flop
    if flop is None or flop.clear is None:
        raise BenchError(f"{source}: cell {cell.name} has no ff group with a clear")
    if flop.clocked_on != CLOCK:
        raise BenchError(f"{source}: the ff group is clocked on {flop.clocked_on}, not {CLOCK}")
    output = cell.pins.get(OUTPUT)
    if output is None or output.function is None:
        raise BenchError(f"{source}: pin {OUTPUT} has no function")
    known = set(cell.pins) | {flop.name}
    next_state = function(flop.next_state, known, source)
    clear = function(flop.clear, known, source)
    shown = function(output.function, known, source)

    # Clear, then release and clock
    if not expression.evaluate_function(clear, {CLEAR: 0}) or expression.evaluate_function(clear, {CLEAR: 1}):
        raise BenchError(f"{source}: the clear '{flop.clear}' is not {CLEAR} low")
    state = 0
    levels = [int(expression.evaluate_function(shown, {flop.name: state}))]
    for _ in range(count):
        state = int(expression.evaluate_function(next_state, {flop.name: state, TOGGLE: 1}))
        levels.append(int(expression.evaluate_function(shown, {flop.name: state})))
    return tuple(levels)


def read_common(path, rises):
    """The cell, the slew thresholds, the largest and the smallest load, the sample delay and the levels
    after the clear and rises toggles, from the Liberty at path."""
    library = liberty_read.read(path)
    source = str(path)
    cell = library.cell
    if cell.name != CELL:
        raise BenchError(f"{source}: the cell is {cell.name}, not {CELL}")
    thresholds = {}
    for name in THRESHOLDS:
        text = library.tree.attributes.get(name)
        if text is None:
            raise BenchError(f"{source}: the library has no {name}")
        thresholds[name] = liberty_read.number(text, source, library.tree.lines[name], name)
    if not 0 <= thresholds[THRESHOLDS[0]] < thresholds[THRESHOLDS[1]] <= 100:
        raise BenchError(f"{source}: slew thresholds {thresholds} are out of order")
    timing = delay_timing(cell, source)
    index = load_index(timing, source)
    loads = (max(index), min(index))
    return cell, source, thresholds, loads, settle_time(timing, loads[0], source), \
        expected_levels(cell, rises, source)


def read_limits(path):
    rises = max(TOGGLES_PER_RUN, *TRAIN_LENGTHS, *LONG_TRAIN_LENGTHS)
    cell, source, thresholds, loads, settle, levels = read_common(path, rises)
    return Limits(pulses=pulse_tables(cell, source), loads=loads, settle=settle, thresholds=thresholds,
                  levels=levels)


# Plan the runs

@dataclass
class Grid:
    """The slew thresholds, where ramp_of looks for them."""
    thresholds: dict


def plan_run(pulse, limits):
    """Clear, release, two CLK high pulses of the Liberty width, a plain rise, and two CLK low pulses.

    Every 50% point of CLK either follows the one before by the Liberty width, or comes no sooner than
    the guard time after the sample of the rise before it and after the end of the edge before it."""
    ramp = ramp_of(pulse.slew, Grid(limits.thresholds))
    release = Edge(CLEAR, RELEASE_NS, 1, RELEASE_RAMP_NS)
    samples = [Sample(RELEASE_NS + limits.settle, limits.levels[0], "after the clear")]
    edges = []
    quiet = max(samples[0].time, RELEASE_NS + RELEASE_RAMP_NS / 2)

    def after_quiet():
        return quiet + GUARD_NS + ramp / 2

    def rise(at, label):
        nonlocal quiet
        edges.append(Edge(CLOCK, at, 1, ramp))
        sample = Sample(at + limits.settle, limits.levels[len(samples)], label)
        samples.append(sample)
        quiet = max(quiet, sample.time, at + ramp / 2)

    def fall(at):
        nonlocal quiet
        edges.append(Edge(CLOCK, at, 0, ramp))
        quiet = max(quiet, at + ramp / 2)

    # High pulses from long low times
    for count in (1, 2):
        start = after_quiet()
        rise(start, f"CLK high pulse {count}")
        fall(start + pulse.high)

    # A plain rise, then low pulses from long high times
    rise(after_quiet(), "plain CLK rise")
    for count in (1, 2):
        start = after_quiet()
        fall(start)
        rise(start + pulse.low, f"CLK low pulse {count}")
    return Run(pulse, ramp, (release,) + tuple(edges), tuple(samples), quiet + GUARD_NS)


def plan_train(pulse, high_ratio, low_ratio, count, limits):
    """Release the clear, then count CLK high pulses back to back, each high for high_ratio times the
    Liberty high width and low between them for low_ratio times the low width; Q is sampled once, one
    sample delay after the last rise."""
    ramp = ramp_of(pulse.slew, Grid(limits.thresholds))
    high, low = high_ratio * pulse.high, low_ratio * pulse.low
    release = Edge(CLEAR, RELEASE_NS, 1, RELEASE_RAMP_NS)
    start = RELEASE_NS + RELEASE_RAMP_NS / 2 + GUARD_NS + ramp / 2
    edges = []
    for number in range(count):
        rise = start + number * (high + low)
        edges += [Edge(CLOCK, rise, 1, ramp), Edge(CLOCK, rise + high, 0, ramp)]
    last = edges[-2].time
    sample = Sample(last + limits.settle, limits.levels[count],
                    f"train of {count} at {high_ratio:g} x high and {low_ratio:g} x low")
    end = max(sample.time, edges[-1].time + ramp / 2) + GUARD_NS
    return Run(Pulse(pulse.slew, high, low), ramp, (release,) + tuple(edges), (sample,), end, train=True)


def plan_runs(limits):
    """At each slew, the run of single pulses and then every train."""
    runs = []
    for pulse in limits.pulses:
        runs.append(plan_run(pulse, limits))
        runs += [plan_train(pulse, high_ratio, low_ratio, count, limits)
                 for high_ratio, low_ratio in TRAIN_RATIOS for count in TRAIN_LENGTHS]
        runs += [plan_train(pulse, 1, 1, count, limits) for count in LONG_TRAIN_LENGTHS]
    return runs


# Write the deck and read its log

def instance(name, ports, output):
    nets = {OUTPUT: output, CLOCK: "clk", TOGGLE: "t", CLEAR: "reset_b", "VDD": "vdd", "VSS": "0"}
    if sorted(ports) != sorted(nets):
        raise BenchError(f"{CELL} has the ports {ports}, the bench drives {sorted(nets)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {CELL}"


def probe(position, run_index, sample_index):
    return f"q{position}_{run_index}_{sample_index}"


def deck_text(limits, runs, ports, header, netlist, vdd, title, first=0):
    lines = [f"* {CELL} {title}", f".include {header}", f".include {netlist}", ""]
    for position, load in enumerate(limits.loads):
        lines.append(instance(f"x{position}", ports, f"q{position}"))
        lines.append(f"c{position} q{position} 0 {load:g}p")
    lines += [f"vsupply vdd 0 DC {vdd:g}", f"vt t 0 PWL({pwl(TOGGLE, runs[0].toggle_start, runs[0].edges, vdd)})",
              f"vreset_b reset_b 0 PWL({pwl(CLEAR, 0, runs[0].edges, vdd)})",
              f"vclk clk 0 PWL({pwl(CLOCK, 0, runs[0].edges, vdd)})",
              "", ".control", "set noaskquit"]
    for run_index, run in enumerate(runs, start=first):
        kind = "train" if run.train else "single pulses"
        lines.append(f"echo run {run_index}, {kind}: CLK high {run.pulse.high:.6g} ns and low {run.pulse.low:.6g} ns "
                     f"at slew {run.pulse.slew:g} ns")
        lines.append(f"alter @vt[pwl] = [ {pwl(TOGGLE, run.toggle_start, run.edges, vdd)} ]")
        lines.append(f"alter @vreset_b[pwl] = [ {pwl(CLEAR, 0, run.edges, vdd)} ]")
        lines.append(f"alter @vclk[pwl] = [ {pwl(CLOCK, 0, run.edges, vdd)} ]")
        lines.append(f"tran {STEP_NS:g}n {run.end:.7g}n 0 {STEP_NS:g}n")
        for position in range(len(limits.loads)):
            for sample_index, sample in enumerate(run.samples):
                lines.append(f"meas tran {probe(position, run_index, sample_index)} find v(q{position}) "
                             f"at={sample.time:.7g}n")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def log_values(text, limits, runs, first=0):
    try:
        values = crosscheck.log_values(text)
    except crosscheck.CrosscheckError as error:
        raise BenchError(str(error)) from error
    wanted = [probe(position, run_index, sample_index) for position in range(len(limits.loads))
              for run_index, run in enumerate(runs, start=first) for sample_index in range(len(run.samples))]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"the log lacks the measures {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


# Judge the samples

def wrong(volts, level, vdd):
    """A sample on the wrong side of half supply, or on it."""
    return volts <= vdd / 2 if level else volts >= vdd / 2


@dataclass(frozen=True)
class Outcome:
    """Samples compared, the wrong ones at the largest and at the smallest load, and the wrong ones after
    trains."""
    samples: int
    wrong: tuple
    misses: tuple
    wrong_trains: int = 0

    @property
    def wrong_samples(self):
        return sum(self.wrong)


def judge(values, limits, runs, vdd):
    counts = [0] * len(limits.loads)
    misses = []
    total = 0
    trains = 0
    for position, load in enumerate(limits.loads):
        for run_index, run in enumerate(runs):
            for sample_index, sample in enumerate(run.samples):
                volts = values[probe(position, run_index, sample_index)]
                total += 1
                if wrong(volts, sample.level, vdd):
                    counts[position] += 1
                    trains += run.train
                    misses.append(f"Q at {load:g} pF, slew {run.pulse.slew:g} ns, {sample.label}: {volts:.3f} V at "
                                  f"{sample.time:.3f} ns, expected {sample.level}")
    return Outcome(total, tuple(counts), tuple(misses), trains)


# Run

def parts(runs, count):
    """The runs cut into at most count runs of slews, each part's first run index and runs; a part holds the
    runs of whole slews, in order."""
    slews = []
    for index, run in enumerate(runs):
        if not slews or run.pulse.slew != runs[slews[-1][0]].pulse.slew:
            slews.append([])
        slews[-1].append(index)
    count = max(1, min(count, len(slews)))
    cut = [slews[number * len(slews) // count:(number + 1) * len(slews) // count] for number in range(count)]
    found = []
    for group in cut:
        indices = [index for slew in group for index in slew]
        found.append((indices[0], runs[indices[0]:indices[-1] + 1]))
    return found


def bench(liberty, header, netlist, folder, vdd, title, count=1):
    limits = read_limits(liberty)
    for pulse in limits.pulses:
        print(f"pulsebench: slew {pulse.slew:g} ns, CLK high {pulse.high:g} ns, CLK low {pulse.low:g} ns",
              flush=True)
    print(f"pulsebench: loads {limits.loads[0]:g} and {limits.loads[1]:g} pF, Q sampled {limits.settle:.3f} ns "
          f"after each CLK rise", flush=True)
    return simulate(limits, plan_runs(limits), header, netlist, folder, vdd, title, count, "pulsebench")


def simulate(limits, runs, header, netlist, folder, vdd, title, count, name):
    """Run the runs in parts of whole slews, each part's deck in a folder of its own, side by side, and
    judge their samples."""
    ports = netlist_ports(netlist, CELL)
    split = parts(runs, count)

    def simulated(number):
        first, mine = split[number]
        part = Path(folder) / f"part{number}"
        print(f"{name}: runs {first} to {first + len(mine) - 1} in {part / truth.DECK}", flush=True)
        text = deck_text(limits, mine, ports, header, netlist, vdd, f"{title}, part {number}", first)
        return log_values(truth.run_ngspice(text, part, timeout=None), limits, mine, first)

    values = {}
    with ThreadPoolExecutor(max_workers=len(split)) as pool:
        for found in pool.map(simulated, range(len(split))):
            values.update(found)
    return judge(values, limits, runs, vdd)


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    found = {name: os.environ[name] for name in ENVIRONMENT}
    try:
        vdd = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{found['SIGNOFF_VDD']}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD {vdd} is not a supply")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} {found[name]} is missing")
    return found, vdd


def main_of(name, bench, title, trains=True):
    """Run a bench of this cell at signoff's corner against the committed Liberty and print its figures."""
    try:
        found, vdd = environment()
        corner = found["SIGNOFF_CORNER"]
        liberty = Path("lib") / corner / f"{CELL}.lib"
        print(f"{name}: {CELL} at {corner} against {liberty}", flush=True)
        outcome = bench(liberty, found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"], vdd,
                        f"{title}, {corner}", workers())
    except (BenchError, liberty_read.LibertyError, truth.TruthError, DeckError, CharacteriseError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for miss in outcome.misses:
        print(f"{name}: wrong {miss}")
    largest, smallest = outcome.wrong
    print(f"samples = {outcome.samples}")
    print(f"wrong_samples = {outcome.wrong_samples}")
    print(f"wrong_samples_largest_load = {largest}")
    print(f"wrong_samples_smallest_load = {smallest}")
    if trains:
        print(f"wrong_train_samples = {outcome.wrong_trains}")
    return 0


def main():
    return main_of("pulsebench", bench, "minimum CLK pulses")


if __name__ == "__main__":
    sys.exit(main())
