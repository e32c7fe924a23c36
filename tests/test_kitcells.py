# Kit cells described by their Liberty

from itertools import product

import pytest

from udal import expression
from udal.characterise import arcs, described, liberty, liberty_read, walk
from udal.characterise.deck import Run
from udal.energy import kitcells

from conftest import CASES, ROOT

EXCERPT = CASES / "kitcells_excerpt.lib"


@pytest.fixture(scope="module")
def excerpt():
    return described.kit_cells(EXCERPT)


def truth(cell, output, extra=None):
    names = list(cell.inputs) + list(extra or ())
    return [int(expression.evaluate_function(cell.functions[output], dict(zip(names, bits))))
            for bits in product((0, 1), repeat=len(names))]


def test_combinational_descriptions(excerpt):
    a21o = described.describe(excerpt, "sg13g2_a21o_1", "excerpt")
    xnor = described.describe(excerpt, "sg13g2_xnor2_1", "excerpt")
    nand2b = described.describe(excerpt, "sg13g2_nand2b_1", "excerpt")
    tie = described.describe(excerpt, "sg13g2_tiehi", "excerpt")
    print(f"a21o_1 {a21o.inputs} -> {a21o.outputs}, xnor2_1 {truth(xnor, 'Y')}, nand2b_1 {truth(nand2b, 'Y')}")
    assert (a21o.inputs, a21o.outputs) == (["A1", "A2", "B1"], ["X"])
    assert truth(a21o, "X") == [0, 1, 0, 1, 0, 1, 1, 1]
    assert truth(xnor, "Y") == [1, 0, 0, 1]
    assert truth(nand2b, "Y") == [1, 0, 1, 1]
    assert (tie.inputs, truth(tie, "L_HI")) == ([], [1])
    assert not (a21o.state or a21o.statetable or a21o.three_state or a21o.clock_gate)


def test_sequential_and_three_state_descriptions(excerpt):
    flop = described.describe(excerpt, "sg13g2_dfrbp_1", "excerpt")
    buffer = described.describe(excerpt, "sg13g2_ebufn_2", "excerpt")
    gate = described.describe(excerpt, "sg13g2_lgcp_1", "excerpt")
    print(f"dfrbp_1 state {flop.state.name} on {flop.state.clocked_on}, ebufn_2 three-state "
          f"{buffer.three_state}, lgcp_1 {gate.clock_gate}")
    assert (flop.state.name, flop.state.clocked_on) == ("IQ", "CLK")
    assert truth(flop, "Q", ["IQ"]) == [0, 1] * 8 and truth(flop, "Q_N", ["IQ"]) == [1, 0] * 8
    assert expression.evaluate_function(flop.state.clear, {"RESET_B": 0})
    assert str(buffer.three_state["Z"]) == "TE_B"
    assert gate.clock_gate == {"kind": "latch_posedge", "clock": "CLK", "enable": "GATE", "output": "GCLK"}
    assert gate.statetable.rows == (((0, 0), 0), ((0, 1), 1), ((1, 0), None), ((1, 1), None))
    assert gate.inputs == ["CLK", "GATE"] and gate.outputs == ["GCLK"]


def test_liberty_functions():
    names = {name: expression.Literal(name) for name in "ABC"}
    cases = {"A B + C": [0, 1, 0, 1, 0, 1, 1, 1], "A+B*C": [0, 0, 0, 1, 1, 1, 1, 1],
             "(A^B)'": [1, 1, 0, 0, 0, 0, 1, 1], "!A&B|C": [0, 1, 1, 1, 0, 1, 0, 1], "0": [0] * 8}
    for text, wanted in cases.items():
        tree = described.parse_function(text, names)
        found = [int(expression.evaluate_function(tree, dict(zip("ABC", bits)))) for bits in product((0, 1), repeat=3)]
        print(f"{text!r}: {found}")
        assert found == wanted


@pytest.mark.parametrize("text", ["(A*B", "A*+B", "A*D", "", "A$B", "A*B)"])
def test_garbled_function_fails(text):
    names = {name: expression.Literal(name) for name in "ABC"}
    with pytest.raises(described.DescriptionError) as error:
        described.parse_function(text, names)
    print(f"{text!r}: {error.value}")


def excerpt_with(tmp_path, old, new):
    text = EXCERPT.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("cell, old, new", [
    ("sg13g2_a21o_1", 'function : "((A1*A2)+B1)";', 'function : "((A1*A2)+C1)";'),
    ("sg13g2_a21o_1", 'function : "((A1*A2)+B1)";', ""),
    ("sg13g2_dfrbp_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";'),
    ("sg13g2_dfrbp_1", 'next_state : "D";', ""),
    ("sg13g2_lgcp_1", "H - : - : N", "H - : - : X"),
    ("sg13g2_lgcp_1", "L H : - : H", "L H : - : L"),
    ("sg13g2_lgcp_1", 'state_function : "CLK * int_GATE";', 'state_function : "int_GATE";'),
    ("sg13g2_ebufn_2", 'three_state : "TE_B";', 'three_state : "TE_C";'),
    ("sg13g2_ebufn_2", 'direction : "output";\n      function : "A";', 'direction : "inout";\n      function : "A";'),
])
def test_garbled_description_fails(tmp_path, cell, old, new):
    cells = described.kit_cells(excerpt_with(tmp_path, old, new))
    with pytest.raises(described.DescriptionError) as error:
        described.describe(cells, cell, "changed")
    print(f"{cell} with {new!r}: {error.value}")


def test_unreadable_liberty_fails(tmp_path):
    broken = excerpt_with(tmp_path, "  cell (sg13g2_tiehi) {", "  cell (sg13g2_tiehi) {{")
    for path in (broken, tmp_path / "missing.lib"):
        with pytest.raises(described.DescriptionError) as error:
            described.kit_cells(path)
        print(f"{path.name}: {error.value}")


def test_cell_missing_from_liberty_fails(excerpt, tmp_path, capsys):
    with pytest.raises(described.DescriptionError) as error:
        described.describe(excerpt, "sg13g2_nokit_1", "excerpt")
    print(error.value)
    assert "no cell sg13g2_nokit_1" in str(error.value)

    # The command stops before it extracts anything
    netlist = tmp_path / "netlist.v"
    netlist.write_text(CASES.joinpath("kitcells_netlist.v").read_text().replace("sg13g2_a21o_1", "sg13g2_nokit_1"))
    status = kitcells.main(["--netlist", str(netlist), "--liberty", str(EXCERPT), "--table",
                            str(ROOT / "cells" / "table.toml"), "--limits", str(ROOT / "signoff" / "udal.limits.toml"),
                            "--extracted", str(tmp_path / "extracted"), "--extract-log", str(tmp_path / "log")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "sg13g2_nokit_1" in message
    assert not (tmp_path / "extracted").exists()


def test_cells_of_netlist_drop_fill_and_own_cells(excerpt, cells):
    found = kitcells.used_cells([CASES / "kitcells_netlist.v"], cells, excerpt)
    print(f"kit cells of the netlist: {found}")
    assert found == ["sg13g2_a21o_1", "sg13g2_dfrbp_1"]


def test_missing_or_empty_netlist_fails(excerpt, cells, tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module empty (A);\n input A;\nendmodule\n")
    for path in (tmp_path / "missing.v", empty):
        with pytest.raises(kitcells.KitCellsError) as error:
            kitcells.used_cells([path], cells, excerpt)
        print(f"{path.name}: {error.value}")


def test_nets_of_extracted_netlist(excerpt, tmp_path):
    cell = described.describe(excerpt, "sg13g2_nand2b_1", "excerpt")
    nets = described.netlist_nets(CASES / "kitcells_extracted.spice", cell)
    print(f"nand2b_1 nets: {nets}")
    assert nets == ["Y", "net2"]
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(CASES.joinpath("kitcells_extracted.spice").read_text().replace(" A_N B VDD", " A B VDD"))
    for path in (wrong, tmp_path / "missing.spice"):
        with pytest.raises(described.DescriptionError) as error:
            described.netlist_nets(path, cell)
        print(f"{path.name}: {error.value}")


def test_macro_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 1.92 BY 3.78 ;\nEND one\nMACRO two\n  SIZE 13.92 BY 3.78 ;\nEND two\n")
    print(f"two: {described.macro_size(lef, 'two')}")
    assert described.macro_size(lef, "two") == (13.92, 3.78)
    with pytest.raises(described.DescriptionError):
        described.macro_size(lef, "three")


def test_three_state_arcs(excerpt):
    cell = described.describe(excerpt, "sg13g2_ebufn_2", "excerpt")
    combinational = arcs.groups(cell)
    tristate = arcs.three_state_groups(cell)
    print(f"groups {[group.name for group in combinational]}, three-state {[group.name for group in tristate]}, "
          f"quiet A {arcs.quiet_states(cell, 'A')}, quiet TE_B {arcs.quiet_states(cell, 'TE_B')}")
    assert [(group.input, group.states) for group in combinational] == [("A", [{"TE_B": 0}])]
    assert [(group.timing_type, group.sense) for group in tristate] == [
        (arcs.ENABLE, arcs.NEGATIVE), (arcs.DISABLE, arcs.POSITIVE)]
    assert arcs.quiet_states(cell, "A") == [{"TE_B": 1}]
    assert arcs.quiet_states(cell, "TE_B") == [{"A": 0}, {"A": 1}]

    # Held at the other level, the output moves when TE_B falls and stands when it rises
    assert arcs.outputs_moving(cell, "TE_B", {"A": 1}, 0, {"Z": 0}) == {"Z": 1}
    assert arcs.outputs_moving(cell, "TE_B", {"A": 1}, 1, {"Z": 0}) == {}
    assert Run("TE_B", (("A", 1),), 0.1, (("Z", 0.001),), held=(("Z", 0),)).holds == {"Z": 0}


def test_stored_bit_from_history(excerpt):
    flop = described.describe(excerpt, "sg13g2_dfrbp_1", "excerpt")
    gate = described.describe(excerpt, "sg13g2_lgcp_1", "excerpt")
    history = [{"CLK": 0, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1},
               {"CLK": 1, "D": 0, "RESET_B": 1}, {"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1, "D": 0, "RESET_B": 1}]
    latched = [{"CLK": 0, "GATE": 1}, {"CLK": 1, "GATE": 1}, {"CLK": 1, "GATE": 0}, {"CLK": 0, "GATE": 0}]
    print(f"flop {walk.reference(flop, history)}, clock gate {walk.reference(gate, latched)}")
    assert walk.reference(flop, history) == [0, 0, 1, 1, 1, 0]
    assert walk.reference(gate, latched) == [1, 1, 1, 0]


def written(data):
    return liberty_read.read_text(liberty.write(data, "test"), "written")


def base(cell, inputs, outputs, functions):
    return {"cell": cell, "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
            "netlist": "extracted.spice", "simulator": "ngspice-45", "area_um2": 1.0, "inputs": inputs,
            "outputs": outputs, "functions": functions, "index_1": [0.02, 0.1], "index_2": [0.001, 0.01],
            "thresholds": {"input_threshold_pct_rise": 50},
            "pins": {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.002, "capacitance": 0.002}
                     for pin in inputs},
            "arcs": [], "hidden": [], "leakage": [{"when": "", "value": 50.0}], "cell_leakage_power": 50.0}


def test_written_three_state_clock_gate_and_tie():
    table = [[1.0, 2.0], [3.0, 4.0]]
    timing = {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    power = {"rise_power": table, "fall_power": table}
    buffer = base("case_ebufn", ["A", "TE_B"], ["Z"], {"Z": "A"})
    buffer["three_state"] = {"Z": "TE_B"}
    buffer["arcs"] = [{"output": "Z", "input": "A", "sense": "positive_unate", "when": None, **timing, **power},
                      {"output": "Z", "input": "TE_B", "sense": "negative_unate", "when": None,
                       "timing_type": arcs.ENABLE, **timing, **power},
                      {"output": "Z", "input": "TE_B", "sense": "positive_unate", "when": None,
                       "timing_type": arcs.DISABLE, **timing}]
    gate = base("case_lgcp", ["CLK", "GATE"], ["GCLK"], {"GCLK": "CLK*int_GATE"})
    gate["clock_gate"] = {"kind": "latch_posedge", "clock": "CLK", "enable": "GATE", "output": "GCLK",
                          "statetable": {"inputs": ["CLK", "GATE"], "node": "int_GATE",
                                         "rows": [[[0, 0], 0], [[0, 1], 1], [[1, 0], None], [[1, 1], None]]}}
    tie = base("case_tiehi", [], ["L_HI"], {"L_HI": "1"})
    text = liberty.write(gate, "test")
    print(text[text.index("statetable"):text.index("pin (GCLK)")])
    assert 'table : "L L : - : L, L H : - : H, H L : - : N, H H : - : N";' in text
    assert "clock_gate_enable_pin : true;" in text and 'state_function : "CLK*int_GATE";' in text
    assert 'when : ""' not in liberty.write(tie, "test")

    pin = written(buffer).cell.pins["Z"]
    print(f"Z: {[timing.timing_type for timing in pin.timings]}, "
          f"powers of {[power.related_pin for power in pin.internal_powers]}")
    assert [timing.timing_type for timing in pin.timings] == ["combinational", arcs.ENABLE, arcs.DISABLE]
    assert [power.related_pin for power in pin.internal_powers] == ["A", "TE_B"]
    assert 'three_state : "TE_B";' in liberty.write(buffer, "test")
    assert written(gate).cell.pins["int_GATE"].direction == "internal"
    assert written(tie).cell.leakages[0].when is None


def test_walk_follows_the_extracted_flop(tmp_path, monkeypatch):
    """Walk the kit's dfrbpq_1 on its extracted netlist, then with a description that the netlist does not
    follow."""
    from udal.characterise import corners, sequential
    from udal.characterise.flop import flop_of

    monkeypatch.chdir(ROOT)

    corner = next(corner for corner in corners.load_corners(ROOT / "signoff" / "udal.limits.toml")
                  if corner.name == kitcells.CORNER)
    source = corners.kit_liberty(corner)
    kitcells.extract(["sg13g2_dfrbpq_1"], tmp_path / "extracted", tmp_path / "log", 1)
    cells = kitcells.describe_all(["sg13g2_dfrbpq_1"], described.kit_cells(source), source, tmp_path / "extracted")
    cell = cells["sg13g2_dfrbpq_1"]
    setting = {"netlists": {cell.name: str(tmp_path / "extracted" / "sg13g2_dfrbpq_1.spice")},
               "work": str(tmp_path / "work")}
    grid = corners.read_grid(corner)
    found = sequential.states_of(cell, flop_of(cell), corner, grid, setting, 1)
    stored = {walk.reference(cell, history)[-1] for history in found.values()}
    print(f"{len(found)} states, stored bits {stored}, nets {cell.nets}")
    assert len(found) == 12 and stored == {0, 1}

    # Describe the flop as capturing the inverse of D
    cell.state = type(cell.state)(cell.state.name, cell.state.clocked_on, expression.Inverted(expression.Literal("D")),
                                  cell.state.clear)
    with pytest.raises(walk.WalkError) as error:
        sequential.states_of(cell, flop_of(cell), corner, grid, setting, 1)
    print(error.value)


def three_state_or():
    """A made-up three-state OR, so that several side states make each enabled edge."""
    names = {name: expression.Literal(name) for name in ("A", "B", "TE_B")}
    return described.Described("case_or", ["A", "B", "TE_B"], ["Z"],
                               {"Z": described.parse_function("A+B", names)},
                               three_state={"Z": names["TE_B"]})


def enable_figures(delays):
    """Figures of the enabling (fall) half of each side state, one point, with the given delays."""
    from udal.characterise.measure import Half

    found = {}
    for index, delay in delays.items():
        half = Half({"Z": delay}, {"Z": delay / 2}, 0.01 * index, 0.002, 1.0, 0.1)
        half.internal_pj = 0.01 * index
        found[index] = [{"fall": half}]
    return found


@pytest.mark.parametrize("delays, slowest", [({1: 0.2, 2: 0.3, 3: 0.1}, 2), ({1: 0.3, 2: 0.2, 3: 0.1}, 1)])
def test_enable_table_takes_the_slowest_state(delays, slowest):
    from udal.characterise import tristate
    from udal.characterise.corners import Grid

    cell = three_state_or()
    group = next(group for group in arcs.three_state_groups(cell) if group.timing_type == arcs.ENABLE)
    grid = Grid((0.02,), (0.001,), {}, None)
    tables = tristate.assemble(cell, group, {0: enable_figures({0: 0.5})[0], **enable_figures(delays)}, grid)
    print(f"states {group.states}, rise delay {tables['cell_rise']}, energy {tables['rise_power']}")
    assert tables["cell_rise"] == [[delays[slowest]]] and tables["rise_power"] == [[0.01 * slowest]]
    assert tables["cell_fall"] == [[0.5]]


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_disable_table_takes_the_longest_delay(first, second):
    from udal.characterise import tristate
    from udal.characterise.corners import Grid

    cell = three_state_or()
    group = next(group for group in arcs.three_state_groups(cell) if group.timing_type == arcs.DISABLE)
    grid = Grid((0.02, 0.1), (0.001, 0.01), {}, None)
    figures = {0: [0.4, 0.5], 1: [first, 0.1], 2: [second, 0.1], 3: [0.1, 0.1]}
    tables = tristate.assemble(cell, group, figures, grid)
    print(f"states {group.states}: 0 to Z {tables['cell_rise']}, 1 to Z {tables['cell_fall']}")
    assert tables["cell_rise"] == [[0.4, 0.4], [0.5, 0.5]]
    assert tables["cell_fall"] == [[max(first, second)] * 2, [0.1, 0.1]]
    assert tables["fall_transition"] == tables["cell_fall"]


@pytest.mark.parametrize("lengths", [(2, 3), (3, 2)])
def test_clock_gate_start_is_the_shortest_history(excerpt, lengths):
    from udal.characterise import clockgate

    gate = described.describe(excerpt, "sg13g2_lgcp_1", "excerpt")
    histories = []
    for length in lengths:
        history = [{"CLK": 0, "GATE": 1}] * (length - 1) + [{"CLK": 1, "GATE": 1}]
        histories.append(history)
    found = {(("CLK", 1), ("GATE", 1), ("net", index)): history for index, history in enumerate(histories)}
    key = clockgate.pick(gate, found, {"CLK": 1, "GATE": 1}, 1)
    print(f"histories of {lengths} changes: picked {key}")
    assert len(found[key]) == min(lengths)
    with pytest.raises(clockgate.ClockGateError):
        clockgate.pick(gate, found, {"CLK": 1, "GATE": 1}, 0)
