# Energy bench stimulus

from dataclasses import dataclass

PERIOD_NS = 10.0
# CLK rises at the middle of each period and falls at its start
RISE_OFFSET_NS = 5.0
PULSES = 16
PULSE_SPACING = 4
IDLE_PERIODS = 4
# Windows start and end 3 ns after a CLK fall, where no input moves
BOUNDARY_NS = 3.0
# Reset and clear are released before the first CLK rise, and the inhibit flop opens at that rise
RELEASE_NS = 2.0
LEAD_PERIODS = 2
DISC_RISE_NS = 1.0
DISC_HIGH_NS = 3.0
SELECT_DELAY_NS = 2.0
SELECT_HIGH_NS = 5.0
# COL is sampled this long before SEL falls
SAMPLE_LEAD_NS = 0.5
# The supply current takes microseconds to settle once the column bus floats, and 40 ns after SEL fell it still
# read 1.7 times its settled value
LEAKAGE_SETTLE_NS = 2000.0
LEAKAGE_NS = 40.0

INPUTS = ("CLK", "RESET_B", "CLR_B", "DISC", "SEL", "MASK", "NHIT[0]", "NHIT[1]", "NHIT[2]")
COUNT_BITS = 8


class StimulusError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    name: str
    start: float
    end: float


@dataclass(frozen=True)
class Sample:
    name: str
    time: float
    count: int


@dataclass(frozen=True)
class Stimulus:
    """Input levels against time, the energy windows and the read-out samples, times in ns."""
    pulses: int
    edges: dict
    windows: tuple
    samples: tuple
    stop: float

    def window(self, name):
        for window in self.windows:
            if window.name == name:
                return window
        raise StimulusError(f"no window named {name}")

    def level(self, pin, time):
        level = 0
        for at, value in self.edges[pin]:
            if at > time:
                break
            level = value
        return level


def period_start(index):
    return index * PERIOD_NS


def build(pulses=PULSES):
    """The bench's stimulus for a window of the given number of DISC pulses."""
    if pulses < 1:
        raise StimulusError(f"{pulses} pulses: the window needs at least one")
    edges = {pin: [(0.0, 0)] for pin in INPUTS}

    # Hold reset and clear until just before the first CLK rise
    for pin in ("RESET_B", "CLR_B"):
        edges[pin].append((RELEASE_NS, 1))

    # Read the counters once before the window, with the clock running
    first_read = period_start(1) + SELECT_DELAY_NS
    edges["SEL"] += [(first_read, 1), (first_read + SELECT_HIGH_NS, 0)]
    before = Sample("before", first_read + SELECT_HIGH_NS - SAMPLE_LEAD_NS, 0)

    # One DISC pulse every few periods
    window_start = period_start(LEAD_PERIODS) + BOUNDARY_NS
    for index in range(pulses):
        rise = window_start + index * PULSE_SPACING * PERIOD_NS + DISC_RISE_NS
        edges["DISC"] += [(rise, 1), (rise + DISC_HIGH_NS, 0)]
    window_end = window_start + pulses * PULSE_SPACING * PERIOD_NS
    idle_end = window_end + IDLE_PERIODS * PERIOD_NS

    # Clock until the idle window ends, then read the counters with the clock stopped low
    clock_stop = idle_end - BOUNDARY_NS
    time = 0.0
    while time + RISE_OFFSET_NS < clock_stop:
        edges["CLK"] += [(time + RISE_OFFSET_NS, 1), (time + PERIOD_NS, 0)]
        time += PERIOD_NS
    second_read = idle_end + SELECT_DELAY_NS
    edges["SEL"] += [(second_read, 1), (second_read + SELECT_HIGH_NS, 0)]
    after = Sample("after", second_read + SELECT_HIGH_NS - SAMPLE_LEAD_NS, pulses % (1 << COUNT_BITS))

    # Let every node settle before the leakage window
    leakage_start = second_read + SELECT_HIGH_NS + LEAKAGE_SETTLE_NS
    windows = (
        Window("window", window_start, window_end),
        Window("idle", window_end, idle_end),
        Window("leakage", leakage_start, leakage_start + LEAKAGE_NS),
    )
    stop = leakage_start + LEAKAGE_NS
    return Stimulus(pulses, {pin: tuple(edges[pin]) for pin in INPUTS}, windows, (before, after), stop)


def clock_rises(stimulus):
    return [time for time, level in stimulus.edges["CLK"] if level == 1]


def verilog_events(stimulus, names=None):
    """Timed assignments in ns for a Verilog testbench, one line per event, in time order."""
    names = names or {pin: pin for pin in INPUTS}
    events = sorted((time, pin, level) for pin in INPUTS for time, level in stimulus.edges[pin] if time > 0)
    lines = [f"{names[pin]} = 1'b0;" for pin in INPUTS]
    now = 0.0
    for time, pin, level in events:
        lines.append(f"#{time - now:.3f} {names[pin]} = 1'b{level};")
        now = time
    return lines
