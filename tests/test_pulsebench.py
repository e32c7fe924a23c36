# Minimum CLK pulse bench of ud_tffr_1

import re
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from udal import pulsebench, truth
from udal.characterise import corners, liberty_read

CASE = CASES / "pulse_liberty.lib"
EXTRACTED = ROOT / "build" / "extracted" / f"{pulsebench.CELL}.spice"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
# Times in the deck have seven significant digits, a few 0.01 ps at these lengths
TIME_TOLERANCE_NS = 1e-5
ALTER_CLK = re.compile(r"^alter @vclk\[pwl\] = \[ (.*) \]$", re.MULTILINE)
MEASURE = re.compile(r"^meas tran (q0_\d+_\d+) find v\(q0\) at=(\S+)n$", re.MULTILINE)


def case_text(*swaps):
    """The case Liberty with each (old, new) text replaced once, where old must occur."""
    text = CASE.read_text()
    for old, new in swaps:
        assert old in text, f"the case lacks {old!r}"
        text = text.replace(old, new, 1)
    return text


def limits_of(tmp_path, *swaps, name="case.lib"):
    path = tmp_path / name
    path.write_text(case_text(*swaps))
    return pulsebench.read_limits(path)


# Liberty reading

def test_widths_are_the_clock_high_and_low_tables(tmp_path):
    limits = limits_of(tmp_path)
    print("pulses", limits.pulses)
    assert limits.pulses == (pulsebench.Pulse(0.0186, 0.21, 0.19), pulsebench.Pulse(0.51636, 0.52, 0.44))


def test_widths_follow_the_table_names_in_the_other_order(tmp_path):
    limits = limits_of(tmp_path, ("rise_constraint (width_2) {\n          values (\"0.21, 0.52\")",
                                  "rise_constraint (width_2) {\n          values (\"0.19, 0.44\")"),
                       ("fall_constraint (width_2) {\n          values (\"0.19, 0.44\")",
                        "fall_constraint (width_2) {\n          values (\"0.21, 0.52\")"))
    print("pulses", limits.pulses)
    assert [(pulse.high, pulse.low) for pulse in limits.pulses] == [(0.19, 0.21), (0.44, 0.52)]


@pytest.mark.parametrize("index, largest, smallest", [('"0.001, 0.0234"', 0.0234, 0.001),
                                                      ('"0.0234, 0.001"', 0.0234, 0.001),
                                                      ('"0.05, 0.0234"', 0.05, 0.0234)])
def test_loads_are_the_greatest_and_least_of_the_load_index(tmp_path, index, largest, smallest):
    limits = limits_of(tmp_path, ('index_2 ("0.001, 0.0234")', f"index_2 ({index})"))
    print(index, "loads", limits.loads)
    assert limits.loads == (largest, smallest)


def test_sample_time_takes_the_rise_where_it_is_slower(tmp_path):
    limits = limits_of(tmp_path)
    print("settle", limits.settle)
    assert limits.settle == pytest.approx(pulsebench.SAMPLE_MARGIN * (0.49 + 0.21))


def test_sample_time_takes_the_fall_where_it_is_slower(tmp_path):
    limits = limits_of(tmp_path, ('values ("0.3, 0.39", "0.33, 0.42")', 'values ("0.3, 0.39", "0.33, 0.62")'))
    print("settle", limits.settle)
    assert limits.settle == pytest.approx(pulsebench.SAMPLE_MARGIN * (0.62 + 0.17))


def test_sample_time_reads_the_largest_load_only(tmp_path):
    limits = limits_of(tmp_path, ('values ("0.35, 0.46", "0.39, 0.49")', 'values ("0.35, 0.46", "0.99, 0.49")'))
    print("settle", limits.settle)
    assert limits.settle == pytest.approx(pulsebench.SAMPLE_MARGIN * (0.49 + 0.21))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : min_pulse_width;\n        rise", "timing_type : setup_rising;\n        rise",
     "min_pulse_width groups on CLK"),
    ("fall_constraint (width_2) {\n          values (\"0.19, 0.44\");\n        }", "", "no fall_constraint"),
    ("rise_constraint (width_2) {\n          values (\"0.21, 0.52\");\n        }", "", "no rise_constraint"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "falling_edge"),
    ('related_pin : "CLK";\n        timing_sense', 'related_pin : "T";\n        timing_sense',
     "rising_edge groups from CLK"),
    ("clear : \"!RESET_B\";", "", "no ff group with a clear"),
    ("slew_upper_threshold_pct_rise : 80;", "", "no slew_upper_threshold_pct_rise"),
])
def test_missing_table_fails(tmp_path, old, new, message):
    with pytest.raises((pulsebench.BenchError, liberty_read.LibertyError), match=message) as caught:
        limits_of(tmp_path, (old, new))
    print("refused:", caught.value)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.21, 0.52")', 'values ("0.21, 0.5x2")', "not a number"),
    ('values ("0.19, 0.44")', 'values ("0.19")', "one row of 2 numbers"),
    ('values ("0.19, 0.44")', 'values ("0.19, -0.44")', "not all positive"),
    ('values ("0.21, 0.52")', 'values ("0.21, 0")', "not all positive"),
    ('cell_fall (delay_2x2) {', 'cell_fall (delay_2x2) {\n          index_2 ("0.001, 0.03");',
     "disagree on the load index"),
    ('fall_constraint (width_2) {', 'fall_constraint (width_2) {\n          index_1 ("0.0186, 0.6");',
     "different slew indices"),
    ('index_2 ("0.001, 0.0234")', 'index_2 ("0, 0.0234")', "not positive"),
    ('next_state : "(T*!IQ)+(!T*IQ)"', 'next_state : "(T*!IQ)+(!T*IQX)"', "unknown net"),
    ('clear : "!RESET_B"', 'clear : "RESET_B"', "is not RESET_B low"),
    ("cell (ud_tffr_1)", "cell (ud_tffr_2)", "not ud_tffr_1"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    with pytest.raises((pulsebench.BenchError, liberty_read.LibertyError), match=message) as caught:
        limits_of(tmp_path, (old, new))
    print("refused:", caught.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError, match="missing"):
        pulsebench.read_limits(tmp_path / "none.lib")


def test_committed_liberty_reads_at_both_corners():
    for corner in corners.load_corners(ROOT / corners.LIMITS):
        limits = pulsebench.read_limits(ROOT / "lib" / corner.name / f"{pulsebench.CELL}.lib")
        print(corner.name, limits.pulses, limits.loads, f"{limits.settle:.3f} ns")
        assert len(limits.pulses) >= 2 and limits.loads[0] > limits.loads[1]


# Expected levels

def test_expected_levels_toggle_from_the_clear(tmp_path):
    limits = limits_of(tmp_path)
    print("levels", limits.levels)
    assert limits.levels == (0, 1) * 9


def test_expected_levels_follow_the_liberty_function(tmp_path):
    holding = limits_of(tmp_path, ('next_state : "(T*!IQ)+(!T*IQ)"', 'next_state : "(T*IQ)+(!T*!IQ)"'))
    inverted = limits_of(tmp_path, ('function : "IQ"', 'function : "!IQ"'))
    print("hold", holding.levels, "inverted", inverted.levels)
    assert holding.levels == (0,) * 18
    assert inverted.levels == (1, 0) * 9


def toggling_values(limits, runs, vdd, level_of=lambda sample: sample.level):
    """Log values of a cell that does what the samples expect, or what level_of says."""
    return {pulsebench.probe(position, run_index, sample_index): vdd * level_of(sample)
            for position in range(len(limits.loads)) for run_index, run in enumerate(runs)
            for sample_index, sample in enumerate(run.samples)}


def test_judge_passes_a_cell_that_toggles(tmp_path):
    limits = limits_of(tmp_path)
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    outcome = pulsebench.judge(toggling_values(limits, runs, VDD), limits, runs, VDD)
    print(outcome)
    assert outcome.samples == 24 and outcome.wrong == (0, 0)


def test_judge_catches_a_swapped_expectation(tmp_path):
    limits = limits_of(tmp_path)
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    swapped = replace(limits, levels=(0, 0, 1, 1, 0, 1))
    swapped_runs = [pulsebench.plan_run(pulse, swapped) for pulse in swapped.pulses]
    outcome = pulsebench.judge(toggling_values(limits, runs, VDD), swapped, swapped_runs, VDD)
    print(outcome.wrong, outcome.misses[:2])
    assert outcome.wrong == (4, 4)


def test_judge_counts_one_sample_past_the_limit_and_half_supply_as_wrong(tmp_path):
    limits = limits_of(tmp_path)
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    values = toggling_values(limits, runs, VDD)
    values[pulsebench.probe(0, 1, 3)] = VDD / 2 - 0.01
    outcome = pulsebench.judge(values, limits, runs, VDD)
    print(outcome.misses)
    assert outcome.wrong == (1, 0) and outcome.wrong_samples == 1
    values[pulsebench.probe(0, 1, 3)] = VDD / 2 + 0.01
    values[pulsebench.probe(1, 0, 2)] = VDD / 2
    outcome = pulsebench.judge(values, limits, runs, VDD)
    assert outcome.wrong == (0, 1)


def test_a_missing_measure_fails(tmp_path):
    limits = limits_of(tmp_path)
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    values = toggling_values(limits, runs, VDD)
    log = "\n".join(f"{name} = {value:g}" for name, value in values.items() if name != "q1_1_5")
    with pytest.raises(pulsebench.BenchError, match="q1_1_5"):
        pulsebench.log_values(log, limits, runs)
    assert pulsebench.log_values(log + "\nq1_1_5 = 1.2\n", limits, runs)["q1_1_5"] == 1.2
    with pytest.raises(pulsebench.BenchError, match="trouble"):
        pulsebench.log_values(log + "\nError: measure q1_1_5 failed\n", limits, runs)


# The deck

def crossings(points, volts):
    """Times where a PWL crosses volts, each with its direction."""
    found = []
    for (time, level), (after, next_level) in zip(points, points[1:]):
        if (level - volts) * (next_level - volts) < 0:
            found.append((time + (after - time) * (volts - level) / (next_level - level), next_level > level))
    return found


def clock_waves(text):
    waves = []
    for match in ALTER_CLK.finditer(text):
        fields = match.group(1).split()
        waves.append([(float(time.removesuffix("n")), float(volts)) for time, volts in zip(fields[::2], fields[1::2])])
    return waves


def deck_of(limits, vdd=VDD):
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    ports = ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"]
    return runs, pulsebench.deck_text(limits, runs, ports, "header.spice", "cells.spice", vdd, "test")


@pytest.mark.parametrize("lib", ["case", "typ_1p20V_25C", "slow_1p08V_125C"])
def test_deck_puts_clock_edges_the_liberty_width_apart(tmp_path, lib):
    path = CASE if lib == "case" else ROOT / "lib" / lib / f"{pulsebench.CELL}.lib"
    limits = pulsebench.read_limits(path)
    _, text = deck_of(limits)
    waves = clock_waves(text)
    assert len(waves) == len(limits.pulses)
    for pulse, wave in zip(limits.pulses, waves):
        middle = crossings(wave, VDD / 2)
        rises = [time for time, rising in middle if rising]
        falls = [time for time, rising in middle if not rising]
        high = [falls[0] - rises[0], falls[1] - rises[1]]
        low = [rises[3] - falls[2], rises[4] - falls[3]]
        print(f"slew {pulse.slew} ns: high {high}, low {low}, Liberty {pulse.high} and {pulse.low}")
        assert len(rises) == pulsebench.TOGGLES_PER_RUN and len(falls) == pulsebench.TOGGLES_PER_RUN - 1
        assert high == pytest.approx([pulse.high] * 2, abs=TIME_TOLERANCE_NS)
        assert low == pytest.approx([pulse.low] * 2, abs=TIME_TOLERANCE_NS)

        # Check the slew of the plain rise between the Liberty thresholds
        lower = max(time for time, rising in crossings(wave, 0.2 * VDD) if rising and time < rises[2])
        upper = min(time for time, rising in crossings(wave, 0.8 * VDD) if rising and time > rises[2])
        assert upper - lower == pytest.approx(pulse.slew, abs=TIME_TOLERANCE_NS)


def test_deck_samples_each_rise_after_it_settles_and_before_the_next_edge(tmp_path):
    limits = limits_of(tmp_path)
    runs, text = deck_of(limits)
    times = {name: float(time) for name, time in MEASURE.findall(text)}
    for run_index, wave in enumerate(clock_waves(text)):
        rises = [time for time, rising in crossings(wave, VDD / 2) if rising]
        starts = [time for (time, level), (_, after) in zip(wave, wave[1:]) if level != after]
        for rise_index, rise in enumerate(rises, start=1):
            sample = times[pulsebench.probe(0, run_index, rise_index)]
            between = [start for start in starts if rise < start <= sample]
            following = [start for start in starts if start > sample]
            print(f"run {run_index}: rise {rise:.4f} ns, sample {sample:.4f} ns, edges between {between}")
            assert sample == pytest.approx(rise + limits.settle, abs=TIME_TOLERANCE_NS)

            # Only the fall of a high pulse may start before the sample
            assert len(between) == (1 if rise_index <= 2 else 0)
            assert not following or following[0] >= sample + pulsebench.GUARD_NS - TIME_TOLERANCE_NS


def train_deck(limits, ratios, count):
    runs = [pulsebench.plan_train(pulse, *ratios, count, limits) for pulse in limits.pulses]
    ports = ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"]
    return runs, pulsebench.deck_text(limits, runs, ports, "header.spice", "cells.spice", VDD, "test")


@pytest.mark.parametrize("ratios", [(1, 1.3), (1.3, 1), (2, 1)])
@pytest.mark.parametrize("count", pulsebench.TRAIN_LENGTHS + pulsebench.LONG_TRAIN_LENGTHS)
@pytest.mark.parametrize("lib", ["case", "typ_1p20V_25C", "slow_1p08V_125C"])
def test_train_puts_each_phase_at_its_ratio_of_its_own_width(lib, ratios, count):
    path = CASE if lib == "case" else ROOT / "lib" / lib / f"{pulsebench.CELL}.lib"
    limits = pulsebench.read_limits(path)
    runs, text = train_deck(limits, ratios, count)
    for pulse, run, wave in zip(limits.pulses, runs, clock_waves(text)):
        middle = crossings(wave, VDD / 2)
        rises = [time for time, rising in middle if rising]
        falls = [time for time, rising in middle if not rising]
        high = [fall - rise for rise, fall in zip(rises, falls)]
        low = [rise - fall for fall, rise in zip(falls, rises[1:])]
        print(f"slew {pulse.slew} ns, train of {count} at {ratios}: high {high}, low {low}")
        assert len(rises) == len(falls) == count
        assert high == pytest.approx([ratios[0] * pulse.high] * count, abs=TIME_TOLERANCE_NS)
        assert low == pytest.approx([ratios[1] * pulse.low] * (count - 1), abs=TIME_TOLERANCE_NS)

        # Check the one sample, a sample delay after the last rise, and the level it expects
        assert [sample.time for sample in run.samples] == pytest.approx([rises[-1] + limits.settle],
                                                                        abs=TIME_TOLERANCE_NS)
        assert [sample.level for sample in run.samples] == [limits.levels[count]]


def test_train_releases_the_clear_a_guard_time_before_its_first_edge(tmp_path):
    limits = limits_of(tmp_path)
    for pulse in limits.pulses:
        run = pulsebench.plan_train(pulse, 1, 1, 3, limits)
        release = [edge for edge in run.edges if edge.pin == pulsebench.CLEAR]
        first = min(edge.time - edge.ramp / 2 for edge in run.edges if edge.pin == pulsebench.CLOCK)
        print(f"slew {pulse.slew}: release at {release[0].time} ns, first CLK edge starts at {first:.4f} ns")
        assert [edge.level for edge in release] == [1]
        assert first == pytest.approx(release[0].time + pulsebench.RELEASE_RAMP_NS / 2 + pulsebench.GUARD_NS)
        assert run.end >= run.samples[-1].time + pulsebench.GUARD_NS


def test_every_slew_has_its_single_pulses_and_every_train(tmp_path):
    limits = limits_of(tmp_path)
    runs = pulsebench.plan_runs(limits)
    trains = len(pulsebench.TRAIN_RATIOS) * len(pulsebench.TRAIN_LENGTHS) + len(pulsebench.LONG_TRAIN_LENGTHS)
    print(len(runs), "runs")
    assert len(runs) == len(limits.pulses) * (1 + trains)
    assert [run.train for run in runs[:trains + 1]] == [False] + [True] * trains
    assert {run.pulse.slew for run in runs} == {pulse.slew for pulse in limits.pulses}

    # Check that the long trains hold both phases at their Liberty widths
    for run, pulse in zip(runs[trains::trains + 1], limits.pulses):
        rises = [edge for edge in run.edges if edge.pin == pulsebench.CLOCK and edge.level == 1]
        assert len(rises) == pulsebench.LONG_TRAIN_LENGTHS[-1]
        assert (run.pulse.high, run.pulse.low) == (pulse.high, pulse.low)


def test_judge_counts_wrong_train_samples_apart(tmp_path):
    limits = limits_of(tmp_path)
    runs = pulsebench.plan_runs(limits)
    values = toggling_values(limits, runs, VDD)
    train = next(index for index, run in enumerate(runs) if run.train)
    single = next(index for index, run in enumerate(runs) if not run.train)
    values[pulsebench.probe(1, train, 0)] = VDD * (1 - runs[train].samples[0].level)
    values[pulsebench.probe(0, single, 2)] = VDD * (1 - runs[single].samples[2].level)
    outcome = pulsebench.judge(values, limits, runs, VDD)
    print(outcome.misses)
    assert outcome.wrong == (1, 1) and outcome.wrong_trains == 1
    assert "train of" in outcome.misses[1]


@pytest.mark.parametrize("count, sizes", [(1, [4]), (2, [2, 2]), (3, [1, 1, 2]), (4, [1, 1, 1, 1]), (9, [1, 1, 1, 1]),
                                          (0, [4])])
def test_parts_hold_whole_slews_in_order(count, sizes):
    limits = pulsebench.read_limits(ROOT / "lib" / TYPICAL / f"{pulsebench.CELL}.lib")
    runs = pulsebench.plan_runs(limits)
    found = pulsebench.parts(runs, count)
    print(count, [(first, len(mine)) for first, mine in found])
    assert [len({run.pulse.slew for run in mine}) for _, mine in found] == sizes
    assert [run for _, mine in found for run in mine] == runs
    assert [first for first, _ in found] == [runs.index(mine[0]) for _, mine in found]


def test_a_part_names_its_measures_from_its_first_run(tmp_path):
    limits = limits_of(tmp_path)
    runs = pulsebench.plan_runs(limits)
    (first, mine), = pulsebench.parts(runs[3:], 1)
    text = pulsebench.deck_text(limits, mine, ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"], "h", "n", VDD, "t", 3)
    names = [name for name, _ in MEASURE.findall(text)]
    print(names[:3])
    assert names[0] == pulsebench.probe(0, 3, 0) and names[-1] == pulsebench.probe(0, len(runs) - 1, 0)
    values = {pulsebench.probe(position, index, sample): 0.0 for position in range(2)
              for index, run in enumerate(mine, start=3) for sample in range(len(run.samples))}
    log = "\n".join(f"{name} = {value:g}" for name, value in values.items())
    assert pulsebench.log_values(log, limits, mine, 3) == values
    with pytest.raises(pulsebench.BenchError, match="lacks"):
        pulsebench.log_values(log, limits, mine)


def test_deck_refuses_a_cell_with_other_ports(tmp_path):
    limits = limits_of(tmp_path)
    runs = [pulsebench.plan_run(pulse, limits) for pulse in limits.pulses]
    with pytest.raises(pulsebench.BenchError, match="ports"):
        pulsebench.deck_text(limits, runs, ["Q", "QN", "CLK", "T", "RESET_B", "VDD", "VSS"], "h", "n", VDD, "t")


# Runs on the extracted cell

@pytest.fixture(scope="module")
def netlist():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make models before the tests")
    return EXTRACTED


def header(folder):
    corner = next(corner for corner in corners.load_corners(ROOT / corners.LIMITS) if corner.name == TYPICAL)
    path = folder / "header.spice"
    path.write_text(f"* {corner.name}\n.lib {truth.kit_file(None, truth.MODEL_LIBRARY)} {corner.model_section}\n"
                    f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return path, corner.vdd


def run_case(tmp_path, netlist, widths):
    """The bench at the typical corner on the case Liberty, every CLK width replaced by widths, with short
    trains at the widths themselves only, to keep the test short."""
    liberty = tmp_path / "case.lib"
    liberty.write_text(case_text(('values ("0.21, 0.52")', f'values ("{widths[0]}, {widths[0]}")'),
                                 ('values ("0.19, 0.44")', f'values ("{widths[1]}, {widths[1]}")')))
    path, vdd = header(tmp_path)
    outcome = pulsebench.bench(liberty, path, netlist, tmp_path / "run", vdd, "test")
    for miss in outcome.misses:
        print("wrong", miss)
    print("samples", outcome.samples, "wrong", outcome.wrong)
    return outcome


SAMPLES_OF_CASE = 2 * 2 * (6 + len(pulsebench.TRAIN_LENGTHS))


@pytest.fixture
def short_trains(monkeypatch):
    monkeypatch.setattr(pulsebench, "TRAIN_RATIOS", ((1, 1),))
    monkeypatch.setattr(pulsebench, "LONG_TRAIN_LENGTHS", ())


def test_pulses_far_too_narrow_count_wrong_samples(tmp_path, netlist, short_trains):
    outcome = run_case(tmp_path, netlist, (0.005, 0.005))
    assert outcome.samples == SAMPLES_OF_CASE
    assert outcome.wrong[0] > 0 and outcome.wrong[1] > 0 and outcome.wrong_trains > 0


def test_a_bench_in_two_parts_gives_what_one_deck_gives(tmp_path, netlist, short_trains):
    liberty = tmp_path / "case.lib"
    liberty.write_text(case_text(('values ("0.21, 0.52")', 'values ("0.12, 0.12")'),
                                 ('values ("0.19, 0.44")', 'values ("0.12, 0.12")')))
    path, vdd = header(tmp_path)
    whole = pulsebench.bench(liberty, path, netlist, tmp_path / "whole", vdd, "test")
    halves = pulsebench.bench(liberty, path, netlist, tmp_path / "halves", vdd, "test", 2)
    print("whole", whole.wrong, "halves", halves.wrong)
    assert sorted(halves.misses) == sorted(whole.misses) and halves.samples == whole.samples
    assert (tmp_path / "halves" / "part1").is_dir()


def test_wide_pulses_at_small_loads_count_none(tmp_path, netlist, short_trains):
    outcome = run_case(tmp_path, netlist, (1.0, 1.0))
    assert outcome.samples == SAMPLES_OF_CASE and outcome.wrong == (0, 0)
