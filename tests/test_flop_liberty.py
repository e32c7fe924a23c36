# ud_tffr_1's committed Liberty read back: the flop, its arcs and its constraints

import pytest

from conftest import ROOT
from udal.characterise import liberty_read

CONSTRAINTS = {("T", "setup_rising"), ("T", "hold_rising"), ("RESET_B", "recovery_rising"),
               ("RESET_B", "removal_rising"), ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")}


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_flop_reads_back_whole(corner):
    cell = liberty_read.read(ROOT / "lib" / corner / "ud_tffr_1.lib").cell
    assert cell.flop.clocked_on == "CLK"
    assert cell.flop.clear == "!RESET_B"
    kinds = {timing.timing_type: timing for timing in cell.pins["Q"].timings}
    assert set(kinds) == {"rising_edge", "clear"}
    assert kinds["clear"].cell_rise is None and kinds["clear"].cell_fall is not None
    found = {(name, timing.timing_type) for name, pin in cell.pins.items() for timing in pin.timings
             if timing.timing_type not in ("rising_edge", "clear")}
    assert found == CONSTRAINTS
    setup = [timing for timing in cell.pins["T"].timings if timing.timing_type == "setup_rising"][0]
    assert setup.rise_constraint is not None and setup.fall_constraint is not None
    assert len(setup.rise_constraint.values) == 4 and len(setup.rise_constraint.values[0]) == 4
    toggled = [power for power in cell.pins["CLK"].internal_powers if power.when == "T*RESET_B*Q"]
    assert len(toggled) == 1 and toggled[0].rise_power is None
    assert len(cell.leakages) == 12


def test_a_scalar_power_other_than_zero_fails():
    text = (ROOT / "lib" / "typ_1p20V_25C" / "ud_tffr_1.lib").read_text()
    assert 'values ("0");' in text
    with pytest.raises(liberty_read.LibertyError, match="scalar"):
        liberty_read.read_text(text.replace('values ("0");', 'values ("0.5");', 1), "garbled")


def test_an_unknown_timing_type_fails():
    text = (ROOT / "lib" / "typ_1p20V_25C" / "ud_tffr_1.lib").read_text()
    with pytest.raises(liberty_read.LibertyError, match="timing_type"):
        liberty_read.read_text(text.replace("timing_type : removal_rising;", "timing_type : skew_rising;"), "garbled")
