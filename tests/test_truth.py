# Truth table at schematic level

import re
from pathlib import Path

import pytest

from udal import schematic, table, truth
from udal.truth import TruthError

# Sequential cells have no truth table; their toggle bench runs them instead
NAMES = [name for name, cell in table.load(Path(__file__).resolve().parents[1] / "cells" / "table.toml").items()
         if not cell.state]
LOW_LIMIT = 0.1 * truth.VDD
HIGH_LIMIT = 0.9 * truth.VDD


@pytest.fixture(scope="module")
def half_adder_log(tmp_path_factory, kit, cells):
    cell = cells["ud_ha_1"]
    deck = truth.build_deck(cell, schematic.write(cell, kit))
    return truth.run_ngspice(deck, tmp_path_factory.mktemp("ud_ha_1_log"))


@pytest.mark.parametrize("name", NAMES)
def test_cell_gives_its_truth_table(name, tmp_path, kit, cells):
    cell = cells[name]
    failures = truth.check_cell(cell, schematic.write(cell, kit), tmp_path / "run")
    for failure in failures:
        print(failure)
    assert not failures


@pytest.mark.parametrize("output, vector, volts, passes", [
    ("CO", 0, LOW_LIMIT + 0.001, False),
    ("CO", 0, LOW_LIMIT, True),
    ("CO", 3, HIGH_LIMIT - 0.001, False),
    ("CO", 3, HIGH_LIMIT, True),
])
def test_judge_just_past_each_limit(output, vector, volts, passes, cells):
    cell = cells["ud_ha_1"]
    # Set the other output on its ideal rail
    wanted = truth.expected(cell, truth.vectors(cell.inputs)[vector])
    measured = {name: truth.VDD * wanted[name] for name in cell.outputs}
    measured[output] = volts
    failures = truth.judge_vector(cell, vector, measured)
    print(f"{output}={volts:.4f} V in vector {vector}:", failures or "pass")
    assert (not failures) == passes
    if not passes:
        assert f"vector {vector}" in failures[0] and f"{output}={volts:.3f} V" in failures[0]


def test_swapped_outputs_fail(tmp_path, kit, cells):
    cell = cells["ud_ha_1"]
    cdl = schematic.write(cell, kit)
    header = f".SUBCKT {cell.name} {' '.join(cell.ports)}"
    assert header in cdl
    # Swap S and CO on the subcircuit line only
    ports = list(cell.ports)
    first, second = ports.index("S"), ports.index("CO")
    ports[first], ports[second] = ports[second], ports[first]
    wrong = cdl.replace(header, f".SUBCKT {cell.name} {' '.join(ports)}")
    failures = truth.check_cell(cell, wrong, tmp_path / "run")
    for failure in failures:
        print(failure)
    assert failures
    assert any(": CO is not" in failure for failure in failures)
    assert any(": S is not" in failure for failure in failures)


def test_good_log_parses(half_adder_log, cells):
    cell = cells["ud_ha_1"]
    results = truth.parse_log(half_adder_log, 4, cell.outputs)
    print(results)
    assert sorted(results) == [0, 1, 2, 3]
    assert not truth.judge(cell, results)


def drop_vector(text, index):
    lines = text.splitlines()
    start = lines.index(f"vector {index}")
    end = lines.index(f"vector {index + 1}") if f"vector {index + 1}" in lines else len(lines)
    return "\n".join(lines[:start] + lines[end:])


def garble_value(text):
    return re.sub(r"^v\(s\) = \S+$", "v(s) = 1.2x0e+00", text, count=1, flags=re.MULTILINE)


def add_error(text):
    return text.replace("vector 2\n", "vector 2\nError: no such vector s\n", 1)


def add_abort(text):
    return text.replace("vector 2\n", "vector 2\nop simulation(s) aborted\n", 1)


def drop_output(text):
    lines = text.splitlines()
    start = lines.index("vector 1")
    position = next(number for number in range(start, len(lines)) if lines[number].startswith("v(s) ="))
    return "\n".join(lines[:position] + lines[position + 1:])


@pytest.mark.parametrize("garble, message", [
    (lambda text: drop_vector(text, 3), "vector 3 is missing"),
    (lambda text: drop_vector(text, 0), "vector 0 is missing"),
    (garble_value, "is not a number"),
    (add_error, "ngspice error"),
    (add_abort, "ngspice error"),
    (drop_output, "output S is missing"),
])
def test_garbled_log_raises(garble, message, half_adder_log, cells):
    cell = cells["ud_ha_1"]
    text = garble(half_adder_log)
    assert text != half_adder_log
    with pytest.raises(TruthError, match=message) as error:
        truth.parse_log(text, 4, cell.outputs)
    print(error.value)


def test_missing_ngspice_raises(tmp_path, monkeypatch, kit, cells):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    cell = cells["ud_ha_1"]
    with pytest.raises(TruthError, match="ngspice is not on PATH") as error:
        truth.check_cell(cell, schematic.write(cell, kit), tmp_path / "run")
    print(error.value)


def test_time_out_raises(tmp_path, kit, cells):
    cell = cells["ud_ha_1"]
    deck = truth.build_deck(cell, schematic.write(cell, kit))
    with pytest.raises(TruthError, match="timed out") as error:
        truth.run_ngspice(deck, tmp_path / "run", timeout=0.001)
    print(error.value)
