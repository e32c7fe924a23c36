# Pulse count of the energy bench

import argparse
import math
import os
import sys
import time
from pathlib import Path

from .. import truth
from . import bench, stimulus as stimulus_module

SIZING_PERIODS = 10
BUDGET_MINUTES = 8.0
MINIMUM_PULSES = 16
HEADER = """* sizing run at typ_1p20V_25C
.lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
"""


class SizingError(Exception):
    pass


def clocked_periods_outside(stimulus):
    """Clock periods that the bench simulates besides its window of pulses."""
    window = stimulus.window("window")
    rises = stimulus_module.clock_rises(stimulus)
    return sum(1 for rise in rises if not window.start < rise < window.end)


def pulses_for(seconds_per_period, budget_seconds, outside_periods, minimum=MINIMUM_PULSES):
    """The most pulses that fit the budget, and whether the minimum fits at all."""
    if not (math.isfinite(seconds_per_period) and seconds_per_period > 0):
        raise SizingError(f"{seconds_per_period} s per period is not a time")
    if budget_seconds <= 0 or outside_periods < 0:
        raise SizingError("the budget and the periods outside the window must be positive")
    periods = budget_seconds / seconds_per_period - outside_periods
    fitting = max(0, math.floor(periods / stimulus_module.PULSE_SPACING))
    return max(minimum, fitting), fitting >= minimum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.energy.sizing")
    parser.add_argument("--netlists", default=bench.NETLISTS)
    parser.add_argument("--out", default="build/energy/sizing")
    arguments = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT", truth.DEFAULT_PDK_ROOT)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(root=root))

    # Time both blocks over the first periods of the bench's own stimulus
    stimulus = stimulus_module.build()
    stop = SIZING_PERIODS * stimulus_module.PERIOD_NS
    try:
        ports, paths = bench.load_ports(arguments.netlists)
        paths, _ = bench.prepare(paths, {}, folder)
        text = bench.deck_text(stimulus, ports, header.resolve(), paths, truth.VDD, "energy bench sizing run",
                               stop=stop)
        print(f"energy sizing: {SIZING_PERIODS} periods of both blocks at typ_1p20V_25C", flush=True)
        started = time.monotonic()
        truth.run_ngspice(text, folder / "run", timeout=None)
        seconds = time.monotonic() - started
        per_period = seconds / SIZING_PERIODS
        outside = clocked_periods_outside(stimulus)
        pulses, fits = pulses_for(per_period, BUDGET_MINUTES * 60, outside)
    except (bench.BenchError, truth.TruthError, SizingError) as error:
        print(f"energy sizing: {error}", file=sys.stderr)
        return 1
    whole = (outside + stimulus_module.PULSE_SPACING * pulses) * per_period / 60
    print(f"energy sizing: {seconds:.0f} s, {per_period:.1f} s per period")
    print(f"energy sizing: {pulses} pulses, {'within' if fits else 'over'} {BUDGET_MINUTES:g} minutes "
          f"(about {whole:.0f} minutes per corner with {outside} periods outside the window)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
