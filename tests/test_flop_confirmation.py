# The flop's constraint values confirmed at the largest load, on a made-up flop without ngspice

import math
from pathlib import Path

import pytest

from conftest import ROOT
from udal import table
from udal.characterise import clocked, flop, search, sequential
from udal.characterise.corners import ConstraintGrid, Corner, Grid

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}
SMALL, LARGE = 0.001, 0.3
GRID = Grid((0.0186, 0.5), (SMALL, 0.1, LARGE), THRESHOLDS, Path("nokit.lib"))
CGRID = ConstraintGrid((0.0186, 0.5), (0.0186, 0.5), (0.0186, 0.5))

# The made-up flop works from these offsets at the smallest load, in ns, by timing type
WORKS_FROM_NS = {"setup_rising": 0.052, "hold_rising": 0.0173, "recovery_rising": 0.061,
                 "removal_rising": 0.0117, "min_pulse_width": 0.147}
# Its output crosses half supply this long after the deciding edge plus ln 2 times its time constant, which
# grows with the load as a drive-1 output's does
INTRINSIC_NS = 0.15
TAU_BASE_NS = 0.01
TAU_PER_PF_NS = 3.0
# Where it resolves late, its latch net sits at half supply until this long after the deciding edge
RESOLVED_NS = 2.5


class MadeUpFlop:
    """Outcomes of a flop that works where a trial's offset reaches its timing type's threshold at the run's
    load, and below works_below where that is given. Where it works a moving output crosses once, slowed by
    push in every run but the references of a job's first deck, and comes near its new rail as an RC would by
    the run's end; where it does not, the output does the opposite (stands where it should move, moves where
    it should stand). In a band of offsets just past the threshold it resolves late, RESOLVED_NS after the
    deciding edge, and then fails."""

    def __init__(self, checks, stored_output, extra=None, push=None, dead_from=None, late_band=0.0,
                 stuck_from=None, works_below=None):
        self.checks = {check.name: check for check in checks}
        self.works_below = works_below or {}
        self.stored_output = stored_output
        self.extra = extra or {}
        self.push = push or {}
        self.dead_from = dead_from
        self.late_band = late_band
        self.stuck_from = stuck_from
        self.decks = []

    def __call__(self, cell, corner, grid, ports, netlist, library, start, runs, folder, where, options):
        assert options == clocked.CONSTRAINT_OPTIONS
        # The first deck of a job holds its references
        reference = not self.decks
        self.decks.append(list(runs))
        found = [self.outcome(run, reference) for run in runs]
        for run, result in zip(runs, found):
            if self.stuck_from is not None and run.load >= self.stuck_from:
                result.ends["EN"] = CORNER.vdd / 2
        return found

    def offset(self, check, run):
        first, second = run.edges
        if check.pulse or check.timing_type in ("setup_rising", "recovery_rising"):
            return second.time - first.time
        return first.time - second.time

    def outcome(self, run, reference):
        check = self.checks[run.label.split(" at ")[0]]
        offset = self.offset(check, run)
        threshold = WORKS_FROM_NS[check.timing_type] + self.extra.get((check.name, run.load), 0.0)
        works = offset >= threshold + self.late_band
        if not reference and offset >= self.works_below.get((check.name, run.load), math.inf):
            works = False
        if self.dead_from is not None and run.load >= self.dead_from:
            works = False
        rail = CORNER.vdd * self.stored_output
        if offset >= threshold and not works and run.end < run.timed_from + RESOLVED_NS:
            return clocked.Outcome(first=None, second=None, highest=rail, lowest=rail, end=rail,
                                   ends={"EN": CORNER.vdd / 2, "Q": rail})
        if works != check.moves:
            return clocked.Outcome(first=None, second=None, highest=rail, lowest=rail, end=rail,
                                   ends={"EN": 0.0, "Q": rail})
        tau = TAU_BASE_NS + TAU_PER_PF_NS * run.load
        delay = INTRINSIC_NS + math.log(2) * tau
        if not reference:
            delay *= self.push.get(run.load, 1.0)
        crossing = run.timed_from + delay
        left = 0.5 * CORNER.vdd * math.exp(-(run.end - crossing) / tau)
        end = left if self.stored_output else CORNER.vdd - left
        return clocked.Outcome(first=crossing, second=None, highest=max(end, rail), lowest=min(end, rail), end=end,
                               ends={"EN": 0.0, "Q": end})


@pytest.fixture(scope="module")
def tffr():
    cell = table.load(ROOT / "cells" / "table.toml")["ud_tffr_1"]
    found_flop = flop.flop_of(cell)
    return cell, found_flop, flop.reachable(cell, found_flop)


def jobs_of(tffr):
    cell, found_flop, found = tffr
    return [job for job in sequential.plan_jobs(cell, found_flop, CORNER, GRID, found) if job.kind == "constraint"]


def made_up(job, **behaviour):
    return MadeUpFlop([check for check, _ in job.checks], job.starts[0].net_levels["Q"], **behaviour)


def run_job(tffr, job, fake, monkeypatch, tmp_path):
    """The job's constraint table with ngspice replaced by the made-up flop."""
    cell = tffr[0]
    monkeypatch.setattr(sequential, "simulate", fake)
    setting = {"constraint_grids": {CORNER.name: CGRID}}
    where = f"{cell.name} {CORNER.name} {job.key}"
    return sequential.constraint_table(job, setting, cell, CORNER, GRID, None, None, None, tmp_path, where)


def test_every_check_has_a_job_and_both_senses_of_output(tffr):
    jobs = jobs_of(tffr)
    checks = [check for job in jobs for check, _ in job.checks]
    print(f"{len(jobs)} constraint jobs, {len(checks)} tables")
    assert {check.moves for check in checks} == {True, False}
    assert {check.timing_type for check in checks} == set(WORKS_FROM_NS)


def test_values_that_work_at_both_loads_pass(tffr, monkeypatch, tmp_path):
    for job in jobs_of(tffr):
        fake = made_up(job)
        result = run_job(tffr, job, fake, monkeypatch, tmp_path)
        points = sum(len(sequential.constraint_points(check, CGRID)) for check, _ in job.checks)
        print(f"{job.key}: {len(job.checks)} tables, {points} points, {result['trials']} trials in "
              f"{result['decks']} decks, {result['confirmations']} at the largest load")
        assert result["decks"] == len(fake.decks)
        assert result["trials"] == sum(len(deck) for deck in fake.decks)
        assert result["confirmations"] == 2 * points
        first, last = fake.decks[0], fake.decks[-1]
        assert [run.load for run in first] == [SMALL] * points + [LARGE] * points
        assert [run.load for run in last] == [LARGE] * points
        assert all(run.load == SMALL for deck in fake.decks[1:-1] for run in deck)
        for position, (check, _) in enumerate(job.checks):
            for point, value in result["tables"][position]["values"].items():
                threshold = WORKS_FROM_NS[check.timing_type]
                assert threshold - 1e-4 <= value <= threshold + search.RESOLUTION_NS + 1e-4


def test_the_confirmation_runs_watch_the_output_settle_at_the_largest_load(tffr, monkeypatch, tmp_path):
    job = jobs_of(tffr)[0]
    fake = made_up(job)
    run_job(tffr, job, fake, monkeypatch, tmp_path)
    for run in fake.decks[-1]:
        watched = run.end - run.timed_from
        print(f"{run.label}: watched {watched:.3f} ns")
        assert watched >= clocked.output_settle_ns(LARGE)


def test_a_value_that_fails_at_the_largest_load_is_searched_again_there(tffr, monkeypatch, tmp_path):
    for job in jobs_of(tffr):
        check = job.checks[-1][0]
        position = len(job.checks) - 1
        # Make the largest load need 1.5 ps more than the smallest, just past the search's resolution
        result = run_job(tffr, job, made_up(job, extra={(check.name, LARGE): 0.0015}), monkeypatch, tmp_path)
        table = result["tables"][position]
        threshold = WORKS_FROM_NS[check.timing_type] + 0.0015
        print(f"{job.key} {check.name}: {table['values']}, raised at {table['raised']}")
        assert sorted(map(tuple, table["raised"])) == sorted(sequential.constraint_points(check, CGRID))
        for value in table["values"].values():
            assert threshold - 1e-4 <= value <= threshold + search.RESOLUTION_NS + 1e-4
        for other in range(position):
            assert result["tables"][other]["raised"] == []


def test_a_value_that_no_search_at_the_largest_load_can_find_stops_the_run(tffr, monkeypatch, tmp_path):
    job = jobs_of(tffr)[0]
    check = job.checks[-1][0]
    # The largest load works only in a window 0.5 ps wide, 20 ps past the value found, which the search's
    # doubling steps pass over
    threshold = WORKS_FROM_NS[check.timing_type] + 0.02
    behaviour = {"extra": {(check.name, LARGE): 0.02}, "works_below": {(check.name, LARGE): threshold + 0.0005}}
    with pytest.raises(sequential.SequentialError, match="still disturbed at the upper limit") as error:
        run_job(tffr, job, made_up(job, **behaviour), monkeypatch, tmp_path)
    print(error.value)
    assert f"searched again at {LARGE:g} pF: {check.name} at point " in str(error.value)


def test_a_raised_value_that_fails_at_the_smallest_load_stops_the_run(tffr, monkeypatch, tmp_path):
    job = jobs_of(tffr)[0]
    check = job.checks[-1][0]
    # The largest load needs 20 ps more, and the smallest stops working 10 ps past its own threshold
    behaviour = {"extra": {(check.name, LARGE): 0.02},
                 "works_below": {(check.name, SMALL): WORKS_FROM_NS[check.timing_type] + 0.01}}
    with pytest.raises(sequential.SequentialError, match=f"found at {LARGE:g} pF fails") as error:
        run_job(tffr, job, made_up(job, **behaviour), monkeypatch, tmp_path)
    print(error.value)
    assert f"load {SMALL:g} pF" in str(error.value)


def test_a_value_with_room_at_the_largest_load_passes(tffr, monkeypatch, tmp_path):
    job = jobs_of(tffr)[0]
    check = job.checks[-1][0]
    result = run_job(tffr, job, made_up(job, extra={(check.name, LARGE): -0.0005}), monkeypatch, tmp_path)
    assert result["confirmations"] > 0


def moving_job(tffr):
    return next(job for job in jobs_of(tffr) if any(check.moves for check, _ in job.checks))


@pytest.mark.parametrize("push, passes", [(1.09, True), (1.11, False)])
def test_the_push_out_at_the_largest_load_is_against_its_own_reference(tffr, monkeypatch, tmp_path, push, passes):
    job = moving_job(tffr)
    if passes:
        result = run_job(tffr, job, made_up(job, push={LARGE: push}), monkeypatch, tmp_path)
        print(f"pushed out {push}: passes with {result['confirmations']} runs at the largest load")
        assert all(table["raised"] == [] for table in result["tables"].values())
        return
    # The made-up flop pushes out every trial at the largest load alike, so no value can be found there
    with pytest.raises(sequential.SequentialError, match="still disturbed at the upper limit") as error:
        run_job(tffr, job, made_up(job, push={LARGE: push}), monkeypatch, tmp_path)
    print(f"pushed out {push}: {error.value}")
    check = next(check for check, _ in job.checks if check.moves)
    assert f"searched again at {LARGE:g} pF: {check.name} at point " in str(error.value)


def test_a_reference_that_fails_at_the_largest_load_stops_the_run_before_the_searches(tffr, monkeypatch, tmp_path):
    job = moving_job(tffr)
    fake = made_up(job, dead_from=LARGE)
    with pytest.raises(sequential.SequentialError, match="does not move cleanly") as error:
        run_job(tffr, job, fake, monkeypatch, tmp_path)
    print(error.value)
    assert f"load {LARGE:g} pF" in str(error.value)
    assert f"load {SMALL:g} pF" not in str(error.value)
    assert len(fake.decks) == 1


def test_the_watch_at_the_smallest_load_is_that_of_the_searches_before():
    for reference in (0.05, 0.2, 0.6, 1.0):
        before = (1 + clocked.PUSH_OUT) * reference + max(clocked.TAIL_NS, clocked.TAIL_SHARE * reference)
        assert clocked.watch_ns(reference, SMALL) == before
    assert clocked.watch_ns(0.2, LARGE) == (1 + clocked.PUSH_OUT) * 0.2 + clocked.output_settle_ns(LARGE)


def test_a_cell_still_resolving_at_the_end_of_a_search_trial_is_disturbed(tffr, monkeypatch, tmp_path):
    # Within 2 ps past its threshold the made-up flop resolves after the searches' watch at the smallest
    # load ends, and then fails. Judged by its output alone it would pass there and fail the confirmation,
    # whose watch at the largest load is longer.
    for job in jobs_of(tffr):
        result = run_job(tffr, job, made_up(job, late_band=0.002), monkeypatch, tmp_path)
        for position, (check, _) in enumerate(job.checks):
            values = result["tables"][position]["values"].values()
            print(f"{job.key} {check.name}: {sorted(values)}")
            assert min(values) >= WORKS_FROM_NS[check.timing_type] + 0.002 - 1e-9


def test_the_watch_of_a_search_trial_ends_before_the_made_up_flop_resolves():
    assert clocked.watch_ns(clocked.DELAY_GUESS_NS, SMALL) < RESOLVED_NS < clocked.watch_ns(clocked.DELAY_GUESS_NS, LARGE)


def test_a_reference_that_has_not_decided_at_the_largest_load_stops_the_run(tffr, monkeypatch, tmp_path):
    job = jobs_of(tffr)[0]
    fake = made_up(job, stuck_from=LARGE)
    with pytest.raises(sequential.SequentialError, match="the cell has not decided") as error:
        run_job(tffr, job, fake, monkeypatch, tmp_path)
    print(error.value)
    assert "and EN ends at 0.600 V" in str(error.value)
    assert len(fake.decks) == 1
