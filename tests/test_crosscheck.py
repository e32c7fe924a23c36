# Characterised figures against hand estimates

import math

import pytest

from conftest import ROOT
from udal.characterise import arcs, crosscheck, write
from udal.characterise.corners import Corner

CELL = "ud_a2oa21oi_1"
CORNER = "typ_1p20V_25C"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULTS = ROOT / "build" / "characterise" / CORNER / f"{CELL}.json"

FACTOR = 1.5
FRACTION = 0.10
PAST_FACTOR = 1.51
PAST_FRACTION = 0.105


def need_inputs():
    for path in (NETLIST, RESULTS):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make models before the tests")


# Leave a missing input to the test itself, so that it fails rather than errors
@pytest.fixture(scope="module")
def results():
    return write.read_results(RESULTS) if RESULTS.is_file() else None


@pytest.fixture(scope="module")
def corner(results):
    return Corner(**results["corner"]) if results else None


@pytest.fixture(scope="module")
def netlist():
    return crosscheck.read_netlist(NETLIST, CELL) if NETLIST.is_file() else None


@pytest.fixture(scope="module")
def devices(netlist, corner, tmp_path_factory):
    if netlist is None or corner is None:
        return None
    data = crosscheck.device_data(netlist, corner, tmp_path_factory.mktemp("devices"))
    for model in (crosscheck.NMOS, crosscheck.PMOS):
        print(f"{model}: threshold {data.threshold[model]:.3f} V, "
              f"junction {data.junction_area[model] * 1e3:.3f} fF/um2 and {data.junction_perimeter[model] * 1e9:.4f} "
              f"fF/um, overlap {data.overlap[model] * 1e9:.3f} fF/um, channel {data.channel[model] * 1e3:.2f} fF/um2")
    return data


def timing_arc(results, pin, output):
    (found,) = [item for item in results["arcs"] if (item["input"], item["output"]) == (pin, output)]
    return found


def refuse_just_past(estimate, check, limit, scales):
    """Scale the estimate just past the limit both ways; the check must fail each time."""
    for scale in scales:
        measured = estimate * scale
        print(f"  {measured:.6g} against {estimate:.6g}: ratio {scale:.4f}, limit {limit}")
        assert not check(measured, estimate, limit)


def test_delay_against_rc(results, corner, netlist, devices):
    need_inputs()

    # Take the smallest slew and the largest load, where the input ramp ends long before Y reaches half
    # supply and the 0.3 pF load swamps the cell's own capacitance, so the fall of Y from A1 through the
    # series NMOS of A1 and A2 is a step into a lumped RC
    row, column = 0, len(results["index_2"]) - 1
    timing = timing_arc(results, "A1", "Y")
    side = timing["chosen"]["fall"]
    assert side is not None, "no side state was chosen for the fall of Y from A1"
    levels = crosscheck.net_levels(netlist, {**side, "A1": 1}, devices, corner.vdd)
    estimate = crosscheck.rc_delay(netlist, devices, "Y", crosscheck.GROUND, levels, results["index_2"][column],
                                   corner.vdd)
    measured = timing["cell_fall"][row][column]
    gates = sorted(device.gate for device in netlist.devices if device.name in estimate.path)
    print(f"A1 to Y fall, {side}, slew {results['index_1'][row]} ns, load {results['index_2'][column]} pF: "
          f"path {estimate.path} (gates {gates}), R {estimate.resistance:.0f} ohm, "
          f"C {estimate.capacitance * 1e15:.2f} fF, estimate {estimate.delay:.4f} ns, "
          f"measured {measured:.4f} ns, ratio {measured / estimate.delay:.3f}")
    assert gates == ["A1", "A2"]
    assert crosscheck.within_factor(measured, estimate.delay, FACTOR)
    refuse_just_past(estimate.delay, crosscheck.within_factor, FACTOR, (PAST_FACTOR, 1 / PAST_FACTOR))


def test_leakage_against_plain_operating_point(results, corner, tmp_path):
    need_inputs()

    # Take the cell's largest leakage, which is also far from the state before it in the alter loop,
    # so a state the loop failed to apply would show here
    listed = [(item["when"], item["value"]) for item in results["leakage"]]
    index = max(range(len(listed)), key=lambda position: listed[position][1])
    when, measured = listed[index]
    before = listed[index - 1][1]
    state = {name.lstrip("!"): int(not name.startswith("!")) for name in when.split("*")}
    reference = crosscheck.leakage(NETLIST, CELL, corner, state, tmp_path / "leakage")
    print(f"leakage {when}: characterised {measured:.4f} pW, plain operating point {reference:.4f} pW, "
          f"ratio {measured / reference:.4f}; the state before it in the loop has {before:.4f} pW")
    assert abs(before / measured - 1) > FRACTION
    assert crosscheck.within_fraction(measured, reference, FRACTION)
    refuse_just_past(reference, crosscheck.within_fraction, FRACTION, (1 + PAST_FRACTION, 1 - PAST_FRACTION))


def test_energy_against_switched_capacitance(results, corner, netlist, devices):
    need_inputs()

    # Take the smallest slew and load, where short-circuit current is least and the cell's own
    # capacitance is a large share of what the supply charges
    row, column = 0, 0
    timing = timing_arc(results, "A1", "Y")
    measured = timing["rise_power"][row][column] + timing["fall_power"][row][column]
    estimate = crosscheck.arc_energy(netlist, devices, timing, corner.vdd)
    for edge in ("rise", "fall"):
        group = arcs.Group("Y", "A1", timing["sense"], timing["states"])
        half = crosscheck.edge_half(group, edge)
        energy, swings = crosscheck.half_energy(netlist, devices, timing["chosen"][edge], "A1", half, corner.vdd)
        print(f"Y {edge} in {timing['chosen'][edge]}: {energy:.5f} pJ from nets rising "
              f"{ {net: round(volts, 3) for net, volts in sorted(swings.items())} }")
    print(f"A1 to Y energy at slew {results['index_1'][row]} ns, load {results['index_2'][column]} pF: "
          f"estimate {estimate:.5f} pJ, measured {measured:.5f} pJ, ratio {measured / estimate:.3f}")
    assert crosscheck.within_factor(measured, estimate, FACTOR)
    refuse_just_past(estimate, crosscheck.within_factor, FACTOR, (PAST_FACTOR, 1 / PAST_FACTOR))


@pytest.mark.parametrize("measured, estimate, passes", [
    (1.0, 1.0, True),
    (1.49, 1.0, True),
    (1.0, 1.49, True),
    (1.51, 1.0, False),
    (1.0, 1.51, False),
])
def test_within_factor(measured, estimate, passes):
    found = crosscheck.within_factor(measured, estimate, FACTOR)
    print(f"{measured} against {estimate} within {FACTOR}: {found}")
    assert found == passes


@pytest.mark.parametrize("measured, reference, passes", [
    (109.9, 100.0, True),
    (90.1, 100.0, True),
    (110.5, 100.0, False),
    (89.5, 100.0, False),
])
def test_within_fraction(measured, reference, passes):
    found = crosscheck.within_fraction(measured, reference, FRACTION)
    print(f"{measured} against {reference} within {FRACTION:.0%}: {found}")
    assert found == passes


@pytest.mark.parametrize("measured, estimate", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (-1.0, 1.0)])
def test_comparison_refuses_odd_values(measured, estimate):
    with pytest.raises(crosscheck.CrosscheckError) as error:
        crosscheck.within_factor(measured, estimate, FACTOR)
    print(error.value)


# Slowest side state

def test_slowest_in_either_order():
    first = arcs.slowest([(0, 0.31), (1, 0.27)])
    last = arcs.slowest([(0, 0.27), (1, 0.31)])
    print(f"slower first: {first}, slower last: {last}")
    assert (first, last) == (0, 1)


def test_exact_tie_keeps_first():
    found = arcs.slowest([(2, 0.25), (5, 0.25), (7, 0.2)])
    print(f"tie of states 2 and 5: {found}")
    assert found == 2


@pytest.mark.parametrize("worst", [1.0, 0.05])
@pytest.mark.parametrize("share, agreed", [(0.8, True), (1.2, False)])
def test_agreed_slowest_tie_tolerance(worst, share, agreed):
    # Make state 0 slowest at the centre and state 1 slower at a corner by a share of the tolerance
    margin = max(arcs.TIE_NS, arcs.TIE_FRACTION * worst)
    points = {(3, 3): [(0, 0.5), (1, 0.4)], (0, 0): [(0, worst - share * margin), (1, worst)]}
    found = arcs.agreed_slowest(points, (3, 3))
    print(f"worst {worst} ns, state 0 short by {share * margin:.6f} ns (tolerance {margin:.6f} ns): {found}")
    assert found == (0 if agreed else None)


@pytest.mark.parametrize("name, call", [
    ("empty list", lambda: arcs.slowest([])),
    ("no centre", lambda: arcs.agreed_slowest({(0, 0): [(0, 0.1)]}, (3, 3))),
    ("empty centre", lambda: arcs.agreed_slowest({(3, 3): []}, (3, 3))),
    ("NaN delay", lambda: arcs.slowest([(0, 0.1), (1, math.nan)])),
    ("NaN at a corner", lambda: arcs.agreed_slowest({(3, 3): [(0, 0.2), (1, 0.1)],
                                                     (0, 0): [(0, 0.2), (1, math.nan)]}, (3, 3))),
])
def test_slowest_refuses_bad_lists(name, call):
    with pytest.raises(arcs.ArcError) as error:
        call()
    print(f"{name}: {error.value}")


# Ratios exactly at a bound, in binary fractions so that no rounding moves them off it
@pytest.mark.parametrize("measured, estimate, bound", [(2.0, 1.0, "upper"), (1.0, 2.0, "lower")])
def test_within_factor_takes_a_ratio_exactly_at_its_bound(measured, estimate, bound):
    found = crosscheck.within_factor(measured, estimate, 2.0)
    print(f"{measured} against {estimate} within 2, at the {bound} bound: {found}")
    assert found


@pytest.mark.parametrize("measured, bound", [(125.0, "upper"), (75.0, "lower")])
def test_within_fraction_takes_a_ratio_exactly_at_its_bound(measured, bound):
    found = crosscheck.within_fraction(measured, 100.0, 0.25)
    print(f"{measured} against 100 within 25%, at the {bound} bound: {found}")
    assert found
