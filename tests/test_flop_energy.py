# ud_tffr_1 hidden CLK energy from Liberty, against a second simulation of the extracted cell

import re

import pytest

from flop_bench import LIBERTY, STEP_NS, head, typical
from udal import truth
from udal.characterise import liberty_read

RISE_NS = 3.0
FALL_NS = 6.0
END_NS = 9.0
T_FALL_NS = 4.5
FACTOR = 1.2
VALUE = re.compile(r"^(e_[a-z]+)\s*=\s*([-+0-9.e]+)", re.MULTILINE)


def deck(corner, slew, t_high, t_falls):
    """From reset: RESET_B released, then CLK up and down; T high or low from the start, or falling while CLK is high."""
    ramp = slew / 0.6
    vdd = corner.vdd
    t_wave = f"PWL(0 {vdd * t_high:g})"
    if t_falls:
        t_wave = f"PWL(0 {vdd:g} {T_FALL_NS}n {vdd:g} {T_FALL_NS + ramp:.6g}n 0)"
    return "\n".join(head(corner, "hidden CLK energy", ramp) + [
        f"vt t 0 {t_wave}",
        f"vclk clk 0 PWL(0 0 {RISE_NS - ramp / 2:.6g}n 0 {RISE_NS + ramp / 2:.6g}n {vdd:g} "
        f"{FALL_NS - ramp / 2:.6g}n {vdd:g} {FALL_NS + ramp / 2:.6g}n 0)",
        "cq q 0 1f",
        ".control",
        f"tran {STEP_NS}n {END_NS}n 0 {STEP_NS}n",
        f"meas tran e_rise integ i(vdd) from={RISE_NS - ramp / 2:.6g}n to={FALL_NS - ramp / 2:.6g}n",
        f"meas tran e_fall integ i(vdd) from={FALL_NS - ramp / 2:.6g}n to={END_NS}n",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def energies_fj(corner, slew, folder, t_high=False, t_falls=False):
    """Supply energy of the CLK rise and fall windows in fJ, with the leakage still in it."""
    log = truth.run_ngspice(deck(corner, slew, t_high, t_falls), folder)
    found = dict(VALUE.findall(log))
    if set(found) != {"e_rise", "e_fall"}:
        raise AssertionError(f"energies missing from {folder}: {found}")
    return {name: -corner.vdd * float(value) * 1e15 for name, value in found.items()}


@pytest.fixture(scope="module")
def liberty():
    library = liberty_read.read(LIBERTY)
    powers = {power.when: power for power in library.cell.pins["CLK"].internal_powers}
    leakages = {leakage.when: leakage.value for leakage in library.cell.leakages}
    return {"powers": powers, "leakages": leakages, "corner": typical(), "slew": library.cell.pins["CLK"]
            .internal_powers[0].fall_power.index_1[0]}


def leaked_fj(liberty, before, after, switch_ns, start_ns, end_ns):
    return (liberty["leakages"][before] * (switch_ns - start_ns) + liberty["leakages"][after] * (end_ns - switch_ns)) * 1e-6


def test_idle_cycle_matches_the_steady_group(liberty, tmp_path):
    ramp = liberty["slew"] / 0.6
    found = energies_fj(liberty["corner"], liberty["slew"], tmp_path / "idle")
    rise = found["e_rise"] - leaked_fj(liberty, "!CLK*!T*RESET_B*!Q", "CLK*!T*RESET_B*!Q", RISE_NS,
                                       RISE_NS - ramp / 2, FALL_NS - ramp / 2)
    fall = found["e_fall"] - leaked_fj(liberty, "CLK*!T*RESET_B*!Q", "!CLK*!T*RESET_B*!Q", FALL_NS,
                                       FALL_NS - ramp / 2, END_NS)
    group = liberty["powers"]["!T*RESET_B*!Q"]
    stated_rise, stated_fall = 1000 * group.rise_power.at(0), 1000 * group.fall_power.at(0)
    print(f"idle CLK rise {rise:.2f} fJ against {stated_rise:.2f}; fall {fall:.2f} fJ against {stated_fall:.2f}")
    assert stated_rise / FACTOR >= rise >= stated_rise * FACTOR if stated_rise < 0 else \
        stated_rise / FACTOR <= rise <= stated_rise * FACTOR
    assert stated_fall / FACTOR <= fall <= stated_fall * FACTOR


def test_fall_after_a_toggle_matches_the_t_high_group(liberty, tmp_path):
    ramp = liberty["slew"] / 0.6
    found = energies_fj(liberty["corner"], liberty["slew"], tmp_path / "toggle", t_high=True)
    fall = found["e_fall"] - leaked_fj(liberty, "CLK*T*RESET_B*Q", "!CLK*T*RESET_B*Q", FALL_NS,
                                       FALL_NS - ramp / 2, END_NS)
    stated = 1000 * liberty["powers"]["T*RESET_B*Q"].fall_power.at(0)
    print(f"CLK fall after a toggle {fall:.2f} fJ against {stated:.2f} fJ")
    assert stated / FACTOR <= fall <= stated * FACTOR


def test_t_falling_while_clk_is_high_keeps_the_costly_fall(liberty, tmp_path):
    ramp = liberty["slew"] / 0.6
    found = energies_fj(liberty["corner"], liberty["slew"], tmp_path / "late", t_falls=True)
    fall = found["e_fall"] - leaked_fj(liberty, "CLK*!T*RESET_B*Q", "!CLK*!T*RESET_B*Q", FALL_NS,
                                       FALL_NS - ramp / 2, END_NS)
    idle = 1000 * liberty["powers"]["!T*RESET_B*Q"].fall_power.at(0)
    after_toggle = 1000 * liberty["powers"]["T*RESET_B*Q"].fall_power.at(0)
    print(f"CLK fall with T low since CLK was high {fall:.2f} fJ; Liberty idle {idle:.2f}, after a toggle "
          f"{after_toggle:.2f} fJ")
    assert fall >= after_toggle / FACTOR
    assert fall > 10 * abs(idle)
