# Transient runs of a flop: decks that start from a stored state, their measures and their judgement

from dataclasses import dataclass, field

from .deck import parse as deck_parse
from .deck import cell_lines, ramp_of
from .deck import DeckError, SETTLED_FRACTION, TAU_BASE_NS, TAU_PER_PF_NS, load_name, source, SUPPLY, INSTANCE
from .flop import stage_nets

# Time before the first edge of a run, in ns
LEAD_NS = 0.1
# Time an output is given after an edge before the next: a guess of the clock-to-output delay at the slow
# corner, plus five output time constants; each window's end is checked to be settled
DELAY_GUESS_NS = 1.0
SETTLE_TAUS = 5
# Largest time step of the delay runs, as a share of a low guess of the output slew, and its bounds in ns
SLEW_BASE_NS = 0.015
SLEW_PER_PF_NS = 4.0
SLEW_PER_RAMP = 0.015
STEP_SHARE = 0.5
SMALLEST_STEP_NS = 0.0005
LARGEST_STEP_NS = 0.1
# Largest time step of the constraint runs, in ns
CONSTRAINT_STEP_NS = 0.025

# The criteria of the constraints: an output that must move does so no later than (1 + PUSH_OUT) times its
# delay with the other edge far away, once, and ends at its new rail; an output that must stand never leaves
# its rail by more than GLITCH of the supply. Both end within END_FRACTION of the supply of a rail.
PUSH_OUT = 0.10
GLITCH = 0.10
END_FRACTION = 0.10
# A cell has decided where every stage net ends within this share of the supply of a rail. One still
# resolving at the end of a trial may yet move its output after the watch, so it counts as disturbed.
DECIDED_FRACTION = 0.10
# Time the output is watched after the deciding edge, beyond the pushed-out delay, as a share of the
# reference delay and at least this many ns, and at least the output's settling time at its load
TAIL_SHARE = 1.0
TAIL_NS = 0.3
# A stored state is taken from a DC operating point with every stage net set near its level; each run
# checks the nets at this time, before any edge, within this share of the supply
CHECK_NS = 0.001
CHECK_FRACTION = 0.10

# Delay runs integrate with Gear's method and a tight truncation error; constraint runs, which only judge
# whether the output moved in time, keep ngspice's default integration, which takes 40% fewer steps
DELAY_OPTIONS = ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
CONSTRAINT_OPTIONS = ".option klu"


def settle_ns(load):
    return DELAY_GUESS_NS + output_settle_ns(load)


def output_settle_ns(load):
    return SETTLE_TAUS * (TAU_BASE_NS + TAU_PER_PF_NS * load)


def watch_ns(reference, load):
    """Time a constraint trial watches the output after its deciding edge, given the reference delay."""
    return (1 + PUSH_OUT) * reference + max(TAIL_NS, TAIL_SHARE * reference, output_settle_ns(load))


def delay_step(load, ramp):
    guess = SLEW_BASE_NS + SLEW_PER_PF_NS * load + SLEW_PER_RAMP * ramp
    return min(LARGEST_STEP_NS, max(SMALLEST_STEP_NS, STEP_SHARE * guess))


@dataclass(frozen=True)
class Edge:
    """A pin's move to level with its 50% point at time, in ns; a pulse of width below the ramp is a
    triangle whose 50% points are still time and time + width."""
    pin: str
    time: float
    level: int
    ramp: float


@dataclass(frozen=True)
class Window:
    name: str
    start: float
    end: float
    pin: str
    switch: float


@dataclass(frozen=True)
class Run:
    """One transient from a stored state: edges, the output load in pF, its end and largest step in ns,
    energy windows, the edge that the output's crossing is timed from, how many crossings of the output are
    measured, and the time from which its highest and lowest levels are."""
    edges: tuple
    load: float
    end: float
    step: float
    windows: tuple = ()
    timed_from: float = None
    slew: str = None
    label: str = ""
    loaded: str = None
    crossings: int = 2
    quiet_from: float = 0.0

    def watched(self, cell):
        """The output that carries the load and is measured: the first, unless the run names another."""
        return self.loaded or cell.outputs[0]


@dataclass(frozen=True)
class Start:
    """The stored state a deck starts from: every input's level and every stage net's level."""
    inputs: tuple
    nets: tuple

    @property
    def levels(self):
        return dict(self.inputs)

    @property
    def net_levels(self):
        return dict(self.nets)


def start_of(cell, values):
    return Start(tuple((pin, values[pin]) for pin in cell.inputs),
                 tuple((net, values[net]) for net in stage_nets(cell)))


def pwl(pin, start_level, edges, vdd):
    """PWL points of one pin: its start level, then each edge in time order. Where the next edge comes
    sooner than the two ramps allow, they meet short of the rail, so a train of narrow pulses is a
    sawtooth through every 50% point."""
    points = [(0.0, start_level)]
    level = start_level
    at_rail = True
    mine = sorted((edge for edge in edges if edge.pin == pin), key=lambda edge: edge.time)
    for position, edge in enumerate(mine):
        if edge.level == level:
            raise DeckError(f"{pin} is already at {level} before its edge at {edge.time:.4f} ns")
        if at_rail:
            begin = edge.time - edge.ramp / 2
            if begin <= points[-1][0]:
                raise DeckError(f"{pin}'s edge at {edge.time:.4f} ns starts before the previous one ends")
            points.append((begin, level))
        following = mine[position + 1] if position + 1 < len(mine) else None
        if following is not None and following.time - edge.time < edge.ramp / 2 + following.ramp / 2:
            # Turn where this ramp meets the next one
            width = following.time - edge.time
            if width <= 0 or following.ramp != edge.ramp:
                raise DeckError(f"{pin} has edges {width * 1000:.2f} ps apart with unequal ramps")
            peak = 0.5 + width / (2 * edge.ramp)
            points.append((edge.time + width / 2, level + (edge.level - level) * peak))
            at_rail = False
        else:
            points.append((edge.time + edge.ramp / 2, edge.level))
            at_rail = True
        level = edge.level
    return " ".join(f"{time:.7g}n {vdd * value:.6g}" for time, value in points)


def header(cell, ports, corner, netlist, library, start, options=DELAY_OPTIONS):
    lines = cell_lines(cell, ports, corner, netlist, library, "clocked characterisation")
    levels = start.levels
    lines.extend(f"{source(pin)} {pin} 0 PWL(0 {corner.vdd * levels[pin]:g})" for pin in cell.inputs)
    lines.extend(f"{load_name(output)} {output} 0 1f" for output in cell.outputs)
    nets = [f"v({node(cell, net)})={corner.vdd * level:g}" for net, level in start.nets]
    if nets:
        lines.append(".nodeset " + " ".join(nets))
    lines.append(options)
    return lines


def node(cell, net):
    """The simulator's name of a stage net: ports by name, the rest inside the instance."""
    name = net.lower()
    return name if net in cell.outputs or net in cell.inputs else f"{INSTANCE.lower()}.{name}"


def measures(cell, run, output, vdd, grid):
    mid = vdd * grid.thresholds["output_threshold_pct_rise"] / 100
    low = vdd * grid.thresholds["slew_lower_threshold_pct_rise"] / 100
    high = vdd * grid.thresholds["slew_upper_threshold_pct_rise"] / 100
    name = output.lower()
    last = run.end - run.step / 10
    lines = [f"meas tran k_{net.lower()} find v({node(cell, net)}) at={CHECK_NS:.6g}n" for net in stage_nets(cell)]
    lines += [f"meas tran o_t{number} when v({name})={mid:.6g} cross={number}"
              for number in range(1, max(2, run.crossings) + 1)]
    since = f"{run.quiet_from:.7g}n" if run.quiet_from else "0"
    lines += [f"meas tran qmax max v({name}) from={since} to={last:.7g}n",
              f"meas tran qmin min v({name}) from={since} to={last:.7g}n",
              f"meas tran qend find v({name}) at={last:.7g}n"]
    lines += [f"meas tran z_{net.lower()} find v({node(cell, net)}) at={last:.7g}n" for net in stage_nets(cell)]
    if run.slew:
        first, second = (low, high) if run.slew == "rise" else (high, low)
        lines.append(f"meas tran o_s trig v({name}) val={first:.6g} {run.slew}=1 "
                     f"targ v({name}) val={second:.6g} {run.slew}=1")
    for window in run.windows:
        lines.append(f"meas tran e_{window.name} integ i({SUPPLY}) from={window.start:.7g}n to={window.end:.7g}n")
        lines.append(f"meas tran c_{window.name} integ i({source(window.pin)}) from={window.start:.7g}n "
                     f"to={window.end:.7g}n")
        at = min(window.end, last)
        lines.append(f"meas tran v_{window.name} find v({name}) at={at:.7g}n")
    return lines


def deck(cell, ports, corner, grid, netlist, library, start, runs, options=DELAY_OPTIONS):
    """One deck: every run starts from the stored state by a DC operating point with nodesets."""
    lines = header(cell, ports, corner, netlist, library, start, options)
    lines += ["", ".control", "set noaskquit"]
    levels = start.levels
    for index, run in enumerate(runs):
        lines.append(f"echo run {index}")
        for pin in cell.inputs:
            lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(pin, levels[pin], run.edges, corner.vdd)} ]")
        output = run.watched(cell)
        lines.append(f"alter {load_name(output)} = {run.load:g}p")
        if len(cell.outputs) > 1:
            lines.extend(f"alter {load_name(other)} = {grid.loads[0]:g}p" for other in cell.outputs if other != output)
        lines.append(f"tran {run.step:.4g}n {run.end:.7g}n 0 {run.step:.4g}n")
        lines.extend(measures(cell, run, output, corner.vdd, grid))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, ports, corner, netlist, library, start):
    lines = header(cell, ports, corner, netlist, library, start)
    lines += ["", ".control", "set noaskquit", "op", "echo run 0", f"print i({SUPPLY})"]
    lines += [f"print v({node(cell, net)})" for net in stage_nets(cell)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, count):
    return deck_parse(text, count, optional=True)


def need(values, key, where):
    if key not in values:
        raise DeckError(f"{where}: {key} not measured")
    return values[key]


def check_start(cell, start, values, vdd, where):
    """Every stage net starts at its stored level."""
    for net, level in start.nets:
        measured = need(values, f"k_{net.lower()}", where)
        if abs(measured - vdd * level) > CHECK_FRACTION * vdd:
            raise DeckError(f"{where}: {net} starts at {measured:.3f} V, not at the stored {vdd * level:g} V")


@dataclass
class Outcome:
    """What the output did in one run, times in ns."""
    first: float
    second: float
    highest: float
    lowest: float
    end: float
    slew: float = None
    times: tuple = ()
    energies: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)
    window_ends: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)


def outcome(cell, start, run, values, vdd, where):
    check_start(cell, start, values, vdd, where)
    found = Outcome(
        first=None if values.get("o_t1") is None else values["o_t1"] * 1e9,
        second=None if values.get("o_t2") is None else values["o_t2"] * 1e9,
        highest=need(values, "qmax", where), lowest=need(values, "qmin", where), end=need(values, "qend", where))
    names = [f"o_t{number}" for number in range(1, max(2, run.crossings) + 1)]
    if any(name not in values for name in names):
        raise DeckError(f"{where}: the output crossings were not measured")
    found.times = tuple(None if values[name] is None else values[name] * 1e9 for name in names)
    if run.slew:
        if "o_s" not in values:
            raise DeckError(f"{where}: the output slew was not measured")
        found.slew = None if values["o_s"] is None else values["o_s"] * 1e9
    for window in run.windows:
        found.energies[window.name] = -vdd * need(values, f"e_{window.name}", where)
        found.charges[window.name] = need(values, f"c_{window.name}", where)
        found.window_ends[window.name] = need(values, f"v_{window.name}", where)
    for net, _ in start.nets:
        found.ends[net] = need(values, f"z_{net.lower()}", where)
    return found


def moved(found, timed_from, stored_output, vdd, limit=None):
    """The delay of one clean move of the output away from stored_output after timed_from, or None.

    Clean: one crossing, after timed_from, within limit where one is given, and the output ends within
    END_FRACTION of the other rail."""
    if found.first is None or found.second is not None or found.first < timed_from:
        return None
    delay = found.first - timed_from
    if limit is not None and delay > limit:
        return None
    target = vdd * (1 - stored_output)
    if abs(found.end - target) > END_FRACTION * vdd:
        return None
    return delay


def stood(found, stored_output, vdd):
    """The output never left its rail by more than GLITCH of the supply and ends there."""
    rail = vdd * stored_output
    deviation = max(abs(found.highest - rail), abs(found.lowest - rail))
    return found.first is None and deviation <= GLITCH * vdd and abs(found.end - rail) <= END_FRACTION * vdd


def undecided(found, vdd):
    """The stage nets that end farther than DECIDED_FRACTION of the supply from both rails, by name."""
    if not found.ends:
        raise DeckError("no stage net was measured at the end of the run")
    return {net: value for net, value in found.ends.items()
            if min(abs(value), abs(value - vdd)) > DECIDED_FRACTION * vdd}


def settled_at(found, window, level, vdd, where):
    value = found.window_ends[window]
    if abs(value - vdd * level) > SETTLED_FRACTION * vdd:
        raise DeckError(f"{where}: the output ends window {window} at {value:.3f} V, not settled at {vdd * level:g} V")
