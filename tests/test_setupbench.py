# Setup bench of ud_tffr_1: T at its Liberty setup against a clock at its Liberty widths

import pytest

from conftest import CASES, ROOT
from udal import pulsebench, setupbench
from udal.characterise import liberty_read
from udal.characterise.liberty_read import Table

CASE = CASES / "setup_liberty.lib"
# 0.2 ns lies this far along from 0.0186 to 0.51636 ns
SHARE = (0.2 - 0.0186) / (0.51636 - 0.0186)


def case_text(*swaps):
    text = CASE.read_text()
    for old, new in swaps:
        assert old in text, f"the case lacks {old!r}"
        text = text.replace(old, new, 1)
    return text


def limits_of(tmp_path, *swaps):
    path = tmp_path / "case.lib"
    path.write_text(case_text(*swaps))
    return setupbench.read_limits(path)


# Interpolation

def test_a_value_between_two_slews_lies_on_the_line_between_them():
    # 0.24 + 0.364432 x (0.495 - 0.24), by hand
    assert setupbench.interpolated((0.0186, 0.51636), (0.24, 0.495), 0.2) == pytest.approx(0.332930, abs=1e-6)
    assert setupbench.interpolated((0.0186, 0.51636), (0.495, 0.24), 0.2) == pytest.approx(0.402070, abs=1e-6)


def test_the_index_ends_give_their_own_values():
    assert setupbench.interpolated((0.0186, 0.51636, 1.263), (1, 2, 4), 0.0186) == 1
    assert setupbench.interpolated((0.0186, 0.51636, 1.263), (1, 2, 4), 1.263) == 4


@pytest.mark.parametrize("index, values, at, message", [
    ((0.0186, 0.51636), (1, 2), 0.0185, "outside"),
    ((0.0186, 0.51636), (1, 2), 0.51637, "outside"),
    ((0.51636, 0.0186), (1, 2), 0.2, "not rising"),
    ((0.0186, 0.51636), (1, 2, 3), 0.2, "index of 2"),
])
def test_a_point_or_index_the_bench_cannot_read_fails(index, values, at, message):
    with pytest.raises(pulsebench.BenchError, match=message):
        setupbench.interpolated(index, values, at)


def test_the_diagonal_interpolates_in_both_indices():
    table = Table([0.0186, 0.51636], [0.0186, 0.51636], [[0.24, 0.384], [0.352, 0.495]])
    # Row values 0.292478 and 0.404114, then 0.292478 + 0.364432 x 0.111636, by hand
    assert setupbench.diagonal(table, 0.2, "setup", "case") == pytest.approx(0.333162, abs=1e-6)
    flipped = Table([0.0186, 0.51636], [0.0186, 0.51636], [[0.24, 0.352], [0.384, 0.495]])
    assert setupbench.diagonal(flipped, 0.2, "setup", "case") == pytest.approx(0.333162, abs=1e-6)


def test_a_table_with_unequal_indices_fails():
    table = Table([0.0186, 0.51636], [0.0186, 1.263], [[0.24, 0.384], [0.352, 0.495]])
    with pytest.raises(pulsebench.BenchError, match="two equal indices"):
        setupbench.diagonal(table, 0.2, "setup", "case")


# Liberty reading

def test_points_hold_every_table_slew_and_the_slew_between(tmp_path):
    limits = limits_of(tmp_path)
    print(limits.points)
    assert [point.slew for point in limits.points] == [0.0186, 0.2, 0.51636]
    assert [point.between for point in limits.points] == [False, True, False]
    first, middle, last = limits.points
    assert (first.high, first.low, first.rise_setup, first.fall_setup) == (0.21, 0.19, 0.24, 0.024)
    assert (last.high, last.low, last.rise_setup, last.fall_setup) == (0.52, 0.44, 0.495, -0.003)
    assert middle.high == pytest.approx(0.21 + SHARE * 0.31)
    assert middle.low == pytest.approx(0.19 + SHARE * 0.25)
    assert middle.rise_setup == pytest.approx(0.333162, abs=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_rising;", "timing_type : recovery_rising;", "0 setup_rising groups"),
    ("timing_type : hold_rising;", "timing_type : setup_rising;", "2 setup_rising groups"),
    ('fall_constraint (constraint_2x2) {\n          values ("0.024', 'fall_power (constraint_2x2) {\n          values ("0.024',
     "no fall_constraint"),
    ('index_2 ("0.0186, 0.51636");\n  }\n  lu_table_template (width_2)',
     'index_2 ("0.0186, 0.6");\n  }\n  lu_table_template (width_2)', "two equal indices"),
])
def test_missing_or_odd_setup_tables_fail(tmp_path, old, new, message):
    with pytest.raises((pulsebench.BenchError, liberty_read.LibertyError), match=message):
        limits_of(tmp_path, (old, new))


def test_a_garbled_setup_table_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError):
        limits_of(tmp_path, ('values ("0.24, 0.384", "0.352, 0.495")', 'values ("0.24, 0.384", "0.352")'))


def test_a_width_slew_outside_the_setup_index_fails(tmp_path):
    with pytest.raises(pulsebench.BenchError, match="not a slew of the setup tables"):
        limits_of(tmp_path, ('index_1 ("0.0186, 0.51636");\n  }\n  cell', 'index_1 ("0.0186, 0.5");\n  }\n  cell'))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError):
        setupbench.read_limits(tmp_path / "none.lib")


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_committed_liberty_reads(corner):
    limits = setupbench.read_limits(ROOT / "lib" / corner / "ud_tffr_1.lib")
    assert [point.slew for point in limits.points] == [0.0186, 0.2, 0.51636, 1.263, 2.5074]


# Runs

def clock_rises(run):
    return [edge.time for edge in run.edges if edge.pin == pulsebench.CLOCK and edge.level == 1]


@pytest.mark.parametrize("level", [1, 0])
def test_t_moves_its_setup_before_the_rise_after_the_lead_pulses(tmp_path, level):
    limits = limits_of(tmp_path)
    point = limits.points[2]
    run = setupbench.plan_run(point, level, 2, limits)
    rises = clock_rises(run)
    moves = [edge for edge in run.edges if edge.pin == pulsebench.TOGGLE]
    setup = point.rise_setup if level else point.fall_setup
    print(rises, moves)
    assert len(rises) == setupbench.PULSES_BEFORE + 2 and len(moves) == 1
    assert moves[0].level == level and run.toggle_start == 1 - level
    assert rises[setupbench.PULSES_BEFORE] - moves[0].time == pytest.approx(setup)
    falls = [edge.time for edge in run.edges if edge.pin == pulsebench.CLOCK and edge.level == 0]
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([point.high] * len(rises))
    assert [rise - fall for fall, rise in zip(falls, rises[1:])] == pytest.approx([point.low] * (len(rises) - 1))
    assert moves[0].ramp == run.ramp and moves[0].time - run.ramp / 2 >= pulsebench.RELEASE_NS


def test_the_sample_follows_the_last_rise_and_expects_each_move(tmp_path):
    limits = limits_of(tmp_path)
    point = limits.points[0]
    for level, count, expected in ((1, 1, 1), (1, 2, 0), (1, 3, 1), (0, 1, 0), (0, 2, 0)):
        run = setupbench.plan_run(point, level, count, limits)
        (sample,) = run.samples
        assert sample.time == pytest.approx(clock_rises(run)[-1] + limits.settle)
        assert sample.level == expected, (level, count)


def test_a_setup_reaching_back_past_the_rise_before_fails(tmp_path):
    limits = limits_of(tmp_path)
    point = limits.points[0]
    past = setupbench.Point(point.slew, point.high, point.low, point.high + point.low + 0.001, 0.0, False)
    with pytest.raises(pulsebench.BenchError, match="not set up for"):
        setupbench.plan_run(past, 1, 1, limits)
    inside = setupbench.Point(point.slew, point.high, point.low, point.high + point.low - 0.001, 0.0, False)
    assert setupbench.plan_run(inside, 1, 1, limits)


def test_every_point_has_three_rising_and_two_falling_runs(tmp_path):
    limits = limits_of(tmp_path)
    runs = setupbench.plan_runs(limits)
    assert len(runs) == 3 * (len(setupbench.RISES_AFTER_RISE) + len(setupbench.RISES_AFTER_FALL))


def test_the_deck_drives_t_by_its_own_edges(tmp_path):
    limits = limits_of(tmp_path)
    runs = setupbench.plan_runs(limits)[:2]
    text = pulsebench.deck_text(limits, runs, ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"], "h", "n", 1.2, "t")
    print(text)
    assert "vt t 0 PWL(0n 0 " in text
    assert text.count("alter @vt[pwl] = [ 0n 0 ") == 2


# Runs on the extracted cell

EXTRACTED = ROOT / "build" / "extracted" / f"{pulsebench.CELL}.spice"


@pytest.fixture(scope="module")
def netlist():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make models before the tests")
    return EXTRACTED


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(setupbench, "BETWEEN_SLEWS", ())
    monkeypatch.setattr(setupbench, "RISES_AFTER_RISE", (1, 2))
    monkeypatch.setattr(setupbench, "RISES_AFTER_FALL", (1,))


def run_case(tmp_path, netlist, widths, rise_setups, fall_setups):
    """The bench at the typical corner on the case Liberty with these widths and setups at both slews, at
    the two table slews only and with fewer runs, to keep the test short."""
    from test_pulsebench import header
    liberty = tmp_path / "case.lib"
    liberty.write_text(case_text(('values ("0.21, 0.52")', f'values ("{widths[0]}, {widths[0]}")'),
                                 ('values ("0.19, 0.44")', f'values ("{widths[1]}, {widths[1]}")'),
                                 ('values ("0.24, 0.384", "0.352, 0.495")',
                                  f'values ("{rise_setups}, {rise_setups}", "{rise_setups}, {rise_setups}")'),
                                 ('values ("0.024, -0.106", "0.13, -0.003")',
                                  f'values ("{fall_setups}, {fall_setups}", "{fall_setups}, {fall_setups}")')))
    path, vdd = header(tmp_path)
    outcome = setupbench.bench(liberty, path, netlist, tmp_path / "run", vdd, "test", 2)
    for miss in outcome.misses:
        print("wrong", miss)
    print("samples", outcome.samples, "wrong", outcome.wrong)
    return outcome


SAMPLES_OF_CASE = 2 * 2 * 3


def test_t_far_before_its_rise_with_wide_pulses_counts_none(tmp_path, netlist, short_runs):
    outcome = run_case(tmp_path, netlist, (1.0, 1.0), 0.8, 0.8)
    assert outcome.samples == SAMPLES_OF_CASE and outcome.wrong == (0, 0)


def test_t_moving_after_its_rise_counts_wrong_samples(tmp_path, netlist, short_runs):
    # T moves 0.3 ns after the rise that it is meant to be set up for, so that rise misses it
    outcome = run_case(tmp_path, netlist, (1.0, 1.0), -0.3, -0.3)
    assert outcome.samples == SAMPLES_OF_CASE
    assert outcome.wrong[0] > 0 and outcome.wrong[1] > 0
    assert any("T rises" in miss for miss in outcome.misses) and any("T falls" in miss for miss in outcome.misses)


# T far slower than the clock period, off the bench's diagonal

def slow_t_run(limits, point, setup, t_slew, count):
    """CLK at its widths from 1 ns after the release, T rising over t_slew / 0.6 with its 50% point setup
    before the third rise, Q sampled after count rises from that one."""
    grid = pulsebench.Grid(limits.thresholds)
    ramp, t_ramp = pulsebench.ramp_of(point.slew, grid), pulsebench.ramp_of(t_slew, grid)
    first = pulsebench.RELEASE_NS + t_ramp + setup
    rises = [first + number * (point.high + point.low) for number in range(setupbench.PULSES_BEFORE + count)]
    edges = [pulsebench.Edge(pulsebench.CLEAR, pulsebench.RELEASE_NS, 1, pulsebench.RELEASE_RAMP_NS)]
    for rise in rises:
        edges += [pulsebench.Edge(pulsebench.CLOCK, rise, 1, ramp),
                  pulsebench.Edge(pulsebench.CLOCK, rise + point.high, 0, ramp)]
    edges.append(pulsebench.Edge(pulsebench.TOGGLE, rises[setupbench.PULSES_BEFORE] - setup, 1, t_ramp))
    sample = pulsebench.Sample(rises[-1] + limits.settle, limits.levels[count], f"T slew {t_slew:g} ns, {count} rises")
    return pulsebench.Run(pulsebench.Pulse(point.slew, point.high, point.low), ramp, tuple(edges), (sample,),
                          sample.time + pulsebench.GUARD_NS, train=True, toggle_start=0)


@pytest.mark.xfail(strict=True, reason="listed miss: with T at 2.5074 ns against CLK at 0.0186 ns at "
                                       "typ_1p20V_25C, the second move after T rises at its setup is lost at the "
                                       "smallest load")
def test_t_slower_than_the_clock_period_is_taken_at_every_rise(tmp_path, netlist):
    from test_pulsebench import header
    library = liberty_read.read(ROOT / "lib" / "typ_1p20V_25C" / "ud_tffr_1.lib")
    rise, _ = setupbench.setup_tables(library.cell, "typ")
    limits = setupbench.read_limits(ROOT / "lib" / "typ_1p20V_25C" / "ud_tffr_1.lib")
    point = limits.points[0]
    setup = rise.values[rise.index_1.index(2.5074)][rise.index_2.index(point.slew)]
    runs = [slow_t_run(limits, point, setup, 2.5074, count) for count in (1, 2, 3)]
    path, vdd = header(tmp_path)
    outcome = pulsebench.simulate(limits, runs, path, netlist, tmp_path / "run", vdd, "slow T", 1, "test")
    for miss in outcome.misses:
        print("wrong", miss)
    assert outcome.wrong == (0, 0)
