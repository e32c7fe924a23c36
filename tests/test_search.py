# The constraint bisection and the pick of the worst side state

import pytest

from udal.characterise import search


def threshold(value_ns):
    """An oracle for a cell that works at and above value_ns."""
    return lambda trial: trial >= value_ns


def test_bisection_finds_the_threshold_to_the_resolution():
    found = search.run_search(search.bisect(0.1, -3, 3), threshold(0.2374))
    assert 0.2374 <= found <= 0.2374 + search.RESOLUTION_NS


def test_bisection_finds_a_negative_threshold_from_above():
    found = search.run_search(search.bisect(0.5, -3, 3), threshold(-0.4123))
    assert -0.4123 <= found <= -0.4123 + search.RESOLUTION_NS


def test_bisection_at_the_start_point_needs_only_the_bracket():
    trials = []

    def oracle(value):
        trials.append(value)
        return value >= 0.3

    found = search.run_search(search.bisect(0.3, -3, 3), oracle)
    assert 0.3 <= found <= 0.3 + search.RESOLUTION_NS
    assert len(trials) <= 5


def test_bisection_just_past_the_upper_limit_fails():
    with pytest.raises(search.SearchError, match="upper limit"):
        search.run_search(search.bisect(0.1, -1, 1), threshold(1.0005))


def test_bisection_just_inside_the_upper_limit_passes():
    found = search.run_search(search.bisect(0.1, -1, 1), threshold(0.9995))
    assert 0.9995 <= found <= 1.0


def test_bisection_working_at_the_lower_limit_fails():
    with pytest.raises(search.SearchError, match="lower limit"):
        search.run_search(search.bisect(0.1, -1, 1), threshold(-1.0005))


def test_an_undecided_trial_fails():
    with pytest.raises(search.SearchError, match="neither"):
        search.run_search(search.bisect(0.1, -1, 1), lambda value: None)


def test_a_search_past_its_count_of_trials_fails():
    with pytest.raises(search.SearchError, match="undecided after"):
        search.run_search(search.bisect(0.1, -1, 1, most=4), threshold(0.7))


def test_an_empty_range_fails():
    with pytest.raises(search.SearchError):
        search.run_search(search.bisect(0.1, 1, 1), threshold(0.5))


def test_the_worst_is_the_largest_in_either_order():
    assert search.worst([(0, 0.120), (1, 0.135)]) == 1
    assert search.worst([(0, 0.135), (1, 0.120)]) == 0


def test_the_worst_of_negative_values_is_the_least_negative():
    assert search.worst([(0, -0.300), (1, -0.050)]) == 1
    assert search.worst([(0, -0.050), (1, -0.300)]) == 0


def test_a_tie_keeps_the_first_state():
    assert search.worst([(3, 0.2), (5, 0.2)]) == 3


def test_a_missing_value_fails():
    with pytest.raises(search.SearchError):
        search.worst([(0, 0.1), (1, None)])
    with pytest.raises(search.SearchError):
        search.worst([])


def test_chains_start_each_search_from_the_neighbours():
    limits = {(0, 0): 0.20, (0, 1): 0.35, (1, 0): 0.30, (1, 1): 0.45}
    starts = []

    def searching(point, guess):
        starts.append((point, guess))
        return search.bisect(guess, -3, 3)

    chain = search.table_chain(sorted(limits), 0.1, searching)
    found = search.chained({"t": chain}, lambda trials: [value >= limits[point] for _, point, value in trials])["t"]
    for point, limit in limits.items():
        assert limit <= found[point] <= limit + search.RESOLUTION_NS
    start = dict(starts)
    assert start[(0, 0)] == 0.1
    assert start[(0, 1)] == found[(0, 0)]
    assert start[(1, 0)] == found[(0, 0)]
    assert start[(1, 1)] == pytest.approx(found[(1, 0)] + found[(0, 1)] - found[(0, 0)])


def test_chains_run_side_by_side():
    rounds = []
    one = search.table_chain([(0,), (1,), (2,)], 0.2, lambda point, guess: search.bisect(guess, 0.001, 3))
    two = search.table_chain([(0,), (1,)], 0.2, lambda point, guess: search.bisect(guess, 0.001, 3))
    widths = {"one": [0.2, 0.5, 0.8], "two": [0.15, 0.4]}

    def many(trials):
        rounds.append(len(trials))
        return [value >= widths[key][point[0]] for key, point, value in trials]

    found = search.chained({"one": one, "two": two}, many)
    assert max(rounds) == 2
    assert found["one"][(2,)] == pytest.approx(0.8, abs=search.RESOLUTION_NS)
    assert found["two"][(1,)] == pytest.approx(0.4, abs=search.RESOLUTION_NS)


# Starts from the neighbours, in whole numbers that no single changed token of predicted reproduces
FIRST = 7.0
TABLE = {(0, 0): 11.0, (0, 1): 17.0, (0, 2): 30.0, (0, 3): 52.0,
         (1, 0): 23.0, (1, 1): 41.0, (1, 2): 67.0, (1, 3): 101.0,
         (2, 0): 43.0, (2, 1): 71.0, (2, 2): 113.0, (2, 3): 163.0,
         (3, 0): 79.0, (3, 1): 127.0, (3, 2): 191.0, (3, 3): 269.0}
TABLE_STARTS = {(0, 0): 7.0, (0, 1): 11.0, (0, 2): 23.0, (0, 3): 43.0,
                (1, 0): 11.0, (1, 1): 29.0, (1, 2): 54.0, (1, 3): 89.0,
                (2, 0): 35.0, (2, 1): 61.0, (2, 2): 97.0, (2, 3): 147.0,
                (3, 0): 63.0, (3, 1): 107.0, (3, 2): 169.0, (3, 3): 241.0}
ROW = {(0,): 5.0, (1,): 13.0, (2,): 29.0, (3,): 61.0}
ROW_STARTS = {(0,): 7.0, (1,): 5.0, (2,): 21.0, (3,): 45.0}


@pytest.mark.parametrize("point, start", [
    ((0, 0), 7.0),     # nothing known
    ((0, 1), 11.0),    # row 0, one point before
    ((0, 2), 23.0),    # row 0, along the line of the two before
    ((0, 3), 43.0),
    ((1, 0), 11.0),    # column 0, one point above
    ((2, 0), 35.0),    # column 0, along the line of the two above
    ((3, 0), 63.0),
    ((1, 1), 29.0),    # the left neighbour moved as the row above moves
    ((2, 3), 147.0),
    ((3, 3), 241.0),
])
def test_a_table_start_is_predicted_from_its_neighbours(point, start):
    found = search.predicted(point, TABLE, FIRST)
    print(f"{point}: {found}")
    assert found == start


@pytest.mark.parametrize("point, start", [((0,), 7.0), ((1,), 5.0), ((2,), 21.0), ((3,), 45.0)])
def test_a_row_start_is_predicted_from_the_points_before(point, start):
    found = search.predicted(point, ROW, FIRST)
    print(f"{point}: {found}")
    assert found == start


def chain_starts(points, values):
    """The start that a table chain gives each point's search, where each search finds values[point]."""
    starts = {}

    def searching(point, guess):
        starts[point] = guess
        return None

    chain = search.table_chain(points, FIRST, searching)
    point, _ = next(chain)
    try:
        while True:
            point, _ = chain.send(values[point])
    except StopIteration as stop:
        assert stop.value == values
    return starts


def test_a_table_chain_starts_every_point_from_its_neighbours():
    starts = chain_starts(sorted(TABLE), TABLE)
    for row in range(4):
        print(" ".join(f"{starts[(row, column)]:6g}" for column in range(4)))
    assert starts == TABLE_STARTS


def test_a_row_chain_starts_every_point_from_the_points_before():
    assert chain_starts(sorted(ROW), ROW) == ROW_STARTS


def test_a_floor_that_works_is_the_result_and_without_floor_it_fails():
    assert search.run_search(search.bisect(0.3, 0.24, 3.0, floor=True), lambda value: True) == 0.24
    assert search.run_search(search.bisect(0.24, 0.24, 3.0, floor=True), lambda value: True) == 0.24
    with pytest.raises(search.SearchError, match="lower limit"):
        search.run_search(search.bisect(0.3, 0.24, 3.0), lambda value: True)


def test_a_floor_search_that_fails_at_its_floor_still_bisects():
    found = search.run_search(search.bisect(0.3, 0.24, 3.0, floor=True), lambda value: value >= 0.2713)
    assert 0.2713 <= found <= 0.2713 + search.RESOLUTION_NS
