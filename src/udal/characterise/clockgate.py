# Integrated clock gate characterisation

import json
from pathlib import Path

from .. import truth
from . import arcs, clocked, corners as corners_module, run as run_module, sequential, walk
from .clocked import Edge, Run, Window
from .deck import ramp_of
from .sequential import Energies, Job, Tracker, freeze_start, labelled, move_delay, run_pool, toggle_run

FARADS_TO_PF = 1e12


class ClockGateError(Exception):
    pass


def pick(cell, found, levels, stored):
    """The reached state with these input levels and this latched bit, by the shortest history."""
    chosen = [(len(history), key) for key, history in found.items()
              if all(dict(key)[pin] == level for pin, level in levels.items())
              and walk.reference(cell, history)[-1] == stored]
    if not chosen:
        raise ClockGateError(f"{cell.name}: no reached state has {levels} with the latch at {stored}")
    return min(chosen)[1]


def hidden_plan(cell):
    """(pin, clock, enable, latched, when) of each input edge that leaves the gated clock where it is: the
    clock with the gate shut, the enable while the clock is low, and the enable while it is high."""
    gate = cell.clock_gate
    clock, enable, output = gate["clock"], gate["enable"], gate["output"]
    return [(clock, 0, 0, 0, {enable: 0}),
            (enable, 0, 0, 0, {clock: 0}),
            (enable, 1, 0, 0, {clock: 1, output: 0}),
            (enable, 1, 1, 1, {clock: 1, output: 1})]


# (clock, enable, latched) of every state: the latch follows the enable while the clock is low
LEAKAGE_STATES = ((0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1))


def step_run(pin, start_level, slew, load, grid, slew_edge):
    """pin moves away from its start level once, and the run ends when the output has settled; window a."""
    ramp = ramp_of(slew, grid)
    edge = clocked.LEAD_NS + ramp / 2
    end = edge + ramp / 2 + clocked.settle_ns(load)
    return Run((Edge(pin, edge, 1 - start_level, ramp),), load, end, clocked.delay_step(load, ramp),
               (Window("a", edge - ramp / 2, end, pin, edge),), timed_from=edge, slew=slew_edge)


def plan_jobs(cell, corner, grid, found):
    gate = cell.clock_gate
    clock, enable = gate["clock"], gate["enable"]

    def start(clock_level, enable_level, stored):
        return freeze_start(cell, pick(cell, found, {clock: clock_level, enable: enable_level}, stored))

    jobs = []

    # Time the clock to the gated clock with the gate open, one edge per run, since both edges pass
    for edge, level in (("rise", 0), ("fall", 1)):
        for row, slew in enumerate(grid.slews):
            runs = tuple(labelled(step_run(clock, level, slew, load, grid, edge), f"slew {slew} load {load}")
                         for load in grid.loads)
            jobs.append(Job(cell.name, corner.name, f"clock {edge} {row}", "runs", (start(level, 1, 1),), runs))

    # Toggle each pin where the gated clock stands, then take every state's leakage
    for index, (pin, clock_level, enable_level, stored, _) in enumerate(hidden_plan(cell)):
        level = enable_level if pin == enable else clock_level
        runs = tuple(labelled(toggle_run(pin, level, slew, grid.loads[0], grid), f"slew {slew}")
                     for slew in grid.slews)
        jobs.append(Job(cell.name, corner.name, f"hidden {index}", "runs",
                        (start(clock_level, enable_level, stored),), runs))
    starts = tuple(start(*levels) for levels in LEAKAGE_STATES)
    jobs.append(Job(cell.name, corner.name, "leakage", "leakage", starts))
    return jobs


def characterise_gates(cells, corners, setting, out, count):
    """Characterise each clock gate at each corner and write its results file; returns the paths written."""
    grids = {corner.name: corners_module.read_grid(corner) for corner in corners}
    setting = dict(setting, grids=grids, corners={corner.name: corner.as_dict() for corner in corners})
    library = truth.kit_file(None, run_module.MODEL_LIBRARY)
    gates, first = {}, []
    for cell in cells:
        corner = corners[0]
        walker = walk.Walker(cell, corner, grids[corner.name], setting["netlists"][cell.name], library,
                             Path(setting["work"]) / corner.name / cell.name / "walk")
        try:
            found = walk.walk(cell, {pin: 0 for pin in cell.inputs}, walker, count)
        except walk.WalkError as error:
            raise ClockGateError(str(error)) from error
        gates[cell.name] = (cell, found)
        for corner in corners:
            first += plan_jobs(cell, corner, grids[corner.name], found)
    tracker = Tracker(first)
    print(f"characterise: {len(cells)} clock gates at {len(corners)} corners, {len(first)} jobs on {count} workers",
          flush=True)
    try:
        results = run_pool(first, setting, count, lambda job, result: [], tracker.report)
    except sequential.SequentialError as error:
        raise ClockGateError(str(error)) from error
    transients = sum(len(job.runs) for job in results if job.kind == "runs")
    points = sum(len(job.starts) for job in results if job.kind == "leakage")
    print(f"characterise: clock gates took {transients} transients and {points} operating points", flush=True)
    written = []
    for name, (cell, found) in gates.items():
        for corner in corners:
            mine = {job: result for job, result in results.items() if (job.cell, job.corner) == (name, corner.name)}
            data = results_of(cell, corner, grids[corner.name], mine, setting)
            path = Path(out) / corner.name / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            written.append(path)
    return written


def results_of(cell, corner, grid, results, setting):
    gate = cell.clock_gate
    clock, output = gate["clock"], gate["output"]
    vdd = corner.vdd
    width, height = setting["sizes"][cell.name]
    by_key = {job.key: job for job in results}

    # Key each state's leakage by its inputs and gated clock, which tell every state apart
    leak_job = by_key["leakage"]
    leakages, leakage_items = {}, []
    for start, value in zip(leak_job.starts, results[leak_job]):
        level = start.net_levels[output]
        leakages[(sequential.state_key(start.levels, cell.inputs), level)] = value
        leakage_items.append({"when": arcs.state_text({**start.levels, output: level}), "value": round(value, 4)})
    energies = Energies(cell, ((output, False),), leakages, vdd, grid.loads[0])
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}

    # Clock to gated clock
    tables = {}
    for edge in ("rise", "fall"):
        delay, slew, energy = [], [], []
        for row in range(len(grid.slews)):
            job = by_key[f"clock {edge} {row}"]
            start = job.starts[0]
            before = start.net_levels[output]
            delay.append([]), slew.append([]), energy.append([])
            for run, result in zip(job.runs, results[job]):
                delay[-1].append(round(move_delay(job, run, result, vdd, output), 6))
                slew[-1].append(round(result.slew, 6))
                clocked.settled_at(result, "a", 1 - before, vdd, f"{job.key} {run.label}")
                energy[-1].append(round(energies.internal(run, result, run.windows[0], start, before, 1 - before), 8))
            first_run = results[job][0]
            if row == 0:
                charges[clock][edge].append(abs(first_run.charges["a"]) / vdd * FARADS_TO_PF)
        tables.update({f"cell_{edge}": delay, f"{edge}_transition": slew, f"{edge}_power": energy})
    arc = {"output": output, "input": clock, "sense": arcs.POSITIVE, "when": None, **tables}

    # Hidden energy of every edge that leaves the gated clock standing
    hidden = []
    for index, (pin, _, _, _, when) in enumerate(hidden_plan(cell)):
        job = by_key[f"hidden {index}"]
        hidden.append(sequential.hidden_entry(job, results[job], pin, when, output, energies, charges, vdd,
                                              ClockGateError, f"{cell.name} {corner.name}", output))

    pins = {}
    for pin in cell.inputs:
        if not charges[pin]["rise"] or not charges[pin]["fall"]:
            raise ClockGateError(f"{cell.name} {corner.name}: no run measured the charge of {pin}")
        rise_cap = sum(charges[pin]["rise"]) / len(charges[pin]["rise"])
        fall_cap = sum(charges[pin]["fall"]) / len(charges[pin]["fall"])
        pins[pin] = {"rise_capacitance": round(rise_cap, 7), "fall_capacitance": round(fall_cap, 7),
                     "capacitance": round((rise_cap + fall_cap) / 2, 7)}
    table = cell.statetable
    return {
        "cell": cell.name, "corner": corner.as_dict(), "netlist": str(setting["netlists"][cell.name]),
        "simulator": run_module.SIMULATOR, "area_um2": round(width * height, 4), "width_um": width,
        "height_um": height, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
        "functions": {output: run_module.liberty_function(cell.functions[output])},
        "clock_gate": {**gate, "statetable": {"inputs": list(table.inputs), "node": table.name,
                                              "rows": [[list(vector), level] for vector, level in table.rows]}},
        "index_1": list(grid.slews), "index_2": list(grid.loads), "thresholds": grid.thresholds,
        "arcs": [arc], "hidden": hidden, "pins": pins, "leakage": leakage_items,
        "cell_leakage_power": round(sum(item["value"] for item in leakage_items) / len(leakage_items), 4),
        "transients": sum(len(job.runs) for job in results if job.kind == "runs"),
    }
