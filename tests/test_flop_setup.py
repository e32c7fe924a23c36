# ud_tffr_1 setup of T rising, against a second simulation of the extracted cell

import re

import pytest

from flop_bench import LIBERTY, STEP_NS, head, typical
from udal import truth
from udal.characterise import clocked, liberty_read

MARGIN_NS = 0.020
CLOCK_NS = 3.0
CROSSING = re.compile(r"^tq\s*=\s*([-+0-9.e]+)", re.MULTILINE)


def setup_deck(corner, setup_ns, slew_ns, load_pf):
    """From reset with T low: RESET_B released, T rising setup_ns before the CLK rise, both at slew_ns."""
    ramp = slew_ns / 0.6
    vdd = corner.vdd
    t_edge = CLOCK_NS - setup_ns
    return "\n".join(head(corner, f"setup of T rising, {setup_ns * 1000:.1f} ps", ramp) + [
        f"vt t 0 PWL(0 0 {t_edge - ramp / 2:.6g}n 0 {t_edge + ramp / 2:.6g}n {vdd:g})",
        f"vclk clk 0 PWL(0 0 {CLOCK_NS - ramp / 2:.6g}n 0 {CLOCK_NS + ramp / 2:.6g}n {vdd:g})",
        f"cq q 0 {load_pf:g}p",
        ".control",
        f"tran {STEP_NS}n {CLOCK_NS + 3:g}n 0 {STEP_NS}n",
        f"meas tran tq when v(q)={vdd / 2:g} rise=1",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def crossing(corner, setup_ns, slew_ns, load_pf, folder):
    """The time after the CLK edge at which Q rises through half supply, or None where it never does."""
    log = truth.run_ngspice(setup_deck(corner, setup_ns, slew_ns, load_pf), folder)
    found = CROSSING.search(log)
    if found:
        return float(found.group(1)) * 1e9 - CLOCK_NS
    if "tq" not in log:
        raise AssertionError(f"no crossing measure in {folder}")
    return None


@pytest.fixture(scope="module")
def stated():
    library = liberty_read.read(LIBERTY)
    pin = library.cell.pins["T"]
    setup = [timing for timing in pin.timings if timing.timing_type == "setup_rising"]
    assert len(setup) == 1
    table = setup[0].rise_constraint
    clock_arc = [timing for timing in library.cell.pins["Q"].timings if timing.timing_type == "rising_edge"][0]
    return {"setup": table.at(0, 0), "slew": table.index_1[0], "related": table.index_2[0],
            "delay": clock_arc.cell_rise.at(0, 0), "load": clock_arc.cell_rise.index_2[0]}


def test_the_table_point_is_the_one_simulated(stated):
    assert stated["slew"] == stated["related"]


def test_t_rising_20_ps_before_the_setup_toggles_in_time(stated, tmp_path):
    delay = crossing(typical(), stated["setup"] + MARGIN_NS, stated["slew"], stated["load"], tmp_path / "early")
    print(f"setup {stated['setup'] * 1000:.1f} ps; T {MARGIN_NS * 1000:g} ps earlier: Q rises "
          f"{delay * 1000:.1f} ps after CLK, Liberty clock-to-Q {stated['delay'] * 1000:.1f} ps")
    assert delay is not None
    assert delay <= (1 + clocked.PUSH_OUT) * stated["delay"]


def test_t_rising_20_ps_after_the_setup_does_not_toggle_in_time(stated, tmp_path):
    delay = crossing(typical(), stated["setup"] - MARGIN_NS, stated["slew"], stated["load"], tmp_path / "late")
    shown = "never" if delay is None else f"{delay * 1000:.1f} ps after CLK"
    print(f"setup {stated['setup'] * 1000:.1f} ps; T {MARGIN_NS * 1000:g} ps later: Q rises {shown}")
    assert delay is None or delay > (1 + clocked.PUSH_OUT) * stated["delay"]
