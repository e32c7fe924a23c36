# Area against the kit's cells

import itertools
import re

import pytest

from udal import comparison, expression

CELL = "ud_a2oa21oi_1"
KIT_AREAS = {"sg13g2_a22oi_1": 10.8486, "sg13g2_or2_1": 9.072}
LEF = f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE 3.36 BY 3.78 ;\nEND {CELL}\n"
VERILOG_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[~&|()])")
PYTHON_OPERATORS = {"~": "not", "&": "and", "|": "or", "(": "(", ")": ")"}


def write_lef(folder, text=LEF):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.lef").write_text(text)
    return folder


def verilog_value(text, values):
    """Evaluate a rendered Verilog expression; Python's not, and, or bind in the same order as ~, &, |."""
    words = []
    position = 0
    while position < len(text.rstrip()):
        match = VERILOG_TOKEN.match(text, position)
        assert match, f"unexpected Verilog at column {position + 1} of '{text}'"
        token = match.group(1)
        words.append(PYTHON_OPERATORS.get(token) or str(bool(values[token])))
        position = match.end()
    return eval(" ".join(words), {"__builtins__": {}})


def test_hand_calculation(tmp_path, cells):
    row = comparison.compare(cells[CELL], write_lef(tmp_path / "lef"), comparison.default_liberty(),
                             tmp_path / "work")
    print(f"{CELL}: {row.chosen}, kit {row.kit_area:.4f} um², own {row.own_area:.4f} um², ratio {row.ratio:.4f}")
    assert row.kit_cells == {name: 1 for name in KIT_AREAS}
    assert row.kit_area == pytest.approx(19.9206, abs=1e-6)
    assert sum(KIT_AREAS.values()) == pytest.approx(19.9206, abs=1e-6)
    assert (row.width, row.height) == (3.36, 3.78)
    assert row.ratio == pytest.approx(3.36 * 3.78 / 19.9206, abs=1e-9)
    text = comparison.report([row], "cells/table.toml", comparison.default_liberty(), "Yosys")
    assert f"| {CELL} | 3.36 x 3.78 | 12.70 | sg13g2_a22oi_1 + sg13g2_or2_1 | 19.92 | 0.64 |" in text


def test_verilog_matches_stated_function(cells):
    for cell in cells.values():
        if cell.state:
            continue
        for output, function in cell.functions.items():
            text = comparison.verilog_expression(function)
            print(f"{cell.name} {output} = {text}")
            for bits in itertools.product((False, True), repeat=len(cell.inputs)):
                values = dict(zip(cell.inputs, bits))
                assert verilog_value(text, values) == expression.evaluate_function(function, values), values


def test_sequential_verilog_clears_asynchronously(cells):
    text = comparison.verilog(cells["ud_tffr_1"])
    print(text)
    lines = [line.strip() for line in text.splitlines()]
    assert "always @(posedge CLK or negedge RESET_B)" in lines
    assert "if (~RESET_B) IQ <= 1'b0;" in lines
    assert "else IQ <= (T & ~IQ) | (~T & IQ);" in lines
    assert "assign Q = IQ;" in lines


def garble_area(text):
    text, count = re.subn(r"(cell \(sg13g2_a22oi_1\) \{\s*)area : [^;]*;", r"\1", text)
    assert count == 1
    return text


FAULTS = {
    "missing_lef": ("LEF file missing", None, None),
    "lef_without_size": ("no SIZE", "MACRO x\nEND x\n", None),
    "garbled_liberty": ("cell sg13g2_a22oi_1 has no area", LEF, garble_area),
    "not_a_kit_cell": ("not a kit cell", LEF, lambda text: text.replace("sg13g2_", "nokit_")),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_stops_without_report(fault, tmp_path, capsys, root):
    expected, lef, change = FAULTS[fault]
    lef_folder = write_lef(tmp_path / "lef", lef) if lef else tmp_path / "lef"
    liberty = comparison.default_liberty()
    if change:
        liberty = tmp_path / "changed.lib"
        liberty.write_text(change(comparison.default_liberty().read_text()))
    out = tmp_path / "doc" / "kit_comparison.md"
    status = comparison.main(["--table", str(root / "cells" / "table.toml"), "--lef", str(lef_folder),
                              "--liberty", str(liberty), "--work", str(tmp_path / "work"), "--out", str(out)])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert expected in message
    assert not out.exists()


def test_yosys_missing_stops_without_report(tmp_path, capsys, monkeypatch, root):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "kit_comparison.md"
    status = comparison.main(["--table", str(root / "cells" / "table.toml"), "--lef", str(write_lef(tmp_path)),
                              "--work", str(tmp_path / "work"), "--out", str(out)])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "yosys not found on PATH" in message
    assert not out.exists()


def test_empty_mapping_is_refused(tmp_path):
    mapped = tmp_path / "mapped.json"
    mapped.write_text('{"modules": {"%s": {"cells": {}}}}' % CELL)
    with pytest.raises(comparison.ComparisonError, match="holds no cells"):
        comparison.mapped_cells(mapped, CELL)
