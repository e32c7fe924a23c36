# The flop's constraint criteria, its stimulus and the tables it searches

from pathlib import Path

import pytest

from conftest import ROOT
from udal import table
from udal.characterise import clocked, flop, sequential
from udal.characterise.corners import ConstraintGrid, Grid

VDD = 1.2
THRESHOLDS = {"output_threshold_pct_rise": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_upper_threshold_pct_rise": 80.0}
GRID = Grid((0.0186, 0.5), (0.001, 0.3), THRESHOLDS, Path("nokit.lib"))


def outcome(ends=None, first=None, second=None, highest=0.0, lowest=0.0, end=0.0):
    return clocked.Outcome(first=first, second=second, highest=highest, lowest=lowest, end=end, ends=ends or {})


def test_a_move_just_inside_the_push_out_counts():
    found = outcome(first=1.0 + 0.3299, highest=VDD, end=VDD)
    assert clocked.moved(found, 1.0, 0, VDD, limit=0.33) == pytest.approx(0.3299)


def test_a_move_just_past_the_push_out_does_not():
    found = outcome(first=1.0 + 0.3301, highest=VDD, end=VDD)
    assert clocked.moved(found, 1.0, 0, VDD, limit=0.33) is None


def test_a_move_that_returns_or_ends_short_does_not_count():
    assert clocked.moved(outcome(first=1.2, second=1.5, highest=VDD, end=0.0), 1.0, 0, VDD) is None
    short = VDD * (1 - clocked.END_FRACTION) - 0.001
    assert clocked.moved(outcome(first=1.2, highest=VDD, end=short), 1.0, 0, VDD) is None
    assert clocked.moved(outcome(first=1.2, highest=VDD, end=short + 0.002), 1.0, 0, VDD) is not None


def test_a_move_before_the_deciding_edge_does_not_count():
    assert clocked.moved(outcome(first=0.9, highest=VDD, end=VDD), 1.0, 0, VDD) is None


def test_a_falling_move_counts_from_a_high_output():
    assert clocked.moved(outcome(first=1.3, highest=VDD, lowest=0.0, end=0.0), 1.0, 1, VDD) == pytest.approx(0.3)


def test_a_glitch_just_under_the_limit_stands():
    assert clocked.stood(outcome(highest=VDD * clocked.GLITCH - 0.001), 0, VDD)


def test_a_glitch_just_past_the_limit_does_not_stand():
    assert not clocked.stood(outcome(highest=VDD * clocked.GLITCH + 0.001), 0, VDD)
    assert not clocked.stood(outcome(highest=VDD, lowest=VDD * (1 - clocked.GLITCH) - 0.001, end=VDD), 1, VDD)


def test_a_crossing_never_stands():
    assert not clocked.stood(outcome(first=1.1, second=1.2), 0, VDD)


def test_a_net_just_inside_the_decided_limit_has_decided():
    limit = clocked.DECIDED_FRACTION * VDD
    ends = {"EN": limit - 0.001, "M": VDD - limit + 0.001, "Q": 0.0}
    assert clocked.undecided(outcome(ends), VDD) == {}


def test_a_net_exactly_at_the_decided_limit_has_decided():
    limit = clocked.DECIDED_FRACTION * VDD
    assert clocked.undecided(outcome({"EN": limit, "M": VDD, "Q": 0.0}), VDD) == {}


@pytest.mark.parametrize("net, value", [("EN", 0.12 + 0.001), ("M", VDD - 0.12 - 0.001), ("SB", VDD / 2)])
def test_a_net_just_past_the_decided_limit_has_not(net, value):
    ends = {"EN": 0.0, "M": VDD, "SB": VDD, "Q": 0.0, net: value}
    assert clocked.DECIDED_FRACTION * VDD == pytest.approx(0.12)
    assert clocked.undecided(outcome(ends), VDD) == {net: value}


def test_a_run_without_the_levels_of_its_nets_fails():
    with pytest.raises(clocked.DeckError, match="no stage net"):
        clocked.undecided(outcome(), VDD)


def test_an_outcome_needs_every_stage_net_at_the_end():
    start = clocked.Start((("CLK", 0),), (("EN", 0), ("Q", 1)))
    run = clocked.Run((), 0.001, 2.0, 0.025)
    values = {"k_en": 0.0, "k_q": VDD, "o_t1": None, "o_t2": None, "qmax": VDD, "qmin": VDD, "qend": VDD,
              "z_en": 0.01, "z_q": VDD}
    found = clocked.outcome(None, start, run, values, VDD, "run 0")
    assert found.ends == {"EN": 0.01, "Q": VDD}
    del values["z_en"]
    with pytest.raises(clocked.DeckError, match="z_en not measured"):
        clocked.outcome(None, start, run, values, VDD, "run 0")


def crossings(points, level):
    """Times at which a PWL text of (time, volts) pairs crosses level, by straight lines."""
    values = points.split()
    pairs = [(float(values[index][:-1]), float(values[index + 1])) for index in range(0, len(values), 2)]
    found = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [0.5, 0.05, 0.01])
def test_a_pulse_crosses_half_supply_at_both_edges(width):
    ramp = 0.1
    edges = (clocked.Edge("CLK", 1.0, 1, ramp), clocked.Edge("CLK", 1.0 + width, 0, ramp))
    found = crossings(clocked.pwl("CLK", 0, edges, VDD), VDD / 2)
    assert found == pytest.approx([1.0, 1.0 + width])


@pytest.mark.parametrize("high, low", [(0.05, 0.08), (0.08, 0.05), (0.3, 0.02)])
def test_a_train_of_narrow_pulses_crosses_half_supply_at_every_edge(high, low):
    ramp = 0.1
    times = [1.0, 1.0 + high, 1.0 + high + low, 1.0 + 2 * high + low, 1.0 + 2 * high + 2 * low]
    edges = tuple(clocked.Edge("CLK", time, 1 - index % 2, ramp) for index, time in enumerate(times))
    text = clocked.pwl("CLK", 0, edges, VDD)
    print(text)
    assert crossings(text, VDD / 2) == pytest.approx(times)

    # Check that every ramp keeps the slope of the full swing in the ramp time
    values = text.split()
    pairs = [(float(values[index][:-1]), float(values[index + 1])) for index in range(0, len(values), 2)]
    slopes = [abs(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(pairs[1:], pairs[2:]) if v1 != v0]
    assert slopes == pytest.approx([VDD / ramp] * len(slopes))


def test_edges_of_unequal_ramps_closer_than_their_ramps_fail():
    edges = (clocked.Edge("CLK", 1.0, 1, 0.1), clocked.Edge("CLK", 1.05, 0, 0.2))
    with pytest.raises(clocked.DeckError, match="unequal ramps"):
        clocked.pwl("CLK", 0, edges, VDD)


def test_an_edge_to_the_level_already_held_fails():
    with pytest.raises(clocked.DeckError):
        clocked.pwl("CLK", 1, (clocked.Edge("CLK", 1.0, 1, 0.1),), VDD)


@pytest.fixture(scope="module")
def tffr():
    cell = table.load(ROOT / "cells" / "table.toml")["ud_tffr_1"]
    return cell, flop.flop_of(cell)


def test_the_tables_expect_the_stated_function(tffr):
    cell, found_flop = tffr
    expected = {
        ("setup_rising", "T", "rise_constraint"): True,
        ("setup_rising", "T", "fall_constraint"): False,
        ("hold_rising", "T", "rise_constraint"): False,
        ("hold_rising", "T", "fall_constraint"): True,
        ("recovery_rising", "RESET_B", "rise_constraint"): True,
        ("removal_rising", "RESET_B", "rise_constraint"): False,
        ("min_pulse_width", "CLK", "rise_constraint"): True,
        ("min_pulse_width", "CLK", "fall_constraint"): True,
        ("min_pulse_width", "RESET_B", "fall_constraint"): True,
    }
    made = sequential.checks(cell, found_flop)
    assert {(check.timing_type, check.pin, check.table): check.moves for check, _ in made} == expected
    for check, states in made:
        for state in states:
            levels = dict(state)
            assert levels["RESET_B"] == (0 if check.timing_type in ("recovery_rising", "removal_rising") else 1)
            if check.pin == "T":
                assert levels["T"] == 1 - check.level and levels["CLK"] == 0


def test_setup_and_hold_run_from_both_stored_bits(tffr):
    cell, found_flop = tffr
    made = {(check.timing_type, check.table): states for check, states in sequential.checks(cell, found_flop)}
    assert sorted(dict(state)["Q"] for state in made[("setup_rising", "rise_constraint")]) == [0, 1]
    assert sorted(dict(state)["Q"] for state in made[("hold_rising", "fall_constraint")]) == [0, 1]


def test_clock_pulses_run_from_both_stored_bits_and_the_clear_pulse_from_a_one(tffr):
    cell, found_flop = tffr
    made = {(check.pin, check.table): states for check, states in sequential.checks(cell, found_flop)
            if check.pulse}
    assert sorted(dict(state)["Q"] for state in made[("CLK", "rise_constraint")]) == [0, 1]
    assert sorted({dict(state)["Q"] for state in made[("CLK", "fall_constraint")]}) == [0, 1]
    assert {dict(state)["Q"] for state in made[("RESET_B", "fall_constraint")]} == {1}


def test_a_flop_without_a_clear_is_refused(tffr):
    cell, _ = tffr
    bare = table.Cell(cell.name, cell.drive, cell.height, cell.inputs, cell.outputs, cell.functions, cell.stages,
                      cell.n_width_um, cell.p_width_um, state=table.State("IQ", "CLK", cell.state.next_state))
    with pytest.raises(flop.FlopError, match="clear"):
        flop.flop_of(bare)


# The side of the clock edge that each check's constrained edge takes, read from the timing type alone
BEFORE_THE_CLOCK = {"setup_rising": True, "recovery_rising": True, "hold_rising": False, "removal_rising": False}


@pytest.mark.parametrize("pin_slew, related_slew", [(0.0186, 0.5), (0.5, 0.0186)])
def test_each_check_puts_its_edge_on_its_side_of_the_clock(tffr, pin_slew, related_slew):
    cell, found_flop = tffr
    offset, wait = 0.137, 1.0
    made = sequential.checks(cell, found_flop)
    assert {check.timing_type for check, _ in made} == set(BEFORE_THE_CLOCK) | {"min_pulse_width"}
    for check, states in made:
        for state in states:
            assert dict(state)[check.pin] == 1 - check.level
            assert check.pulse or dict(state)[check.related] == 0
        run = sequential.constraint_run(check, offset, pin_slew, related_slew, GRID, 0.001, wait)
        if check.pulse:
            first, second = run.edges
            print(f"{check.name}: {check.pin} at {first.time:.4f} and {second.time:.4f} ns")
            assert (first.pin, second.pin) == (check.pin, check.pin)
            assert (first.level, second.level) == (check.level, 1 - check.level)
            assert second.time - first.time == pytest.approx(offset)
            assert first.time - first.ramp / 2 == pytest.approx(clocked.LEAD_NS)
            assert run.timed_from == (first.time if check.timed == "first" else second.time)
            assert run.end == pytest.approx(second.time + second.ramp / 2 + wait)
            continue
        (edge,) = [edge for edge in run.edges if edge.pin == check.pin]
        (clock,) = [edge for edge in run.edges if edge.pin == check.related]
        print(f"{check.name}: {check.pin} at {edge.time:.4f} ns, {check.related} at {clock.time:.4f} ns")
        assert edge.level == check.level and clock.level == 1
        if BEFORE_THE_CLOCK[check.timing_type]:
            assert edge.time < clock.time
            assert clock.time - edge.time == pytest.approx(offset)
        else:
            assert edge.time > clock.time
            assert edge.time - clock.time == pytest.approx(offset)
        assert run.timed_from == clock.time
        assert min(edge.time - edge.ramp / 2, clock.time - clock.ramp / 2) == pytest.approx(clocked.LEAD_NS)
        assert run.end == pytest.approx(max(edge.time + edge.ramp / 2, clock.time + clock.ramp / 2) + wait)


# The worst side state at each point, from two side states of a 2 by 3 table and of a pulse width
SETUP = sequential.Check("T", "CLK", "setup_rising", "rise_constraint", 1, True, True)
PULSE = sequential.Check("CLK", "CLK", "min_pulse_width", "rise_constraint", 1, True, True, "first")
WORST_GRID = ConstraintGrid((0.0186, 0.5), (0.0186, 0.5, 1.263), (0.0186, 0.5))
LOW = clocked.Start((("CLK", 0), ("T", 0), ("RESET_B", 1)), (("Q", 0), ("SB", 1)))
HIGH = clocked.Start((("CLK", 0), ("T", 0), ("RESET_B", 1)), (("Q", 1), ("SB", 0)))
SETUP_BY_STATE = [{(0, 0): 0.10, (0, 1): 0.30, (0, 2): -0.05, (1, 0): 0.21, (1, 1): 0.20, (1, 2): 0.44},
                  {(0, 0): 0.12, (0, 1): 0.25, (0, 2): -0.02, (1, 0): 0.21, (1, 1): 0.26, (1, 2): 0.40}]
PULSE_BY_STATE = [{(0,): 0.15, (1,): 0.40}, {(0,): 0.18, (1,): 0.35}]


def constraint_results(order):
    """Two jobs, each from one stored state: the low one holds setup's state 0 and the pulse's state 1."""
    low = sequential.Job("ud_tffr_1", "typ_1p20V_25C", "checks 0", "constraint", (LOW,),
                         checks=((SETUP, 0), (PULSE, 1)))
    high = sequential.Job("ud_tffr_1", "typ_1p20V_25C", "checks 1", "constraint", (HIGH,),
                          checks=((PULSE, 0), (SETUP, 1)))
    runs = sequential.Job("ud_tffr_1", "typ_1p20V_25C", "clock rise 0", "runs", (LOW,))
    results = {
        low: {"tables": {0: {"values": SETUP_BY_STATE[0], "raised": [[1, 2]]},
                         1: {"values": PULSE_BY_STATE[1], "raised": []}}, "trials": 7},
        high: {"tables": {0: {"values": PULSE_BY_STATE[0], "raised": [[1]]},
                          1: {"values": SETUP_BY_STATE[1], "raised": [[1, 2], [0, 0]]}}, "trials": 5},
        runs: [],
    }
    return {job: results[job] for job in sorted(results, key=lambda job: order.index(job.key))}


@pytest.mark.parametrize("order", [["checks 0", "clock rise 0", "checks 1"], ["checks 1", "checks 0", "clock rise 0"]])
def test_the_worst_side_state_is_kept_at_every_point(order):
    found = sequential.worst_constraints(constraint_results(order), WORST_GRID, "Q")
    for item in found:
        print(f"{item['timing_type']} {item['pin']}: {item['values']}")
    low = {"CLK": 0, "T": 0, "RESET_B": 1, "Q": 0}
    high = {"CLK": 0, "T": 0, "RESET_B": 1, "Q": 1}
    assert found == [
        {"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint",
         "moves": True, "values": [0.18, 0.40], "states": [high, low], "per_state": [[0.15, 0.40], [0.18, 0.35]],
         "raised_at_largest_load": [(1,)]},
        {"pin": "T", "related": "CLK", "timing_type": "setup_rising", "table": "rise_constraint", "moves": True,
         "values": [[0.12, 0.30, -0.02], [0.21, 0.26, 0.44]], "states": [low, high],
         "per_state": [[0.10, 0.30, -0.05, 0.21, 0.20, 0.44], [0.12, 0.25, -0.02, 0.21, 0.26, 0.40]],
         "raised_at_largest_load": [(0, 0), (1, 2)]},
    ]


def test_a_side_state_without_a_value_at_a_point_fails():
    results = constraint_results(["checks 0", "checks 1", "clock rise 0"])
    high = next(job for job in results if job.key == "checks 1")
    results[high] = {"tables": {0: {"values": PULSE_BY_STATE[0], "raised": []},
                                1: {"values": {**SETUP_BY_STATE[1], (1, 2): None}, "raised": []}}, "trials": 5}
    with pytest.raises(sequential.search.SearchError):
        sequential.worst_constraints(results, WORST_GRID, "Q")
