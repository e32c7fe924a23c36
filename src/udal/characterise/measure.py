# Figures of one transient

from dataclasses import dataclass

from .deck import SETTLED_FRACTION, DeckError, timing

SECONDS_TO_NS = 1e9
JOULES_TO_PJ = 1e12
FARADS_TO_PF = 1e12
PF_TO_FARADS = 1e-12
PW_NS_TO_PJ = 1e-9


@dataclass
class Half:
    """One input edge of a run and what it did.

    energy is the supply energy less the CV² of each load the supply charged, in pJ, with the leakage still
    in it; the input crosses its midpoint at switch_ns into a half of duration_ns."""
    delays: dict
    slews: dict
    energy: float
    charge_capacitance: float
    duration_ns: float
    switch_ns: float

    def internal(self, leakage_before_pw, leakage_after_pw):
        """Energy beyond the DC leakage of the states before and after the edge, in pJ."""
        leaked = leakage_before_pw * self.switch_ns + leakage_after_pw * (self.duration_ns - self.switch_ns)
        return self.energy - leaked * PW_NS_TO_PJ


def half_figures(values, run, half, moves, vdd, duration_ns, switch_ns):
    delays, slews = {}, {}
    for output in moves:
        name = output.lower()
        for kind, store in (("d", delays), ("s", slews)):
            key = f"{kind}_{half}_{name}"
            if key not in values:
                raise DeckError(f"run of {run.pin} {dict(run.state)}: {key} not measured")
            # A held output that an edge enables can cross before a slow edge reaches its midpoint
            signed = kind == "d" and output in run.holds
            if values[key] <= 0 and not signed:
                raise DeckError(f"run of {run.pin} {dict(run.state)}: {key} is {values[key]:g}, not positive")
            store[output] = values[key] * SECONDS_TO_NS
    for key in (f"e_{half}", f"q_{half}"):
        if key not in values:
            raise DeckError(f"run of {run.pin} {dict(run.state)}: {key} not measured")
    supplied = -vdd * values[f"e_{half}"]
    loads = dict(run.loads)
    charged = sum(loads[output] * PF_TO_FARADS * vdd ** 2 for output, level in moves.items() if level)
    capacitance = abs(values[f"q_{half}"]) / vdd * FARADS_TO_PF
    return Half(delays, slews, (supplied - charged) * JOULES_TO_PJ, capacitance, duration_ns, switch_ns)


def settled(values, run, cell, expected, half, vdd):
    for output in cell.outputs:
        if expected[output] is None:
            continue
        key = f"v_{half}_{output.lower()}"
        if key not in values:
            raise DeckError(f"run of {run.pin} {dict(run.state)}: {key} not measured")
        rail = vdd * expected[output]
        if abs(values[key] - rail) > SETTLED_FRACTION * vdd:
            raise DeckError(f"run of {run.pin} {dict(run.state)} slew {run.slew} ns: {output} ends the {half} "
                            f"half at {values[key]:.3f} V, not settled at {rail:g} V")


def run_figures(values, run, cell, grid, vdd, moves, levels):
    """Both halves of a run; levels maps each half to every output's expected end level."""
    times = timing(run, grid, vdd)
    figures = {}
    for half in ("rise", "fall"):
        settled(values, run, cell, levels[half], half, vdd)
        figures[half] = half_figures(values, run, half, moves[half], vdd, times["end"] - times["start"],
                                     times["ramp"] / 2)
    return figures
