# Flop datasheet figures beside the kit's flop

import copy
import shutil

import pytest

from conftest import CASES
from udal import datasheet
from udal.characterise import corners, liberty_read, views

CASE = CASES / "flop_liberty.lib"
RUN = "hand-written flop Liberty"
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25)
# D setup_rising rise_constraint of sg13g2_dfrbp_1 at the smallest slews, read from the kit's typical file
KIT_SETUP_NS = 0.112479


@pytest.fixture(scope="module")
def flop(cells):
    return cells["ud_tffr_1"]


@pytest.fixture(scope="module")
def ours():
    return liberty_read.read(CASE)


@pytest.fixture(scope="module")
def kit():
    return datasheet.read_library_cell(corners.kit_liberty(TYPICAL), datasheet.KIT_FLOP)


def test_constraints_beside_the_kit(flop, ours, kit):
    setup = datasheet.timing_table(kit, "D", "setup_rising", "CLK", "rise_constraint")
    assert setup.at(0, 0) == KIT_SETUP_NS
    lines = datasheet.flop_figures(flop, {TYPICAL.name: ours}, RUN, {TYPICAL.name: kit})
    print("\n".join(lines))

    # check the constraint rows and the kit's column
    assert "| Constraint | Edge or level | ud_tffr_1 (ps) | sg13g2_dfrbp_1 (ps) |" in lines
    assert f"| Setup of T | T rises | 90.0 | {1000 * KIT_SETUP_NS:.1f} |" in lines
    for start in ("| Setup of T | T falls | 70.0 |", "| Hold of T | T rises | -30.0 |",
                  "| Hold of T | T falls | -20.0 |", "| Recovery of RESET_B | RESET_B rises | 80.0 |",
                  "| Removal of RESET_B | RESET_B rises | 40.0 |", "| Pulse width of CLK | high | 120.0 |",
                  "| Pulse width of CLK | low | 140.0 |", "| Pulse width of RESET_B | low | 110.0 |"):
        assert any(line.startswith(start) for line in lines), start

    # check delays, energies and leakage
    assert any(line.startswith("| CLK → Q | rise delay | 300.0 |") for line in lines)
    assert any(line.startswith("| RESET_B → Q | fall delay | 200.0 |") for line in lines)
    assert any(line.startswith("| Idle CLK cycle, Q held | 2.50 |") for line in lines)
    assert "| CLK | `T*RESET_B*Q` | 0 | 1.50 |" in lines
    assert "| Mean | 255.0 |" in lines and "| sg13g2_dfrbp_1 mean | 567.0 |" in lines
    assert lines.count(f"Run: {RUN}.") == 6


def without_hold(library, kit):
    changed = copy.deepcopy(library)
    pin = changed.cell.pins["T"]
    pin.timings = [timing for timing in pin.timings if timing.timing_type != "hold_rising"]
    return changed, kit


def without_kit_table(library, kit):
    changed = copy.deepcopy(kit)
    setup = next(timing for timing in changed.cell.pins["D"].timings if timing.timing_type == "setup_rising")
    setup.fall_constraint = None
    return library, changed


@pytest.mark.parametrize("change, message", [(without_hold, "0 hold_rising groups"),
                                             (without_kit_table, "has no fall_constraint")])
def test_missing_constraint_is_refused(flop, ours, kit, change, message):
    library, kit_library = change(ours, kit)
    with pytest.raises(liberty_read.LibertyError, match=message):
        datasheet.flop_figures(flop, {TYPICAL.name: library}, RUN, {TYPICAL.name: kit_library})
    print(f"refused: {change.__name__}")


def test_missing_kit_cell_is_refused():
    with pytest.raises(liberty_read.LibertyError, match="0 cells named sg13g2_dfrbp_1"):
        datasheet.read_library_cell(CASE, datasheet.KIT_FLOP)
    print(f"refused: no {datasheet.KIT_FLOP} in {CASE.name}")


def test_views_write_the_flop_model_and_sheet(tmp_path, flop):
    folder = tmp_path / "lib" / TYPICAL.name
    folder.mkdir(parents=True)
    shutil.copy(CASE, folder / "ud_tffr_1.lib")
    layout = tmp_path / "doc" / "layout" / "ud_tffr_1.md"
    layout.parent.mkdir(parents=True)
    layout.write_text("# ud_tffr_1\n")
    verilog, sheet = views.write_views(flop, [TYPICAL], tmp_path)
    print(f"views wrote {verilog.name} and {sheet.name}")
    assert "$setuphold (posedge CLK" in verilog.read_text()
    text = sheet.read_text()
    assert "## Figures" in text and "| Pulse width of RESET_B | low | 110.0 |" in text
