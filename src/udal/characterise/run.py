# Characterisation jobs

import json
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import expression, table, truth
from ..comparison import lef_size
from . import arcs, corners as corners_module, tristate
from .deck import DeckError, Run, leakage_deck, parse, transient_deck
from .measure import run_figures

MODEL_LIBRARY = truth.MODEL_LIBRARY
SIMULATOR = "ngspice-45"
LEAKAGE_SCALE = 1e12
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    key: str
    runs: tuple
    leakage: bool = False
    pull: bool = False


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def netlist_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"extracted netlist missing: {path} (run signoff extract first)")
    for match in SUBCKT.finditer(path.read_text()):
        if match.group(1) == cell:
            return match.group(2).split()
    raise CharacteriseError(f"{path}: no .subckt {cell}")


# Worker side

_cells = {}


def cell_of(table_path, name, described=None):
    """A cell of the table, or of the described cells that the setting carries."""
    if described and name in described:
        return described[name]
    if (table_path, name) not in _cells:
        _cells[(table_path, name)] = table.load(table_path)[name]
    return _cells[(table_path, name)]


def setting_cell(setting, name):
    return cell_of(setting["table"], name, setting.get("described"))


def moves_and_levels(cell, run):
    side = run.side
    holds = run.holds
    moves = {"rise": arcs.outputs_moving(cell, run.pin, side, 1, holds),
             "fall": arcs.outputs_moving(cell, run.pin, side, 0, holds)}
    levels = {half: {output: ending(cell, output, {**side, run.pin: 1 - level}, {**side, run.pin: level},
                                    holds.get(output))
                     for output in cell.outputs}
              for half, level in (("rise", 1), ("fall", 0))}
    return moves, levels


def ending(cell, output, start, end, held):
    """The level an output must end a half at, or None where the edge disables it and leaves it floating."""
    if arcs.driven(cell, output, start) and not arcs.driven(cell, output, end):
        return None
    return arcs.end_level(cell, output, start, end, held)


def job_folder(setting, job):
    """An empty folder of its own for one job."""
    folder = Path(setting["work"]) / job.corner / job.cell / job.key.replace(" ", "_")
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def execute(job, setting):
    """Run one job's deck in its own folder and return its figures."""
    cell = setting_cell(setting, job.cell)
    corner = corners_module.Corner(**setting["corners"][job.corner])
    grid = setting["grids"][job.corner]
    netlist = setting["netlists"][job.cell]
    ports = netlist_ports(netlist, job.cell)
    library = truth.kit_file(None, MODEL_LIBRARY)
    folder = job_folder(setting, job)
    if job.pull:
        try:
            return tristate.disable_delays(cell, ports, corner, grid, Path(netlist).resolve(), library, job, folder)
        except tristate.TristateError as error:
            raise CharacteriseError(str(error)) from error
    if job.leakage:
        text = leakage_deck(cell, ports, corner, Path(netlist).resolve(), library, [dict(state) for state in job.runs])
    else:
        text = transient_deck(cell, ports, corner, grid, Path(netlist).resolve(), library, list(job.runs),
                              lambda run: moves_and_levels(cell, run)[0])
    try:
        log = truth.run_ngspice(text, folder)
        values = parse(log, len(job.runs))
    except (truth.TruthError, DeckError) as error:
        raise CharacteriseError(f"{job.cell} {job.corner} {job.key}: {error}") from error
    if job.leakage:
        return [leakage_figure(cell, corner, dict(state), values[index], job) for index, state in enumerate(job.runs)]
    figures = []
    for index, run in enumerate(job.runs):
        moves, levels = moves_and_levels(cell, run)
        try:
            figures.append(run_figures(values[index], run, cell, grid, corner.vdd, moves, levels))
        except DeckError as error:
            raise CharacteriseError(f"{job.cell} {job.corner} {job.key}: {error}") from error
    return figures


def leakage_figure(cell, corner, state, values, job):
    if "i_supply" not in values:
        raise CharacteriseError(f"{job.cell} {job.corner}: no supply current in state {state}")
    for output in cell.outputs:
        key = f"v_{output.lower()}"
        wanted = corner.vdd * arcs.value(cell, output, state)
        if key not in values or abs(values[key] - wanted) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{job.cell} {job.corner}: {output} is not at {wanted:g} V in state {state}")
    power = -corner.vdd * values["i_supply"] * LEAKAGE_SCALE
    if power <= 0:
        raise CharacteriseError(f"{job.cell} {job.corner}: leakage {power:g} pW in state {state} is not positive")
    return power


# Lead side

def probe_points(grid):
    return list(grid.corner_points) + [grid.centre]


def group_runs(group, state, grid, points, cell, held=()):
    runs = []
    for row, column in points:
        loads = tuple((output, grid.loads[column] if output == group.output else grid.loads[0])
                      for output in cell.outputs)
        runs.append(Run(group.input, tuple(state.items()), grid.slews[row], loads, held=held))
    return runs


def edge_half(group, edge):
    """The half of a run in which the group's output makes this edge."""
    positive = group.sense == arcs.POSITIVE
    return "rise" if (edge == "rise") == positive else "fall"


class Progress:
    """Jobs done, and arcs whose every grid job is done, per cell and corner."""

    def __init__(self, totals, arcs_total):
        self.totals = totals
        self.done = {key: 0 for key in totals}
        self.arcs_total = arcs_total
        self.arcs_done = {key: 0 for key in totals}
        self.grids_left = {}

    def expect_grids(self, jobs):
        for job in jobs:
            arc = (job.cell, job.corner, job.key.split()[1])
            self.grids_left[arc] = self.grids_left.get(arc, 0) + 1

    def job_done(self, job):
        key = (job.cell, job.corner)
        self.done[key] += 1
        if job.key.startswith("grid "):
            arc = (job.cell, job.corner, job.key.split()[1])
            self.grids_left[arc] -= 1
            if self.grids_left[arc] == 0:
                self.arcs_done[key] += 1
        print(f"characterise {job.cell} {job.corner}: {job.key} done; arcs {self.arcs_done[key]} of "
              f"{self.arcs_total[key]}, jobs {self.done[key]} of {self.totals[key]}", flush=True)


def run_jobs(jobs, setting, progress, count):
    results = {}
    if count == 1:
        for job in jobs:
            results[job] = execute(job, setting)
            progress.job_done(job)
        return results
    with ProcessPoolExecutor(max_workers=count) as pool:
        pending = {pool.submit(execute, job, setting): job for job in jobs}
        for future in as_completed(pending):
            job = pending[future]
            results[job] = future.result()
            progress.job_done(job)
    return results


def search_jobs(cell, corner, grid):
    jobs = []
    for group in arcs.groups(cell):
        if len(group.states) > 1:
            runs = [run for state in group.states for run in group_runs(group, state, grid, probe_points(grid), cell)]
            jobs.append(Job(cell.name, corner.name, f"search {group.name}", tuple(runs)))
    return jobs


def side_jobs(cell, corner, grid):
    jobs = [Job(cell.name, corner.name, "leakage",
                tuple(tuple(state.items()) for state in arcs.input_states(cell.inputs)), leakage=True)]
    for pin in cell.inputs:
        quiet = arcs.quiet_states(cell, pin)
        if quiet:
            loads = tuple((output, grid.loads[0]) for output in cell.outputs)
            runs = [Run(pin, tuple(state.items()), slew, loads, quiet=True) for state in quiet for slew in grid.slews]
            jobs.append(Job(cell.name, corner.name, f"hidden {pin}", tuple(runs)))
    return jobs


def choose(group, figures, grid):
    """Slowest side state per output edge from the probe runs, or None where the probes disagree."""
    points = probe_points(grid)
    chosen, probes = {}, {}
    for edge in ("rise", "fall"):
        half = edge_half(group, edge)
        by_point = {point: [] for point in points}
        for index, state in enumerate(group.states):
            for position, point in enumerate(points):
                figure = figures[index * len(points) + position][half]
                by_point[point].append((index, figure.delays[group.output]))
        chosen[edge] = arcs.agreed_slowest(by_point, grid.centre)
        probes[edge] = {f"{row},{column}": [round(delay, 6) for _, delay in delays]
                        for (row, column), delays in by_point.items()}
    return chosen, probes


def grid_jobs(cell, corner, grid, group, chosen):
    if len(group.states) == 1:
        indices = [0]
    elif None in chosen.values():
        indices = list(range(len(group.states)))
    else:
        indices = sorted(set(chosen.values()))
    return [Job(cell.name, corner.name, f"grid {group.name} {index}",
                tuple(group_runs(group, group.states[index], grid, grid.points(), cell))) for index in indices]


def assemble_group(group, chosen, grid_figures, grid):
    """Tables of one group from its grid runs; per point worst over states where no state was chosen."""
    tables = {}
    for edge in ("rise", "fall"):
        half = edge_half(group, edge)
        candidates = [chosen[edge]] if chosen.get(edge) is not None else sorted(grid_figures)
        delay, slew, energy = [], [], []
        for row in range(len(grid.slews)):
            delay.append([])
            slew.append([])
            energy.append([])
            for column in range(len(grid.loads)):
                position = row * len(grid.loads) + column
                index = arcs.slowest([(index, grid_figures[index][position][half].delays[group.output])
                                      for index in candidates])
                figure = grid_figures[index][position][half]
                moving = len(figure.delays)
                delay[-1].append(round(figure.delays[group.output], 6))
                slew[-1].append(round(figure.slews[group.output], 6))
                energy[-1].append(round(figure.internal_pj / moving, 8))
        tables[f"cell_{edge}"] = delay
        tables[f"{edge}_transition"] = slew
        tables[f"{edge}_power"] = energy
    return tables


LIBERTY_SYMBOLS = ("!", "*", "+")


def liberty_function(tree):
    return expression.render(tree, LIBERTY_SYMBOLS)


def characterise(cells, corners, setting, out, count=None):
    count = count or workers()
    grids = {corner.name: corners_module.read_grid(corner) for corner in corners}
    setting = dict(setting, grids=grids, corners={corner.name: corner.as_dict() for corner in corners})
    plans = {(cell.name, corner.name): arcs.groups(cell) + arcs.three_state_groups(cell)
             for cell in cells for corner in corners}

    # Probe the side states and run leakage and hidden power alongside
    first = []
    for cell in cells:
        for corner in corners:
            first += search_jobs(cell, corner, grids[corner.name]) + side_jobs(cell, corner, grids[corner.name])
    totals = {(cell.name, corner.name): 0 for cell in cells for corner in corners}
    for job in first:
        totals[(job.cell, job.corner)] += 1
    for key, groups in plans.items():
        totals[key] += len(groups)
    print(f"characterise: {len(cells)} cells at {len(corners)} corners on {count} workers", flush=True)
    progress = Progress(totals, {key: len(groups) for key, groups in plans.items()})
    results = run_jobs(first, setting, progress, count)

    # Choose each arc's side states and run its grid
    second = []
    choices, probed = {}, {}
    searched = {(job.cell, job.corner, job.key): figures for job, figures in results.items()}
    for cell in cells:
        for corner in corners:
            for group in plans[(cell.name, corner.name)]:
                if group.timing_type != "combinational":
                    choices[(cell.name, corner.name, group.name)] = {}
                    probed[(cell.name, corner.name, group.name)] = {}
                    second += [Job(cell.name, corner.name, f"grid {group.name} {index}", runs, pull=pulled)
                               for index, runs, pulled in tristate.grid_runs(cell, grids[corner.name], group)]
                    continue
                found = searched.get((cell.name, corner.name, f"search {group.name}"))
                chosen, probes = ({"rise": 0, "fall": 0}, {}) if found is None else \
                    choose(group, found, grids[corner.name])
                choices[(cell.name, corner.name, group.name)] = chosen
                probed[(cell.name, corner.name, group.name)] = probes
                second += grid_jobs(cell, corner, grids[corner.name], group, chosen)
    for key, groups in plans.items():
        totals[key] += sum(1 for job in second if (job.cell, job.corner) == key) - len(groups)
    progress.expect_grids(second)
    grid_results = run_jobs(second, setting, progress, count)

    transients = sum((1 if job.pull else 2) * len(job.runs) for job in list(results) + list(grid_results)
                     if not job.leakage)
    points = sum(len(job.runs) for job in results if job.leakage)
    print(f"characterise: {transients} transients and {points} operating points in "
          f"{len(results) + len(grid_results)} ngspice runs", flush=True)

    # Write one results file per cell and corner
    written = []
    for cell in cells:
        for corner in corners:
            data = results_of(cell, corner, grids[corner.name], plans[(cell.name, corner.name)], choices,
                              probed, results, grid_results, setting)
            path = Path(out) / corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            written.append(path)
    return written


def results_of(cell, corner, grid, groups, choices, probed, results, grid_results, setting):
    jobs = {job.key: figures for job, figures in list(results.items()) + list(grid_results.items())
            if (job.cell, job.corner) == (cell.name, corner.name)}
    job_runs = {job.key: job.runs for job in list(results) + list(grid_results)
                if (job.cell, job.corner) == (cell.name, corner.name)}
    width, height = setting["sizes"][cell.name] if cell.name in setting.get("sizes", {}) else \
        lef_size(Path(setting["lef"].format(cell=cell.name)))
    data = {
        "cell": cell.name,
        "corner": corner.as_dict(),
        "netlist": str(setting["netlists"][cell.name]),
        "simulator": SIMULATOR,
        "area_um2": round(width * height, 4),
        "width_um": width,
        "height_um": height,
        "inputs": list(cell.inputs),
        "outputs": list(cell.outputs),
        "functions": {output: liberty_function(cell.functions[output]) for output in cell.outputs},
        **({"three_state": {output: liberty_function(condition) for output, condition in cell.three_state.items()}}
           if cell.three_state else {}),
        "index_1": list(grid.slews),
        "index_2": list(grid.loads),
        "thresholds": grid.thresholds,
        "arcs": [],
        "hidden": [],
    }
    charges = {pin: {"rise": {}, "fall": {}} for pin in cell.inputs}

    def note_charge(run, figure):
        if run.slew == grid.slews[0] and all(load == grid.loads[0] for _, load in run.loads):
            for half in ("rise", "fall"):
                charges[run.pin][half].setdefault(run.state, []).append(figure[half].charge_capacitance)

    # Take each state's DC leakage out of the supply energy of its runs
    leakages = {frozenset(state): value for state, value in zip(job_runs["leakage"], jobs["leakage"])}

    def leakage_in(run, level):
        return leakages[frozenset(run.state + ((run.pin, level),))]

    pulled = {job.key for job in list(results) + list(grid_results)
              if (job.cell, job.corner) == (cell.name, corner.name) and job.pull}
    for key, figures in jobs.items():
        if key != "leakage" and key not in pulled:
            for run, figure in zip(job_runs[key], figures):
                note_charge(run, figure)
                figure["rise"].internal_pj = figure["rise"].internal(leakage_in(run, 0), leakage_in(run, 1))
                figure["fall"].internal_pj = figure["fall"].internal(leakage_in(run, 1), leakage_in(run, 0))

    for group in groups:
        chosen = choices[(cell.name, corner.name, group.name)]
        indices = [int(key.split()[2]) for key in jobs if key.startswith(f"grid {group.name} ")]
        grid_figures = {index: jobs[f"grid {group.name} {index}"] for index in indices}
        if group.timing_type != "combinational":
            data["arcs"].append({"output": group.output, "input": group.input, "sense": group.sense,
                                 "when": group.when, "timing_type": group.timing_type, "states": group.states,
                                 **tristate.assemble(cell, group, grid_figures, grid)})
            continue
        tables = assemble_group(group, chosen, grid_figures, grid)
        data["arcs"].append({
            "output": group.output, "input": group.input, "sense": group.sense, "when": group.when,
            "states": group.states,
            "chosen": {edge: (None if chosen[edge] is None else group.states[chosen[edge]]) for edge in chosen},
            "probes": probed[(cell.name, corner.name, group.name)],
            **tables,
        })

    for pin in cell.inputs:
        key = f"hidden {pin}"
        if key not in jobs:
            continue
        by_state = {}
        for run, figure in zip(job_runs[key], jobs[key]):
            by_state.setdefault(run.state, []).append(figure)
        for state, figures in by_state.items():
            data["hidden"].append({"pin": pin, "when": arcs.state_text(dict(state)),
                                   "rise_power": [round(figure["rise"].internal_pj, 8) for figure in figures],
                                   "fall_power": [round(figure["fall"].internal_pj, 8) for figure in figures]})

    data["pins"] = {}
    for pin in cell.inputs:
        means = {}
        for half in ("rise", "fall"):
            per_state = [sum(values) / len(values) for values in charges[pin][half].values()]
            if not per_state:
                raise CharacteriseError(f"{cell.name} {corner.name}: no run measured the charge of {pin}")
            means[half] = sum(per_state) / len(per_state)
        data["pins"][pin] = {"rise_capacitance": round(means["rise"], 7), "fall_capacitance": round(means["fall"], 7),
                             "capacitance": round((means["rise"] + means["fall"]) / 2, 7)}

    states = job_runs["leakage"]
    data["leakage"] = [{"when": arcs.state_text(dict(state)), "value": round(value, 4)}
                       for state, value in zip(states, jobs["leakage"])]
    data["cell_leakage_power"] = round(sum(item["value"] for item in data["leakage"]) / len(data["leakage"]), 4)
    return data
