# Characteriser inputs that are missing or garbled

import json
import re
import shutil

import pytest

from conftest import ROOT
from udal.characterise import corners, deck, measure, run, write

LIMITS = ROOT / corners.LIMITS
TYPICAL = "typ_1p20V_25C"

GOOD_LOG = """\
No. of Data Rows : 413
run 0
i_start             =  -8.283879e-11
d_rise_y            =  4.763685e-11 targ=  8.313685e-11 trig=  3.550000e-11
e_rise              =  -1.29939e-15 from=  2.00000e-11 to=  6.18000e-10
run 1
i_start             =  -8.283879e-11
d_rise_y            =  4.812000e-11 targ=  8.362000e-11 trig=  3.550000e-11
e_rise              =  -1.31002e-15 from=  2.00000e-11 to=  6.18000e-10
"""


@pytest.fixture(scope="module")
def typical():
    (corner,) = [corner for corner in corners.load_corners(LIMITS) if corner.name == TYPICAL]
    return corner


@pytest.fixture(scope="module")
def grid(typical):
    return corners.read_grid(typical)


def test_good_log_parses():
    values = deck.parse(GOOD_LOG, 2)
    print(values)
    assert values[1]["d_rise_y"] == 4.812e-11


@pytest.mark.parametrize("name, text, count, message", [
    ("error line", GOOD_LOG.replace("e_rise              =  -1.31002e-15",
                                    "Error: measure  e_rise  :  out of interval"), 2, "ngspice trouble in log line"),
    ("missing run", GOOD_LOG, 3, "runs [2] are missing"),
    ("repeated run", GOOD_LOG.replace("run 1", "run 0"), 2, "run 0 is repeated"),
    ("non-finite value", GOOD_LOG.replace("4.812000e-11", "1e999"), 2, "d_rise_y is not finite"),
    ("garbled value", GOOD_LOG.replace("4.812000e-11", "4.81.2e-11"), 2, "is not a number"),
])
def test_bad_log_fails(name, text, count, message):
    with pytest.raises(deck.DeckError, match=re.escape(message)) as error:
        deck.parse(text, count)
    print(f"{name}: {error.value}")


def figures_case(cell, grid):
    """One run of A1 with its measured values, every value in range."""
    side = (("A2", 1), ("B1", 0), ("C1", 0), ("C2", 0))
    trial = deck.Run("A1", side, grid.slews[0], (("Y", grid.loads[0]),))
    moves, levels = run.moves_and_levels(cell, trial)
    values = {"i_start": -8.3e-11}
    for half in ("rise", "fall"):
        values.update({f"d_{half}_y": 4.8e-11, f"s_{half}_y": 3.5e-11, f"e_{half}": -5e-15, f"q_{half}": 3.9e-15,
                       f"i_{half}": -8.3e-11, f"v_{half}_y": 1.2 * levels[half]["Y"]})
    return trial, moves, levels, values


def test_figures_of_good_values(a2oa21oi, grid):
    trial, moves, levels, values = figures_case(a2oa21oi, grid)
    figures = measure.run_figures(values, trial, a2oa21oi, grid, 1.2, moves, levels)
    print({half: figure.delays for half, figure in figures.items()})
    assert figures["fall"].delays == {"Y": pytest.approx(0.048)}


def test_missing_measure_fails(a2oa21oi, grid):
    trial, moves, levels, values = figures_case(a2oa21oi, grid)
    del values["s_fall_y"]
    with pytest.raises(deck.DeckError, match="s_fall_y not measured") as error:
        measure.run_figures(values, trial, a2oa21oi, grid, 1.2, moves, levels)
    print(error.value)


def test_unsettled_output_fails(a2oa21oi, grid):
    trial, moves, levels, values = figures_case(a2oa21oi, grid)
    # Leave Y short of the low rail by 3% of VDD at the end of the rise half
    values["v_rise_y"] = 0.036
    with pytest.raises(deck.DeckError, match="Y ends the rise half at 0.036 V, not settled") as error:
        measure.run_figures(values, trial, a2oa21oi, grid, 1.2, moves, levels)
    print(error.value)


def delay_template(text, old, new):
    start = text.index(f"lu_table_template ({corners.DELAY_TEMPLATE})")
    end = text.index("}", start)
    block = text[start:end]
    assert old in block, old
    return text[:start] + block.replace(old, new, 1) + text[end:]


def wrong_variable(text):
    return delay_template(text, "variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition")


def missing_threshold(text):
    line = "  input_threshold_pct_rise : 50;\n"
    assert text.count(line) == 1
    return text.replace(line, "")


def falling_index(text):
    return delay_template(text, '"0.001, 0.0234,', '"0.0234, 0.001,')


def test_kit_grid_reads(grid):
    print(f"slews {grid.slews} ns, loads {grid.loads} pF")
    assert len(grid.slews) == len(grid.loads) == 7


@pytest.mark.parametrize("garble, message", [
    (wrong_variable, "variables are"),
    (missing_threshold, "no input_threshold_pct_rise"),
    (falling_index, "is empty or not rising"),
])
def test_garbled_kit_liberty_fails(tmp_path, typical, garble, message):
    path = tmp_path / "kit.lib"
    shutil.copy(corners.kit_liberty(typical), path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(corners.CornerError, match=re.escape(message)) as error:
        corners.read_grid(typical, path=path)
    print(f"{garble.__name__}: {error.value}")


def test_limits_without_corner_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(corners.CornerError, match=r"no \[\[corner\]\] entries") as error:
        corners.load_corners(path)
    print(error.value)


def test_netlist_without_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt ud_other_1 Y A VDD VSS\n.ends ud_other_1\n")
    with pytest.raises(run.CharacteriseError, match="no .subckt ud_a2oa21oi_1") as error:
        run.netlist_ports(path, "ud_a2oa21oi_1")
    print(error.value)


def test_results_missing_key_fail(tmp_path):
    path = tmp_path / "ud_ha_1.json"
    path.write_text(json.dumps({key: None for key in write.REQUIRED if key != "leakage"}))
    with pytest.raises(write.ResultsError, match="no leakage") as error:
        write.read_results(path)
    print(error.value)


def test_results_bad_json_fail(tmp_path):
    path = tmp_path / "ud_ha_1.json"
    path.write_text('{"cell": "ud_ha_1", "arcs": [}\n')
    with pytest.raises(write.ResultsError, match="ud_ha_1.json") as error:
        write.read_results(path)
    print(error.value)
