# Clocked and transmission stages, and the switch-level walk of a sequential cell

import pytest

from udal import euler, place, rows, sequence, table
from conftest import ROOT

CASE = ROOT / "cells" / "table.toml"


def load_changed(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "changed.toml"
    path.write_text(text.replace(old, new))
    return table.load(path)["ud_tffr_1"]


@pytest.fixture(scope="module")
def toggle_flop():
    return table.load(CASE)["ud_tffr_1"]


def test_toggle_flop_passes_every_check(toggle_flop):
    results = table.check(toggle_flop)
    devices = sum(stage.n.graph.number_of_edges() + stage.p.graph.number_of_edges() for stage in toggle_flop.stages)
    for result in results:
        print(f"{result.stage}: {result.vectors} vectors, {'pass' if result.passed else result.failures}")
    assert devices == 42
    assert all(result.passed for result in results)
    assert results[-1].vectors == 2 * (1 + 3 * 2 ** 3)


def test_pairs_share_a_column(toggle_flop):
    for stage in toggle_flop.stages:
        found, (breaks, _) = table.orders(toggle_flop, stage)
        print(f"{stage.kind} {stage.output}: {' '.join(found[0].gates)}, {breaks} breaks, pairs {stage.pairs}")
        assert breaks == 0
        if stage.pairs:
            assert stage.enable in found[0].gates
    clocked = next(stage for stage in toggle_flop.stages if stage.kind == "clocked")
    with pytest.raises(euler.EulerError, match="same gates"):
        euler.trails(clocked.n, clocked.p)


def test_walk_makes_every_single_change_once():
    steps = sequence.walk(["A", "B", "C"], (0, 0, 0))
    changes = {(tuple(a.values()), tuple(b.values())) for a, b in zip(steps, steps[1:])}
    print(f"{len(steps)} steps, {len(changes)} changes")
    assert len(steps) == 1 + 3 * 8
    assert len(changes) == 3 * 8
    assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in changes)


def test_reference_toggles_on_rising_clock_and_clears(toggle_flop):
    steps = [{"CLK": 0, "T": 0, "RESET_B": 0}, {"CLK": 0, "T": 0, "RESET_B": 1}, {"CLK": 0, "T": 1, "RESET_B": 1},
             {"CLK": 1, "T": 1, "RESET_B": 1}, {"CLK": 0, "T": 1, "RESET_B": 1}, {"CLK": 1, "T": 1, "RESET_B": 1},
             {"CLK": 1, "T": 0, "RESET_B": 1}, {"CLK": 0, "T": 0, "RESET_B": 1}, {"CLK": 1, "T": 0, "RESET_B": 1},
             {"CLK": 1, "T": 0, "RESET_B": 0}]
    levels = [item["Q"] for item in sequence.reference(toggle_flop, steps)]
    print(f"Q: {levels}")
    assert levels == [0, 0, 0, 1, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("old, new, says", [
    # The T latch written while CLK is high lets a late T toggle Q
    ('pull_down = "TB"\nenable = "GCLKB"\nenable_b = "CLK"', 'pull_down = "TB"\nenable = "CLK"\nenable_b = "GCLKB"',
     "step"),
    # A slave keeper without RESET_B holds Q through a reset while the internal clock is low
    ('pull_down = "QI&RESET_B"', 'pull_down = "QI"', "the stated function gives"),
])
def test_walk_catches_a_broken_flop(tmp_path, old, new, says):
    broken = load_changed(tmp_path, old, new)
    stage_results = table.check(broken)[:-1]
    whole = table.check(broken)[-1]
    print(whole.failures[:2])
    assert all(result.passed for result in stage_results)
    assert not whole.passed
    assert says in whole.failures[0]


def test_clocked_stage_without_a_complement_is_refused(tmp_path):
    broken = load_changed(tmp_path, 'pull_down = "QI"\nenable = "GCLKB"\nenable_b = "GCLK"',
                          'pull_down = "QI"\nenable = "GCLKB"\nenable_b = "GCLKB"')
    result = next(result for result in table.check(broken) if not result.passed)
    print(result.stage, result.failures[0])
    assert result.stage == "M"
    assert result.failures[0] == "vector QI=0 GCLKB=1: enabled and neither network conducts"


def test_transmission_pair_that_is_not_complementary_is_refused(tmp_path):
    broken = load_changed(tmp_path, 'input = "MB"\nenable = "GCLK"\nenable_b = "GCLKB"',
                          'input = "MB"\nenable = "GCLK"\nenable_b = "GCLK"')
    result = next(result for result in table.check(broken) if result.stage == "SB" and not result.passed)
    print(result.failures)
    assert "the N device is" in result.failures[0]


def test_unknown_enable_is_refused(tmp_path):
    with pytest.raises(table.TableError, match="enabled by CLKX"):
        load_changed(tmp_path, 'pull_down = "ENB"\nenable = "CLK"', 'pull_down = "ENB"\nenable = "CLKX"')


def test_pair_columns_carry_both_gates(toggle_flop):
    orders = [table.orders(toggle_flop, stage)[0] for stage in toggle_flop.stages]
    (arrangement,) = place.arrangements(toggle_flop, orders, 1)
    columns = place.make_columns(toggle_flop, arrangement)
    cut = [(column.gate, column.p_gate) for column in columns if column.kind == "gate" and column.p_gate]
    print(f"{len(toggle_flop.stages)} stages placed, cut columns {cut}")
    assert sorted(segment.stage for segment in arrangement) == list(range(len(toggle_flop.stages)))
    assert sorted(cut) == sorted((stage.enable, stage.enable_b) for stage in toggle_flop.stages if stage.pairs)


def test_cut_column_needs_room_in_the_channel(kit):
    rules = rows.Rules(kit)
    narrow = rows.make_rows(rules, kit.template, 500, 740)
    low, high = rows.cut_rows(narrow, narrow.cut)
    print(f"N 500 nm, P 740 nm: cut contacts at {narrow.y[low]} and {narrow.y[high]} nm, {narrow.cut} nm needed")
    assert narrow.y[high] - narrow.y[low] >= narrow.cut
    full = rows.make_rows(rules, kit.template, 740, 1120)
    with pytest.raises(rows.LayoutError, match="too narrow for a cut poly column"):
        rows.cut_rows(full, full.cut)
