# Transient decks and their logs

import math
import re
from dataclasses import dataclass

from .. import truth
from . import arcs

# Output time constant guess for the run length, in ns and ns per pF; settling is checked after each run
TAU_BASE_NS = 0.03
TAU_PER_PF_NS = 12.0
SETTLE_TAUS = 5
SETTLE_MARGIN_NS = 0.2
START_NS = 0.02

# Bound the time step by a tenth of a low guess of the output slew, because ngspice's step control alone
# leaves 50% crossings tens of ps off; against steps of 1/200 of it, the A1 arc of ud_a2oa21oi_1 agrees to 0.5%
SLEW_BASE_NS = 0.015
SLEW_PER_PF_NS = 4.0
SLEW_PER_RAMP = 0.015
STEP_DIVISOR = 10
SMALLEST_STEP_NS = 0.0005
# Quiet runs: time after each edge, and the largest step, as no output crossing is measured
QUIET_SETTLE_NS = 5.0
QUIET_LARGEST_STEP_NS = 0.02
# An output must end each half of a run this close to its rail, as a share of VDD
SETTLED_FRACTION = 0.02

SUPPLY = "vsupply"
INSTANCE = "XCELL"
MARKER = re.compile(r"^run (\d+)$")
VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.e]+|[-+]?nan|[-+]?inf)(\s|$)")
# Measures that fail print an error; ngspice's own summary lines carry no such words
TROUBLE = re.compile(r"\b(error|fatal|aborted|iteration limit|timestep too small|singular)\b", re.IGNORECASE)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One transient: pin rises, settles, falls and settles with the side inputs held.

    A quiet run switches no output and is held long enough for a node left floating by the edge to
    start recharging through leakage, as it will between edges in use."""
    pin: str
    state: tuple
    slew: float
    loads: tuple
    quiet: bool = False
    held: tuple = ()

    @property
    def side(self):
        return dict(self.state)

    @property
    def holds(self):
        """The level each three-state output is held at while disabled, where the run sets one."""
        return dict(self.held)


def source(pin):
    return f"v_{pin.lower()}"


def load_name(output):
    return f"c_{output.lower()}"


def ramp_of(slew, grid):
    """The full-swing ramp time of a straight edge with this slew between the library's thresholds."""
    lower = grid.thresholds["slew_lower_threshold_pct_rise"] / 100
    upper = grid.thresholds["slew_upper_threshold_pct_rise"] / 100
    return slew / (upper - lower)


def timing(run, grid, vdd):
    """Ramp, step and window of each half of a run, in ns; both halves start from a DC operating point."""
    ramp = ramp_of(run.slew, grid)
    load = max(load for _, load in run.loads)
    settle = SETTLE_TAUS * (TAU_BASE_NS + TAU_PER_PF_NS * load) + SETTLE_MARGIN_NS
    step = max(SMALLEST_STEP_NS, (SLEW_BASE_NS + SLEW_PER_PF_NS * load + SLEW_PER_RAMP * ramp) / STEP_DIVISOR)
    if run.quiet:
        settle = QUIET_SETTLE_NS
        step = min(QUIET_LARGEST_STEP_NS, max(step, ramp / STEP_DIVISOR))
    return {"ramp": ramp, "step": step, "start": START_NS, "end": START_NS + ramp + settle}


def cell_lines(cell, ports, corner, netlist, library, title):
    """Title, models, the cell's netlist and instance, and its supply."""
    return [
        f"* {cell.name} {title}, {corner.name}",
        f".lib {library} {corner.model_section}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        "",
        f"{INSTANCE} {' '.join('0' if port == 'VSS' else port for port in ports)} {cell.name}",
        f"{SUPPLY} VDD 0 DC {corner.vdd:g}",
    ]


def header(cell, ports, corner, netlist, library, swept=None):
    """Deck head; the swept pin starts as a PWL source so that alter can reshape it."""
    lines = cell_lines(cell, ports, corner, netlist, library, "characterisation")
    lines.extend(f"{source(pin)} {pin} 0 PWL(0 0 1n 0)" if pin == swept else f"{source(pin)} {pin} 0 DC 0"
                 for pin in cell.inputs)
    lines.extend(f"{load_name(output)} {output} 0 1f" for output in cell.outputs)
    lines.extend(holder_lines(cell))
    return lines


# A disabled three-state output floats, so a switch holds it at a set level, as a bus would, through the
# operating point and any edge that leaves it disabled. Before an edge that enables it the switch opens this
# long before the edge begins, in ns.
HOLD_OPENS_NS = START_NS / 2
HOLD_MODEL = ".model holder sw vt=0.5 vh=0.1 ron=1 roff=1e12"


def holder_lines(cell):
    """A switch from each three-state output to a source of its held level, closed by a PWL grip."""
    lines = []
    for output in cell.outputs:
        if output in cell.three_state:
            name = output.lower()
            lines += [f"s_hold_{name} {name} h_{name} g_{name} 0 holder", f"v_hold_{name} h_{name} 0 DC 0",
                      f"v_grip_{name} g_{name} 0 PWL(0 0 1n 0)"]
    if lines:
        lines.append(HOLD_MODEL)
    return lines


def hold_lines(cell, state, vdd, held, end=None):
    """Alter lines that hold each three-state output disabled in state, up to the edge where the end state
    enables it, or leave it free where it is driven."""
    lines = []
    for output in cell.outputs:
        if output not in cell.three_state:
            continue
        name = output.lower()
        if arcs.driven(cell, output, state):
            grip = "0 0 1n 0"
        elif end is None or not arcs.driven(cell, output, end):
            grip = "0 1 1n 1"
        else:
            grip = f"0 1 {HOLD_OPENS_NS:.6g}n 1 {HOLD_OPENS_NS * 1.1:.6g}n 0"
        lines.append(f"alter v_hold_{name} dc = {vdd * arcs.start_level(cell, output, state, held.get(output)):g}")
        lines.append(f"alter @v_grip_{name}[pwl] = [ {grip} ]")
    return lines


def measures(cell, run, half, moves, times, vdd, grid):
    """Measure lines of one half of a run; moves maps each output that switches to its new level."""
    pin = run.pin.lower()
    middle = vdd * grid.thresholds["input_threshold_pct_rise"] / 100
    out_middle = vdd * grid.thresholds["output_threshold_pct_rise"] / 100
    low = vdd * grid.thresholds["slew_lower_threshold_pct_rise"] / 100
    high = vdd * grid.thresholds["slew_upper_threshold_pct_rise"] / 100
    start, end = times["start"], times["end"]
    # Read the end values just inside the run, where find can interpolate
    last = end - times["step"] / 10
    lines = []
    for output, level in moves.items():
        name = output.lower()
        out_edge = "rise" if level else "fall"
        first, second = (low, high) if level else (high, low)
        lines.append(f"meas tran d_{half}_{name} trig v({pin}) val={middle:.6g} {half}=1 "
                     f"targ v({name}) val={out_middle:.6g} {out_edge}=1")
        lines.append(f"meas tran s_{half}_{name} trig v({name}) val={first:.6g} {out_edge}=1 "
                     f"targ v({name}) val={second:.6g} {out_edge}=1")
    lines.append(f"meas tran e_{half} integ i({SUPPLY}) from={start:.6g}n to={end:.6g}n")
    lines.append(f"meas tran q_{half} integ i({source(run.pin)}) from={start:.6g}n to={end:.6g}n")
    for output in cell.outputs:
        lines.append(f"meas tran v_{half}_{output.lower()} find v({output.lower()}) at={last:.6g}n")
    return lines


def transient_deck(cell, ports, corner, grid, netlist, library, runs, moves_of):
    """A deck that loads the models once and runs every transient of the list in turn."""
    lines = header(cell, ports, corner, netlist, library, swept=runs[0].pin)
    lines += ["", ".control", "set noaskquit"]
    for index, run in enumerate(runs):
        times = timing(run, grid, corner.vdd)
        moves = moves_of(run)
        lines.append(f"echo run {index}")
        for name, level in run.state:
            lines.append(f"alter {source(name)} dc = {corner.vdd * level:g}")
        for output, load in run.loads:
            lines.append(f"alter {load_name(output)} = {load:g}p")
        for half, first, second in (("rise", 0, corner.vdd), ("fall", corner.vdd, 0)):
            points = [(0, first), (times["start"], first), (times["start"] + times["ramp"], second)]
            pwl = " ".join(f"{time:.6g}n {volts:g}" for time, volts in points)
            lines.append(f"alter @{source(run.pin)}[pwl] = [ {pwl} ]")
            lines.extend(hold_lines(cell, {**run.side, run.pin: int(first > 0)}, corner.vdd, run.holds,
                                    {**run.side, run.pin: int(second > 0)}))
            lines.append(f"tran {times['step']:.4g}n {times['end']:.6g}n 0 {times['step']:.4g}n")
            lines.extend(measures(cell, run, half, moves[half], times, corner.vdd, grid))
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, ports, corner, netlist, library, states):
    lines = header(cell, ports, corner, netlist, library)
    lines += ["", ".control", "set noaskquit"]
    for index, state in enumerate(states):
        for name, level in state.items():
            lines.append(f"alter {source(name)} dc = {corner.vdd * level:g}")
        lines.extend(hold_lines(cell, state, corner.vdd, {}))
        lines.append("op")
        lines.append(f"echo run {index}")
        lines.append(f"print i({SUPPLY})")
        for output in cell.outputs:
            lines.append(f"print v({output.lower()})")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FAILED = re.compile(r"^meas\s+tran\s+(o_[a-z0-9_]+)\s.*failed!$")
FAILED_HEAD = re.compile(r"^error:\s+measure\s+(o_[a-z0-9_]+)\s")


def normalised(line):
    """A printed line with its name made plain: v(xcell.net) as v_xcell_net, i(vsupply) as i_supply."""
    name, equals, rest = line.partition("=")
    if not equals:
        return line
    name = name.replace(f"i({SUPPLY})", "i_supply").replace("v(", "v_").replace(")", "").replace(".", "_")
    return f"{name}={rest}"


def parse(text, count, optional=False):
    """Values of each run by name; a missing run, an error or a garbled value raises.

    With optional, a measure named o_... that fails is None, as where an output never crosses."""
    results = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        lowered = line.lower()
        failed = optional and (FAILED.match(lowered) or FAILED_HEAD.match(lowered))
        if failed:
            if current is None:
                raise DeckError(f"a measure failed before the first run, log line {number}")
            results[current][failed.group(1)] = None
            continue
        if TROUBLE.search(line):
            raise DeckError(f"ngspice trouble in log line {number}: {line}")
        marker = MARKER.match(line)
        if marker:
            current = int(marker.group(1))
            if current in results or current >= count:
                raise DeckError(f"run {current} is repeated or beyond the {count} runs of the deck")
            results[current] = {}
            continue
        found = VALUE.match(normalised(lowered))
        if not found or current is None:
            continue
        try:
            number_value = float(found.group(2))
        except ValueError:
            raise DeckError(f"run {current}: '{found.group(2)}' in log line {number} is not a number") from None
        if not math.isfinite(number_value):
            raise DeckError(f"run {current}: {found.group(1)} is not finite")
        results[current][found.group(1)] = number_value
    missing = [index for index in range(count) if index not in results]
    if missing:
        raise DeckError(f"runs {missing} are missing from the log")
    return results


def run_deck(text, folder):
    return truth.run_ngspice(text, folder)
