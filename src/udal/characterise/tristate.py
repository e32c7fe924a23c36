# Enable and disable arcs of a three-state output

from .. import truth
from . import arcs
from .deck import DeckError, Run, START_NS, header, hold_lines, load_name, parse, source, timing

SECONDS_TO_NS = 1e9
# A disabled output does not move by itself, so the disable delay is timed with a pull of PULL_OHMS to the
# other rail on the smallest load: from the pin's midpoint until the output has moved DISABLE_FRACTION of the
# supply from where it stood. Every load of the table takes that value, and the transition table repeats the
# delay, as the kit's own Liberty does. The pull adds about a tenth of its RC time to the delay.
PULL_OHMS = 100e3
DISABLE_FRACTION = 0.1
PULL_WINDOW_NS = 2.0


class TristateError(Exception):
    pass


def acting_level(group):
    """The pin level at which the group's pin enables, or disables, its output."""
    return 1 if group.sense == arcs.POSITIVE else 0


def grid_runs(cell, grid, group):
    """(state index, runs, pulled) of every side state of a three-state group.

    An enable group runs the whole grid with the output held at the other level before the pin enables it.
    A disable group runs each slew on the smallest load with the pull."""
    found = []
    level = acting_level(group)
    for index, state in enumerate(group.states):
        if group.timing_type == arcs.ENABLE:
            driven_level = arcs.value(cell, group.output, {**state, group.input: level})
            held = ((group.output, 1 - driven_level),)
            runs = []
            for row, column in grid.points():
                loads = tuple((output, grid.loads[column] if output == group.output else grid.loads[0])
                              for output in cell.outputs)
                runs.append(Run(group.input, tuple(state.items()), grid.slews[row], loads, held=held))
            found.append((index, tuple(runs), False))
        else:
            loads = tuple((output, grid.loads[0]) for output in cell.outputs)
            found.append((index, tuple(Run(group.input, tuple(state.items()), slew, loads) for slew in grid.slews),
                          True))
    return found


def pull_deck(cell, ports, corner, grid, netlist, library, output, runs, level):
    """Each run drives the pin to level from the other one, with the output pulled to the other rail."""
    name = output.lower()
    vdd = corner.vdd
    lines = header(cell, ports, corner, netlist, library, swept=runs[0].pin)
    lines += [f"r_pull_{name} {name} p_{name} {PULL_OHMS:g}", f"v_pull_{name} p_{name} 0 DC 0"]
    lines += ["", ".control", "set noaskquit"]
    middle = vdd * grid.thresholds["input_threshold_pct_rise"] / 100
    for index, run in enumerate(runs):
        times = timing(run, grid, vdd)
        end = times["start"] + times["ramp"] + PULL_WINDOW_NS
        start_state = {**run.side, run.pin: 1 - level}
        standing = arcs.value(cell, output, start_state)
        lines.append(f"echo run {index}")
        for pin, pin_level in run.state:
            lines.append(f"alter {source(pin)} dc = {vdd * pin_level:g}")
        for loaded, load in run.loads:
            lines.append(f"alter {load_name(loaded)} = {load:g}p")
        lines.extend(hold_lines(cell, start_state, vdd, {}, {**start_state, run.pin: level}))
        first, second = vdd * (1 - level), vdd * level
        points = [(0, first), (times["start"], first), (times["start"] + times["ramp"], second)]
        pwl = " ".join(f"{time:.6g}n {volts:g}" for time, volts in points)
        lines.append(f"alter @{source(run.pin)}[pwl] = [ {pwl} ]")
        lines.append(f"alter v_pull_{name} dc = {vdd * (1 - standing):g}")
        lines.append(f"tran {times['step']:.4g}n {end:.6g}n 0 {times['step']:.4g}n")

        # Time the output's move away from where it stood at the edge
        lines.append(f"meas tran z_start find v({name}) at={START_NS:.6g}n")
        step = DISABLE_FRACTION * vdd * (1 if standing == 0 else -1)
        lines.append(f"let target = z_start + {step:g}")
        lines.append(f"meas tran d_disable trig v({run.pin.lower()}) val={middle:.6g} "
                     f"{'rise' if level else 'fall'}=1 targ v({name}) val=$&target "
                     f"{'rise' if standing == 0 else 'fall'}=1")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def disable_delays(cell, ports, corner, grid, netlist, library, job, folder):
    """The disable delay of each run of a pull job, in ns."""
    runs = list(job.runs)
    output, level = disable_output(cell, runs[0])
    text = pull_deck(cell, ports, corner, grid, netlist, library, output, runs, level)
    try:
        values = parse(truth.run_ngspice(text, folder), len(runs))
    except (truth.TruthError, DeckError) as error:
        raise TristateError(f"{job.cell} {job.corner} {job.key}: {error}") from error
    delays = []
    for index, run in enumerate(runs):
        delay = values[index].get("d_disable")
        if delay is None:
            raise TristateError(f"{job.cell} {job.corner} {job.key}: no disable delay in run {index} "
                                f"(slew {run.slew} ns)")
        delays.append(delay * SECONDS_TO_NS)
    return delays


def disable_output(cell, run):
    """The three-state output that the run's pin disables, and the pin level that does it."""
    for output in cell.outputs:
        for level in (0, 1):
            if arcs.driven(cell, output, {**run.side, run.pin: 1 - level}) and \
                    not arcs.driven(cell, output, {**run.side, run.pin: level}):
                return output, level
    raise TristateError(f"{cell.name}: {run.pin} disables no output in {run.side}")


def assemble(cell, group, grid_figures, grid):
    """Tables of a three-state group, each point from the slowest side state that makes the edge."""
    level = acting_level(group)
    tables = {}
    for edge, edge_level in (("rise", 1), ("fall", 0)):
        candidates = []
        for index, state in enumerate(group.states):
            if group.timing_type == arcs.ENABLE:
                made = arcs.value(cell, group.output, {**state, group.input: level})
            else:
                # A disable rise takes the output from 0 to high impedance, a fall from 1
                made = 1 - arcs.value(cell, group.output, {**state, group.input: 1 - level})
            if made == edge_level and index in grid_figures:
                candidates.append(index)
        if not candidates:
            continue
        if group.timing_type == arcs.ENABLE:
            tables.update(enable_tables(group, edge, level, candidates, grid_figures, grid))
        else:
            worst = [max(grid_figures[index][row] for index in candidates) for row in range(len(grid.slews))]
            delay = [[round(value, 6)] * len(grid.loads) for value in worst]
            tables[f"cell_{edge}"] = delay
            tables[f"{edge}_transition"] = [list(values) for values in delay]
    return tables


def enable_tables(group, edge, level, candidates, grid_figures, grid):
    half = "rise" if level else "fall"
    delay, slew, energy = [], [], []
    for row in range(len(grid.slews)):
        delay.append([]), slew.append([]), energy.append([])
        for column in range(len(grid.loads)):
            position = row * len(grid.loads) + column
            index = arcs.slowest([(index, grid_figures[index][position][half].delays[group.output])
                                  for index in candidates])
            figure = grid_figures[index][position][half]
            delay[-1].append(round(figure.delays[group.output], 6))
            slew[-1].append(round(figure.slews[group.output], 6))
            energy[-1].append(round(figure.internal_pj / len(figure.delays), 8))
    return {f"cell_{edge}": delay, f"{edge}_transition": slew, f"{edge}_power": energy}
