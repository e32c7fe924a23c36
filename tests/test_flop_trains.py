# Clock trains of a toggle flop, on a made-up flop without ngspice

import re
from types import SimpleNamespace

import pytest

from conftest import ROOT
from udal import table
from udal.characterise import clocked, flop, search, sequential, train
from udal.characterise.corners import Grid
from udal.characterise.sequential import Job

VDD = 1.2
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}
SMALL, LARGE = 0.001, 0.3
GRID = Grid((0.0186, 0.5), (SMALL, 0.1, LARGE), THRESHOLDS, None)
# Single-pulse widths by row: slew, high and low, in ns
WIDTHS = {0: (0.0186, 0.23, 0.217), 1: (0.5, 0.536, 0.473)}
# Delay of every move of the made-up flop's output from its rise, by load
DELAY_NS = {SMALL: 0.3, LARGE: 1.6}
ROW = re.compile(r" at row (\d+),")


def stage_levels(stored):
    return (("QI", stored), ("Q", stored))


ENDS = {0: stage_levels(0), 1: stage_levels(1)}


class MadeUpToggle:
    """A toggle flop that moves at every rise of a train whose high phase reaches works_from[(row, load)]
    and stays below works_below[(row, load)], or of a reference train, whose phases are equal, and otherwise
    misses the second move. Within late_ns above that width its moves come 1.2 times late."""

    def __init__(self, works_from, late_ns=0.0, works_below=None, lead_from=None):
        self.works_from = works_from
        self.lead_from = lead_from or {}
        self.late_ns = late_ns
        self.works_below = works_below or {}
        self.decks = []

    def __call__(self, runs):
        self.decks.append(list(runs))
        return [self.outcome(run) for run in runs]

    def outcome(self, run):
        row = int(ROW.search(run.label).group(1))
        rises = train.rises_of(run)
        clock = [edge for edge in run.edges if edge.pin == "CLK"]
        high = clock[1].time - clock[0].time
        low = clock[2].time - clock[1].time
        reference = high == pytest.approx(low)
        lead = any(edge.pin == "T" for edge in run.edges)
        threshold = 0.0 if reference else self.works_from.get((row, run.load), 0.0)
        if lead:
            threshold = max(threshold, self.lead_from.get((row, run.load), 0.0))
        below = float("inf") if reference else self.works_below.get((row, run.load), float("inf"))
        delay = DELAY_NS[run.load]
        if high < threshold or high >= below:
            moved = [rises[0]] + rises[2:]
        else:
            moved = rises
            if high < threshold + self.late_ns:
                delay *= 1.2
        times = [rise + delay for rise in moved]
        times += [None] * (run.crossings - len(times))
        level = len(moved) % 2
        return clocked.Outcome(first=times[0], second=times[1], highest=VDD, lowest=0.0, end=VDD * level,
                               times=tuple(times), ends={net: VDD * value for net, value in stage_levels(level)})


def searched(flop_model, data=None):
    return train.TrainSearch("CLK", WIDTHS, GRID, 0, ENDS, VDD, flop_model, "made-up toggle", data).run()


# Runs

@pytest.mark.parametrize("high, low", [(0.3, 0.2), (0.2, 0.3)])
def test_a_train_puts_each_phase_at_its_own_width(high, low):
    run = train.train_run("CLK", high, low, 0.0186, GRID, SMALL, 1.0)
    rises = [edge.time for edge in run.edges if edge.level == 1]
    falls = [edge.time for edge in run.edges if edge.level == 0]
    print("rises", rises, "falls", falls)
    assert len(rises) == len(falls) == train.RISES
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([high] * train.RISES)
    assert [rise - fall for fall, rise in zip(falls, rises[1:])] == pytest.approx([low] * (train.RISES - 1))
    assert run.timed_from == rises[0] and run.crossings == train.RISES + 1
    assert run.end == pytest.approx(falls[-1] + run.edges[-1].ramp / 2 + 1.0)


def test_a_train_with_the_data_moving_leads_with_a_pulse_that_takes_it():
    run = train.train_run("CLK", 0.3, 0.2, 0.0186, GRID, SMALL, 1.0, data=("T", 1))
    clock = [edge for edge in run.edges if edge.pin == "CLK"]
    data = [edge for edge in run.edges if edge.pin == "T"]
    print(clock, data)
    assert [edge.level for edge in data] == [0, 1]
    assert data[0].time - data[0].ramp / 2 == pytest.approx(clocked.LEAD_NS)
    assert clock[0].time - data[0].time == pytest.approx(data[0].ramp + train.REFERENCE_NS)
    assert data[1].time == pytest.approx(clock[0].time + 0.15)
    assert clock[1].time - clock[0].time == pytest.approx(0.3) and clock[2].time - clock[1].time == pytest.approx(0.2)
    assert run.timed_from == clock[2].time and train.rises_of(run) == [edge.time for edge in clock[2::2]]
    assert len(train.rises_of(run)) == train.RISES and run.crossings == train.RISES + 1


# Judging a train

def outcome(times, end=0.0, levels=1):
    padded = tuple(times) + (None,) * (4 - len(times))
    return clocked.Outcome(first=padded[0], second=padded[1], highest=VDD, lowest=0.0, end=end, times=padded,
                           ends={net: VDD * value for net, value in stage_levels(levels)})


RUN = train.train_run("CLK", 0.25, 0.25, 0.0186, GRID, SMALL, 1.0, rises=3)
RISES = train.rises_of(RUN)
LIMITS = [0.33, 0.33, 0.33]


def test_a_train_that_moves_at_every_rise_in_time_counts():
    found = outcome([rise + 0.3 for rise in RISES], end=VDD)
    assert train.toggled(found, RUN, 0, VDD, LIMITS) == pytest.approx((0.3, 0.3, 0.3))


def test_a_move_just_inside_its_limit_counts_and_one_just_past_does_not():
    inside = outcome([RISES[0] + 0.3, RISES[1] + 0.3299, RISES[2] + 0.3], end=VDD)
    past = outcome([RISES[0] + 0.3, RISES[1] + 0.3301, RISES[2] + 0.3], end=VDD)
    assert train.toggled(inside, RUN, 0, VDD, LIMITS) is not None
    assert train.toggled(past, RUN, 0, VDD, LIMITS) is None


@pytest.mark.parametrize("times, end, why", [
    ([0.3, 0.6], VDD, "a missing move"),
    ([0.3, 0.6, 0.9, 1.2], VDD, "a move too many"),
    ([-0.01, 0.3, 0.3], VDD, "a move before its rise"),
    ([0.3, 0.3, 0.3], VDD * 0.85, "an end short of the rail"),
])
def test_a_train_that_misbehaves_does_not_count(times, end, why):
    found = outcome([rise + delay for rise, delay in zip(RISES + [RISES[-1] + 0.5], times)], end=end)
    print(why, found.times, found.end)
    assert train.toggled(found, RUN, 0, VDD) is None


def test_the_end_state_is_judged_net_by_net():
    found = outcome([], levels=1)
    assert train.ended(found, stage_levels(1), VDD) == {}
    found.ends["QI"] = VDD * (1 - clocked.DECIDED_FRACTION) + 1e-6
    assert train.ended(found, stage_levels(1), VDD) == {}
    found.ends["QI"] = VDD * (1 - clocked.DECIDED_FRACTION) - 1e-6
    assert list(train.ended(found, stage_levels(1), VDD)) == ["QI"]
    assert set(train.ended(found, stage_levels(0), VDD)) == {"QI", "Q"}


# Searching

def test_a_train_that_works_at_the_single_width_keeps_it():
    found = search.run_search(train.widened(0.23, 3.0, 0.25), lambda value: True)
    assert found == 0.23


def test_a_train_that_fails_at_the_single_width_is_searched_to_its_least_width():
    tried = []

    def oracle(value):
        tried.append(value)
        return value >= 0.2571

    found = search.run_search(train.widened(0.23, 3.0, 0.25), oracle)
    print("tried", tried)
    assert tried[0] == 0.23
    assert 0.2571 <= found <= 0.2571 + search.RESOLUTION_NS


def test_a_garbled_trial_outcome_fails():
    with pytest.raises(search.SearchError, match="neither"):
        search.run_search(train.widened(0.23, 3.0, 0.25), lambda value: None)


def test_the_search_finds_each_rows_width_at_the_smallest_load():
    model = MadeUpToggle({(0, SMALL): 0.251, (1, SMALL): 0.4})
    result = searched(model)
    print(result)
    assert 0.251 <= result["values"][0] <= 0.251 + search.RESOLUTION_NS
    assert result["values"][1] == WIDTHS[1][1]
    assert result["raised"] == []
    assert result["references"][0] == pytest.approx([DELAY_NS[SMALL]] * train.RISES)


def test_late_moves_count_at_the_smallest_load_only():
    model = MadeUpToggle({(0, SMALL): 0.251, (0, LARGE): 0.251}, late_ns=0.02)
    result = searched(model)
    print(result)
    assert 0.271 <= result["values"][0] <= 0.271 + search.RESOLUTION_NS
    assert result["raised"] == []


def test_a_width_that_fails_at_the_largest_load_is_searched_again_there():
    model = MadeUpToggle({(0, SMALL): 0.251, (0, LARGE): 0.262})
    result = searched(model)
    print(result)
    assert 0.262 <= result["values"][0] <= 0.262 + search.RESOLUTION_NS
    assert result["raised"] == [0]
    largest = [run for deck in model.decks for run in deck if run.load == LARGE]
    assert {len(train.rises_of(run)) for run in largest} == {train.RISES, train.RISES - 1}


def test_a_width_raised_at_the_largest_load_that_fails_at_the_smallest_stops_the_search():
    model = MadeUpToggle({(0, SMALL): 0.251, (0, LARGE): 0.262}, works_below={(0, SMALL): 0.26})
    with pytest.raises(train.TrainError, match="found at 0.3 pF fails"):
        searched(model)


def test_trains_with_the_data_moving_in_a_lead_pulse_can_set_the_width():
    model = MadeUpToggle({(0, SMALL): 0.251}, lead_from={(0, SMALL): 0.262, (1, SMALL): 0.55})
    result = searched(model, ("T", 1))
    print(result)
    assert 0.262 <= result["values"][0] <= 0.262 + search.RESOLUTION_NS
    assert 0.55 <= result["values"][1] <= 0.55 + search.RESOLUTION_NS
    small = [run for deck in model.decks[1:] for run in deck if run.load == SMALL]
    assert sum("back to 1 in a lead pulse" in run.label for run in small) * 2 == len(small)
    assert searched(MadeUpToggle({(0, SMALL): 0.251}, lead_from={(0, SMALL): 0.262}))["values"][0] < 0.262


def test_a_failing_trial_reports_its_first_failing_run():
    model = MadeUpToggle({}, lead_from={(0, SMALL): 0.262})
    search_ = train.TrainSearch("CLK", WIDTHS, GRID, 0, ENDS, VDD, model, "made-up toggle", ("T", 1))
    delays = search_.references(SMALL)
    (run, _, works), = search_.judged(delays, SMALL, [(0, 0.25)])
    assert not works and "lead pulse" in run.label
    (run, _, works), = search_.judged(delays, SMALL, [(0, 0.27)])
    assert works and "lead pulse" in run.label


def test_a_flop_that_never_toggles_in_trains_fails():
    model = MadeUpToggle({(0, SMALL): 99.0})
    with pytest.raises(train.TrainError, match="disturbed at the upper limit"):
        searched(model)


def test_a_flop_that_misses_a_move_with_long_phases_fails():
    model = MadeUpToggle({(1, SMALL): 99.0})
    model_references = model.outcome

    def broken(run):
        found = model_references(run)
        found.ends["QI"] = VDD / 2
        return found

    model.outcome = broken
    with pytest.raises(train.TrainError, match="does not move cleanly at every rise"):
        searched(model)


# Widening the Liberty widths

def constraint(table_name, values):
    return {"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "table": table_name,
            "values": list(values)}


def train_result(values, raised=()):
    return {"values": dict(enumerate(values)), "raised": list(raised)}


def train_job(stored):
    start = clocked.Start((("CLK", 0), ("T", 1), ("RESET_B", 1)), (("Q", stored),))
    return Job("ud_tffr_1", "typ_1p20V_25C", f"train {stored}", "train", (start,))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widening_takes_the_larger_train_width_of_either_stored_bit_with_the_margin(order):
    constraints = [constraint("rise_constraint", (0.23, 0.536)), constraint("fall_constraint", (0.217, 0.473)),
                   {**constraint("fall_constraint", (0.157,)), "pin": "RESET_B", "related": "RESET_B"}]
    results = {0: train_result((0.249, 0.536)), 1: train_result((0.2482, 0.54), raised=(1,))}
    trains = [(train_job(stored), results[stored]) for stored in order]
    sequential.widen(constraints, trains, "CLK", "Q")
    high, low, clear = constraints
    print(high, low)
    # 1.02 x 0.249 and 1.02 x 0.54, the low widths in the ratios 0.217 / 0.23 and 0.473 / 0.536
    assert high["values"] == [0.254, 0.5508]
    assert low["values"] == [0.2397, 0.4861]
    assert high["single_pulse_values"] == [0.23, 0.536] and low["single_pulse_values"] == [0.217, 0.473]
    assert high["train_raised_at_largest_load"] == [1]
    assert clear["values"] == [0.157]


def test_widths_that_trains_do_not_raise_keep_no_margin_and_one_just_above_does():
    constraints = [constraint("rise_constraint", (0.23, 0.536)), constraint("fall_constraint", (0.217, 0.473))]
    sequential.widen(constraints, [(train_job(0), train_result((0.2301, 0.536)))], "CLK", "Q")
    # 1.02 x 0.2301 = 0.234702
    assert constraints[0]["values"] == [0.2348, 0.536]
    assert constraints[1]["values"] == [0.2215, 0.473]


def test_widening_rounds_up_to_a_tenth_of_a_picosecond():
    constraints = [constraint("rise_constraint", (0.2,)), constraint("fall_constraint", (0.1,))]
    sequential.widen(constraints, [(train_job(0), train_result((0.21001,)))], "CLK", "Q")
    # 1.02 x 0.21001 = 0.2142102, and half of it
    assert constraints[0]["values"] == [0.2143] and constraints[1]["values"] == [0.1072]


@pytest.mark.parametrize("values, message", [((0.249,), "rows"), ((0.22, 0.6), "below the single-pulse")])
def test_widening_refuses_train_widths_that_do_not_fit(values, message):
    constraints = [constraint("rise_constraint", (0.23, 0.536)), constraint("fall_constraint", (0.217, 0.473))]
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.widen(constraints, [(train_job(0), train_result(values))], "CLK", "Q")


def test_widening_needs_both_clock_widths():
    with pytest.raises(sequential.SequentialError, match="high and low pulse widths"):
        sequential.widen([constraint("rise_constraint", (0.23,))], [(train_job(0), train_result((0.25,)))],
                         "CLK", "Q")


# Which flops are trained

def test_the_toggle_flop_is_trained_and_a_d_flop_is_not():
    cell = table.load(ROOT / "cells" / "table.toml")["ud_tffr_1"]
    assert sequential.toggles(cell, flop.flop_of(cell))
    d_flop = SimpleNamespace(data=("D",), next_state=lambda cell, stored, vector: vector["D"])
    assert not sequential.toggles(cell, d_flop)


def test_trains_move_the_one_data_pin_of_a_toggle_flop_and_refuse_two():
    cell = table.load(ROOT / "cells" / "table.toml")["ud_tffr_1"]
    toggle = flop.flop_of(cell)
    assert sequential.data_pin(cell, toggle) == ("T", 1)
    two = SimpleNamespace(data=("T", "U"), next_state=toggle.next_state)
    with pytest.raises(sequential.SequentialError, match="2 data pins"):
        sequential.data_pin(cell, two)
