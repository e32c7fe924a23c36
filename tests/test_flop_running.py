# Setup of a toggle flop's data pin against a running clock, on a made-up flop without ngspice

import re

import pytest

from udal.characterise import clocked, running, search, sequential, train
from udal.characterise.corners import Grid
from udal.characterise.sequential import Job

VDD = 1.2
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}
SMALL, LARGE = 0.001, 0.3
GRID = Grid((0.0186, 0.5), (SMALL, 0.1, LARGE), THRESHOLDS, None)
DELAY_NS = {SMALL: 0.3, LARGE: 1.6}
REFERENCES = (0.3,) * train.RISES
POINTS = {(0, 0): running.Point(0.0186, 0.0186, 0.25, 0.24, 0.24, -0.16, REFERENCES),
          (0, 1): running.Point(0.0186, 0.5, 0.54, 0.47, 0.38, -0.32, REFERENCES)}
KEY = re.compile(r" at \((\d+), (\d+)\),")


def stage_levels(stored):
    return (("QI", stored), ("Q", stored))


ENDS = {0: stage_levels(0), 1: stage_levels(1)}


def ramp(slew):
    return slew / 0.6


# Runs

@pytest.mark.parametrize("alignment", running.ALIGNMENTS)
@pytest.mark.parametrize("moves", [True, False])
def test_a_run_puts_the_data_its_setup_before_the_rise_after_the_lead_pulses(alignment, moves):
    point = POINTS[(0, 1)]
    setup = 0.6
    run = running.running_run("CLK", "T", int(moves), moves, setup, point, alignment, GRID, SMALL, 1.0, 3)
    rises = [edge.time for edge in run.edges if edge.pin == "CLK" and edge.level == 1]
    falls = [edge.time for edge in run.edges if edge.pin == "CLK" and edge.level == 0]
    (data,) = [edge for edge in run.edges if edge.pin == "T"]
    print(alignment, rises, falls, data)
    assert len(rises) == running.LEAD_PULSES + 3 and run.timed_from == rises[running.LEAD_PULSES]
    assert running.lead_rises(run) == rises[:running.LEAD_PULSES]
    assert run.timed_from - data.time == pytest.approx(setup) and data.level == int(moves)
    assert data.ramp == pytest.approx(ramp(0.0186)) and run.edges[0].ramp == pytest.approx(ramp(0.5))
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([point.high] * len(rises))
    lows = [rise - fall for fall, rise in zip(falls, rises[1:])]
    before = {"least": point.low, "together": setup,
              "long": setup + ramp(0.0186) / 2 + ramp(0.5) / 2 + train.REFERENCE_NS}[alignment]
    assert lows[running.LEAD_PULSES - 1] == pytest.approx(before)
    assert lows[:running.LEAD_PULSES - 1] + lows[running.LEAD_PULSES:] == pytest.approx([point.low] * (len(lows) - 1))
    assert data.time - data.ramp / 2 >= clocked.LEAD_NS - 1e-9
    assert rises[0] - run.edges[0].ramp / 2 >= clocked.LEAD_NS - 1e-9
    assert falls[-1] + ramp(0.5) / 2 + 1.0 <= run.end < falls[-1] + ramp(0.5) / 2 + 1.0 + clocked.CONSTRAINT_STEP_NS
    assert run.crossings == (4 if moves else running.LEAD_PULSES + 1)
    assert run.quiet_from == (0.0 if moves else run.timed_from)


def test_the_output_excursion_of_a_holding_run_is_measured_from_its_rise():
    point = POINTS[(0, 0)]
    run = running.running_run("CLK", "T", 0, False, 0.1, point, "least", GRID, SMALL, 1.0, 2)
    grid = Grid(GRID.slews, GRID.loads, {**THRESHOLDS, "output_threshold_pct_rise": 50.0}, None)
    text = "\n".join(clocked.measures(CELL, run, "Q", VDD, grid))
    print(text)
    assert f"meas tran qmax max v(q) from={run.timed_from:.7g}n" in text
    moving = running.running_run("CLK", "T", 1, True, 0.1, point, "least", GRID, SMALL, 1.0, 2)
    assert "meas tran qmin min v(q) from=0 to=" in "\n".join(clocked.measures(CELL, moving, "Q", VDD, grid))


class Cell:
    name = "made-up"
    inputs = ("CLK", "T", "RESET_B")
    outputs = ("Q",)
    stages = ()


CELL = Cell()


@pytest.fixture(autouse=True)
def no_stage_nets(monkeypatch):
    monkeypatch.setattr(clocked, "stage_nets", lambda cell: [])


def test_the_least_low_phase_applies_up_to_the_hold_after_the_rise_before():
    point = running.Point(0.0186, 0.0186, 0.25, 0.24, 0.24, 0.03, REFERENCES)
    assert running.applies("least", 0.25 + 0.24 - 0.03, point)
    assert not running.applies("least", 0.25 + 0.24 - 0.03 + 1e-6, point)
    negative = running.Point(0.0186, 0.0186, 0.25, 0.24, 0.24, -0.1, REFERENCES)
    assert running.applies("least", 0.49, negative) and not running.applies("least", 0.49 + 1e-6, negative)


def test_the_low_phase_as_long_as_the_setup_applies_only_above_the_least():
    point = POINTS[(0, 0)]
    assert not running.applies("together", point.low, point)
    assert running.applies("together", point.low + 1e-6, point)
    assert running.applies("long", -0.2, point)


# Judging a holding run

RUN = running.running_run("CLK", "T", 0, False, 0.1, POINTS[(0, 0)], "least", GRID, SMALL, 1.0, 2)
LEADS = running.lead_rises(RUN)
# The rail of the stored bit after the lead moves, from a stored 0
RAIL = VDD * (len(LEADS) % 2)


def outcome(times, highest=RAIL, lowest=RAIL, end=RAIL):
    padded = tuple(times) + (None,) * (RUN.crossings - len(times))
    return clocked.Outcome(first=padded[0], second=padded[1], highest=highest, lowest=lowest, end=end,
                           times=padded, ends={})


def test_a_flop_that_moves_at_the_lead_rises_and_then_stands_holds():
    assert running.held(outcome([rise + 0.3 for rise in LEADS]), RUN, 0, VDD)


def test_a_glitch_just_inside_counts_and_one_just_past_does_not():
    moves = [rise + 0.3 for rise in LEADS]
    assert running.held(outcome(moves, lowest=RAIL - clocked.GLITCH * VDD + 1e-6), RUN, 0, VDD)
    assert not running.held(outcome(moves, lowest=RAIL - clocked.GLITCH * VDD - 1e-6), RUN, 0, VDD)
    assert not running.held(outcome(moves, highest=RAIL + clocked.GLITCH * VDD + 1e-6), RUN, 0, VDD)


@pytest.mark.parametrize("times, why", [
    ("lead", "a lead rise that does not move it"),
    ("extra", "a move at the timed rise"),
    ("late", "a lead move after the next rise"),
])
def test_a_flop_that_does_not_hold_fails(times, why):
    moves = {"lead": [rise + 0.3 for rise in LEADS[1:]],
             "extra": [rise + 0.3 for rise in LEADS] + [RUN.timed_from + 0.3],
             "late": [rise + 0.3 for rise in LEADS[:-1]] + [RUN.timed_from + 0.01]}[times]
    print(why, moves)
    assert not running.held(outcome(moves), RUN, 0, VDD)


def test_a_holding_run_that_ends_off_its_rail_fails():
    assert not running.held(outcome([rise + 0.3 for rise in LEADS], end=abs(RAIL - VDD * 0.11)), RUN, 0, VDD)


# Searching

class MadeUpFlop:
    """A toggle flop that takes the data at the timed rise where its setup reaches needs[(key, load,
    alignment)], or needs[(key, load)], and otherwise misses that rise: with the data rising it moves from
    the next rise only, and with the data falling it still moves at the timed rise."""

    def __init__(self, needs):
        self.needs = needs
        self.decks = []

    def __call__(self, runs):
        self.decks.append(list(runs))
        return [self.outcome(run) for run in runs]

    def outcome(self, run):
        key = tuple(int(number) for number in KEY.search(run.label).groups())
        alignment = run.label.split("low phase ")[1].split(",")[0]
        (data,) = [edge for edge in run.edges if edge.pin == "T"]
        setup = run.timed_from - data.time
        need = self.needs.get((key, run.load, alignment), self.needs.get((key, run.load), -1.0))
        works = setup >= need - 1e-9
        rises = train.rises_of(run)
        delay = DELAY_NS[run.load]
        if data.level:
            moved = rises if works else rises[1:]
        else:
            moved = running.lead_rises(run) + ([] if works else rises[:1])
        times = [rise + delay for rise in moved]
        level = len(moved) % 2
        times += [None] * (run.crossings - len(times))
        if data.level:
            highest, lowest = VDD, 0.0
        else:
            highest, lowest = (VDD * level, VDD * level) if works else (VDD, 0.0)
        return clocked.Outcome(first=times[0], second=times[1], highest=highest, lowest=lowest, end=VDD * level,
                               times=tuple(times), ends={net: VDD * value for net, value in stage_levels(level)})


def searched(model, level=1, points=POINTS):
    return running.RunningSearch("CLK", "T", level, bool(level), points, GRID, 0, ENDS, VDD, model,
                                 "made-up toggle", ("Q",)).run()


@pytest.mark.parametrize("level", [1, 0])
def test_the_search_finds_each_points_setup_at_the_smallest_load(level):
    model = MadeUpFlop({((0, 0), SMALL): 0.3013})
    result = searched(model, level)
    print(result)
    assert 0.3013 <= result["values"][(0, 0)] <= 0.3013 + search.RESOLUTION_NS
    assert result["values"][(0, 1)] == POINTS[(0, 1)].single
    assert result["raised"] == []


def test_the_worst_alignment_sets_the_setup():
    model = MadeUpFlop({((0, 0), SMALL, "long"): 0.28, ((0, 0), SMALL, "together"): 0.33})
    result = searched(model)
    print(result)
    assert 0.33 <= result["values"][(0, 0)] <= 0.33 + search.RESOLUTION_NS
    kinds = {run.label.split("low phase ")[1].split(",")[0] for deck in model.decks for run in deck}
    assert kinds == set(running.ALIGNMENTS)


def test_a_setup_that_fails_at_the_largest_load_is_searched_again_there():
    model = MadeUpFlop({((0, 0), SMALL): 0.3013, ((0, 0), LARGE): 0.312})
    result = searched(model)
    print(result)
    assert 0.312 <= result["values"][(0, 0)] <= 0.312 + search.RESOLUTION_NS
    assert result["raised"] == [(0, 0)]
    largest = [run for deck in model.decks for run in deck if run.load == LARGE]
    assert {len(train.rises_of(run)) for run in largest} == {running.MOVING_RISES, running.MOVING_RISES - 1}


def test_each_row_starts_from_its_single_value_raised_as_the_row_before_was():
    points = {(0, 0): POINTS[(0, 0)],
              (1, 0): running.Point(0.5, 0.0186, 0.25, 0.24, 0.35, -0.27, REFERENCES)}
    model = MadeUpFlop({((0, 0), SMALL): 0.3013, ((1, 0), SMALL): 0.4201})
    result = searched(model, points=points)
    tried = [float(run.label.split(" ps before")[0].split()[-1]) for deck in model.decks for run in deck
             if "at (1, 0)" in run.label and run.load == SMALL]
    print(result, tried)
    # 0.35 + (0.3013 - 0.24), rounded up to the 1 ps resolution of the search above 0.3013
    assert tried[0] == pytest.approx(1000 * (0.35 + result["values"][(0, 0)] - 0.24), abs=0.05)
    assert 0.4201 <= result["values"][(1, 0)] <= 0.4201 + search.RESOLUTION_NS


def test_the_largest_load_judges_the_inner_nets_soon_after_the_last_fall():
    model = MadeUpFlop({})
    outcome = model.outcome

    def slow_output(run):
        found = outcome(run)
        if run.load == LARGE:
            found.ends["Q"] = VDD / 2
        return found

    model.outcome = slow_output
    result = searched(model)
    assert result["values"] == {key: point.single for key, point in POINTS.items()}
    largest = [run for deck in model.decks for run in deck if run.load == LARGE]
    for run in largest:
        last_fall = max(edge.time for edge in run.edges if edge.pin == "CLK")
        wait = run.end - last_fall - run.edges[0].ramp / 2
        assert clocked.settle_ns(SMALL) + train.REFERENCE_NS <= wait < clocked.settle_ns(SMALL) + train.REFERENCE_NS + \
            clocked.CONSTRAINT_STEP_NS


def test_a_run_ends_on_a_whole_number_of_steps():
    run = running.running_run("CLK", "T", 1, True, 0.3, POINTS[(0, 1)], "long", GRID, SMALL, 0.8401, 3)
    assert run.end / clocked.CONSTRAINT_STEP_NS == pytest.approx(round(run.end / clocked.CONSTRAINT_STEP_NS), abs=1e-9)


def test_a_flop_that_never_takes_the_data_fails():
    with pytest.raises(running.RunningError, match="disturbed at the upper limit"):
        searched(MadeUpFlop({((0, 0), SMALL): 99.0}))


def test_a_point_with_too_few_reference_delays_fails():
    points = dict(POINTS)
    points[(0, 0)] = running.Point(0.0186, 0.0186, 0.25, 0.24, 0.24, -0.16, (0.3,))
    with pytest.raises(running.RunningError, match="1 reference delays"):
        searched(MadeUpFlop({}), points=points)


def test_a_simulator_that_drops_an_outcome_fails():
    model = MadeUpFlop({})

    def short(runs):
        return model(runs)[:-1]

    with pytest.raises(running.RunningError, match="outcomes for"):
        searched(short)


# Raising the Liberty setups

def setup_entry(table, values):
    return {"pin": "T", "related": "CLK", "timing_type": "setup_rising", "table": table,
            "values": [list(row) for row in values]}


def widths():
    return [{"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint",
             "values": [0.25, 0.54]},
            {"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "table": "fall_constraint",
             "values": [0.24, 0.47]}]


def running_job(level, stored):
    start = clocked.Start((("CLK", 0), ("T", 1 - level), ("RESET_B", 1)), (("Q", stored),))
    return Job("ud_tffr_1", "typ_1p20V_25C", f"running {level} {stored}", "running", (start,))


def running_result(values, raised=()):
    return {"values": {(0, column): value for column, value in enumerate(values)}, "raised": list(raised)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_raising_takes_the_larger_running_setup_of_either_stored_bit_with_the_margin(order):
    constraints = widths() + [setup_entry("rise_constraint", [[0.24, 0.38]]),
                              setup_entry("fall_constraint", [[0.024, -0.106]])]
    results = {(1, 0): running_result((0.29, 0.38)), (1, 1): running_result((0.2901, 0.38)),
               (0, 0): running_result((0.024, 0.1), raised=[(0, 1)]), (0, 1): running_result((0.024, 0.09))}
    runnings = [(running_job(level, stored), results[(level, stored)]) for stored in order for level in (1, 0)]
    sequential.raise_setups(constraints, runnings, "T", "CLK")
    rise, fall = constraints[2], constraints[3]
    print(rise, fall)
    # 0.2901 + 0.02 x (0.25 + 0.24) = 0.2999 and 0.38 + 0.02 x (0.54 + 0.47) = 0.4002; 0.024 + 0.0098 =
    # 0.0338 and 0.1 + 0.0202 = 0.1202
    assert rise["values"] == [[0.2999, 0.4002]]
    assert fall["values"] == [[0.0338, 0.1202]]
    assert rise["single_edge_values"] == [[0.24, 0.38]] and fall["single_edge_values"] == [[0.024, -0.106]]
    assert fall["running_raised_at_largest_load"] == [(0, 1)]
    assert constraints[0]["values"] == [0.25, 0.54]


def test_the_margin_is_rounded_up_and_a_negative_setup_moves_towards_zero():
    constraints = widths() + [setup_entry("rise_constraint", [[0.24, 0.38]]),
                              setup_entry("fall_constraint", [[0.024, -0.106]])]
    runnings = [(running_job(1, stored), running_result((0.24001, 0.38))) for stored in (0, 1)]
    runnings += [(running_job(0, stored), running_result((0.024, -0.106))) for stored in (0, 1)]
    sequential.raise_setups(constraints, runnings, "T", "CLK")
    # 0.24001 + 0.0098 = 0.24981, up to 0.2499; -0.106 + 0.0202 = -0.0858
    assert constraints[2]["values"] == [[0.2499, 0.4002]]
    assert constraints[3]["values"] == [[0.0338, -0.0858]]


@pytest.mark.parametrize("values, count, message", [
    ((0.23, 0.38), 2, "below its single-edge value"),
    ((0.25, 0.38), 1, "1 running-clock setup searches"),
])
def test_raising_refuses_results_that_do_not_fit(values, count, message):
    constraints = widths() + [setup_entry("rise_constraint", [[0.24, 0.38]]),
                              setup_entry("fall_constraint", [[0.024, -0.106]])]
    runnings = [(running_job(1, stored), running_result(values)) for stored in range(count)]
    runnings += [(running_job(0, stored), running_result((0.024, -0.106))) for stored in (0, 1)]
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.raise_setups(constraints, runnings, "T", "CLK")
