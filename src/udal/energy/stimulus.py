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
RESET_PERIODS = 2
RELEASE_NS = 22.0
DISC_RISE_NS = 1.0
DISC_HIGH_NS = 3.0
SELECT_HIGH_NS = 15.0
SELECT_DELAY_NS = 2.0
# COL is sampled this long before SEL falls
SAMPLE_LEAD_NS = 1.0
LEAKAGE_SETTLE_NS = 40.0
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

    # Hold reset and clear for the first periods
    for pin in ("RESET_B", "CLR_B"):
        edges[pin].append((RELEASE_NS, 1))

    # Read the counters once before the window
    first_read = period_start(RESET_PERIODS + 1) + SELECT_DELAY_NS
    edges["SEL"] += [(first_read, 1), (first_read + SELECT_HIGH_NS, 0)]
    before = Sample("before", first_read + SELECT_HIGH_NS - SAMPLE_LEAD_NS, 0)

    # One DISC pulse every few periods
    window_start = period_start(RESET_PERIODS + 4) + BOUNDARY_NS
    for index in range(pulses):
        rise = window_start + index * PULSE_SPACING * PERIOD_NS + DISC_RISE_NS
        edges["DISC"] += [(rise, 1), (rise + DISC_HIGH_NS, 0)]
    window_end = window_start + pulses * PULSE_SPACING * PERIOD_NS
    idle_end = window_end + IDLE_PERIODS * PERIOD_NS

    # Read the counters again after the idle periods
    second_read = idle_end - BOUNDARY_NS + PERIOD_NS + SELECT_DELAY_NS
    edges["SEL"] += [(second_read, 1), (second_read + SELECT_HIGH_NS, 0)]
    after = Sample("after", second_read + SELECT_HIGH_NS - SAMPLE_LEAD_NS, pulses % (1 << COUNT_BITS))

    # Stop the clock low, then let every node settle before the leakage window
    clock_stop = period_start(int(second_read + SELECT_HIGH_NS) // int(PERIOD_NS) + 2)
    time = 0.0
    while True:
        rise = time + RISE_OFFSET_NS
        if rise >= clock_stop:
            break
        edges["CLK"] += [(rise, 1), (time + PERIOD_NS, 0)]
        time += PERIOD_NS
    leakage_start = clock_stop + LEAKAGE_SETTLE_NS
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
