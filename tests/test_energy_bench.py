# Energy bench of the pixel counters

from pathlib import Path

import pytest

from udal import pulsebench
from udal.energy import bench, extract, sizing, stimulus
from udal.energy.bench import BenchError
from udal.energy.stimulus import StimulusError

CASES = Path(__file__).parent / "cases"
STANDINS = CASES / "energy"
VDD = 1.2


def values_for(stimulus_run, counts, vdd=VDD, energy=1e-12):
    """A full set of figures as the log would give them, with each version's read-out set to counts."""
    values = {}
    for version in bench.VERSIONS:
        for part in bench.PARTS:
            for window in stimulus_run.windows:
                values[f"{version}_{part}_{window.name}"] = energy
        for sample in stimulus_run.samples:
            for bit in range(8):
                values[f"{version}_col{bit}_{sample.name}"] = vdd * ((counts[version][sample.name] >> bit) & 1)
    return values


# Stimulus

def test_window_holds_one_pulse_every_four_periods():
    run = stimulus.build(16)
    window = run.window("window")
    rises = [time for time, level in run.edges["DISC"] if level == 1]
    assert len(rises) == 16
    assert window.end - window.start == pytest.approx(16 * 4 * stimulus.PERIOD_NS)
    assert all(window.start < time < window.end for time in rises)
    assert [b - a for a, b in zip(rises, rises[1:])] == [pytest.approx(40.0)] * 15


def test_disc_edges_keep_clear_of_clock_edges():
    run = stimulus.build(16)
    clock = [time for time, _ in run.edges["CLK"][1:]]
    for time, _ in run.edges["DISC"][1:]:
        assert min(abs(time - edge) for edge in clock) >= 1.0


def test_idle_window_has_four_clock_rises_and_no_pulse():
    run = stimulus.build(16)
    idle = run.window("idle")
    assert sum(1 for time in stimulus.clock_rises(run) if idle.start < time < idle.end) == 4
    assert not any(idle.start <= time <= idle.end for time, _ in run.edges["DISC"][1:])


def test_leakage_window_is_static():
    run = stimulus.build(16)
    leakage = run.window("leakage")
    for pin in stimulus.INPUTS:
        last = max(time for time, _ in run.edges[pin])
        assert last + bench.RAMP_NS < leakage.start, pin
    assert run.level("CLK", leakage.start) == 0
    assert run.stop == pytest.approx(leakage.end)


def test_reads_are_sampled_with_sel_high_and_expect_zero_then_n():
    run = stimulus.build(16)
    assert [sample.count for sample in run.samples] == [0, 16]
    for sample in run.samples:
        assert run.level("SEL", sample.time) == 1
    before, after = run.samples
    assert before.time < run.window("window").start
    assert after.time > run.window("idle").end


def test_window_of_no_pulse_fails():
    with pytest.raises(StimulusError):
        stimulus.build(0)


def test_verilog_events_follow_the_edges():
    run = stimulus.build(1)
    lines = stimulus.verilog_events(run)
    assert lines[0] == "CLK = 1'b0;"
    delays = [float(line[1:].split()[0]) for line in lines if line.startswith("#")]
    assert sum(delays) == pytest.approx(max(time for pin in stimulus.INPUTS for time, _ in run.edges[pin]))


# Deck pieces

def test_pwl_starts_each_edge_at_its_time():
    text = bench.pwl(((0.0, 0), (5.0, 1), (10.0, 0)), 1.2)
    assert text == "PWL(0.0000n 0 5.0000n 0 5.0500n 1.2 10.0000n 1.2 10.0500n 0)"


def test_pwl_out_of_order_fails():
    with pytest.raises(BenchError, match="does not follow"):
        bench.pwl(((0.0, 0), (5.0, 1), (5.0, 0)), 1.2)


def test_instance_without_a_port_fails():
    with pytest.raises(BenchError, match="no connection for port B"):
        bench.instance("x", "cell", ["A", "B"], {"A": "a"})


def test_subcircuit_ports_join_continuation_lines():
    ports = extract.subcircuits((STANDINS / "pixel_counter_own.spice").read_text())
    assert ports["pixel_counter_own"][:2] == ["CLK", "CLR_B"]
    assert ports["pixel_counter_own"][-2:] == ["VDD", "VSS"]
    assert len(ports["pixel_counter_own"]) == 23


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.load_ports(tmp_path)


# Log and read-out

def test_parse_takes_each_figure():
    values = bench.parse("own_block_window    =  2.13e-12 from=  2.3e-08 to=  6.3e-08\nx = 1\n", ["own_block_window"])
    assert values == {"own_block_window": pytest.approx(2.13e-12)}


def test_parse_missing_figure_fails():
    with pytest.raises(BenchError, match="no own_block_idle"):
        bench.parse("own_block_window = 1e-12\n", ["own_block_window", "own_block_idle"])


def test_parse_failed_measure_fails():
    text = "own_block_window = 1e-12\nError: measure  own_col0_after  find(AT) : out of interval\n"
    with pytest.raises(BenchError, match="ngspice error"):
        bench.parse(text, ["own_block_window"])


def test_parse_garbled_value_fails():
    with pytest.raises(BenchError, match="no own_block_window"):
        bench.parse("own_block_window = 2.1x-12\n", ["own_block_window"])


def test_count_reads_each_bit():
    run = stimulus.build(16)
    values = values_for(run, {"own": {"before": 0, "after": 165}, "kit": {"before": 0, "after": 16}})
    assert bench.read_count(values, "own", "after", VDD) == 165
    assert bench.read_count(values, "kit", "after", VDD) == 16


def test_count_bit_between_rails_fails():
    run = stimulus.build(16)
    values = values_for(run, {"own": {"before": 0, "after": 16}, "kit": {"before": 0, "after": 16}})
    values["own_col3_after"] = 0.5 * VDD
    with pytest.raises(BenchError, match="COL\\[3\\]"):
        bench.read_count(values, "own", "after", VDD)
    values["own_col3_after"] = (1 - bench.RAIL_FRACTION) * VDD - 0.01
    with pytest.raises(BenchError):
        bench.read_count(values, "own", "after", VDD)
    values["own_col3_after"] = (1 - bench.RAIL_FRACTION) * VDD + 0.01
    assert bench.read_count(values, "own", "after", VDD) == 16 | 8


def test_figures_divide_by_pulses_and_idle_periods():
    run = stimulus.build(16)
    values = values_for(run, {"own": {"before": 0, "after": 16}, "kit": {"before": 0, "after": 16}})
    figures = bench.version_figures(values, run, "own", VDD)
    # Three supplies of 1 pJ each over 16 pulses, and over 4 idle periods
    assert figures.energy_per_increment_fj == pytest.approx(3 * 1000 / 16)
    assert figures.idle_energy_per_cycle_fj == pytest.approx(3 * 1000 / 4)
    assert figures.leakage_nw == pytest.approx(3 * 1e-12 * 1e9)


@pytest.mark.parametrize("version, sample, count", [("own", "after", 15), ("kit", "after", 17), ("kit", "before", 1)])
def test_missed_count_gives_no_ratio(capsys, version, sample, count):
    run = stimulus.build(16)
    counts = {"own": {"before": 0, "after": 16}, "kit": {"before": 0, "after": 16}}
    counts[version][sample] = count
    versions = [bench.version_figures(values_for(run, counts), run, name, VDD) for name in bench.VERSIONS]
    assert bench.report(versions, run) == 1
    out, err = capsys.readouterr()
    assert "ratio" not in out
    assert f"{version} reads {count}" in err


def test_ratios_are_own_over_kit_in_either_order():
    run = stimulus.build(16)
    counts = {"own": {"before": 0, "after": 16}, "kit": {"before": 0, "after": 16}}
    low = bench.version_figures(values_for(run, counts, energy=1e-12), run, "own", VDD)
    high = bench.version_figures(values_for(run, counts, energy=2e-12), run, "kit", VDD)
    assert bench.ratios(low, high)["energy_ratio"] == pytest.approx(0.5)
    assert bench.ratios(high, low)["energy_ratio"] == pytest.approx(2.0)
    assert bench.ratios(low, high)["leakage_ratio"] == pytest.approx(0.5)


def test_kit_figure_of_zero_fails():
    run = stimulus.build(16)
    counts = {"own": {"before": 0, "after": 16}, "kit": {"before": 0, "after": 16}}
    own = bench.version_figures(values_for(run, counts), run, "own", VDD)
    kit = bench.version_figures(values_for(run, counts, energy=0.0), run, "kit", VDD)
    with pytest.raises(BenchError, match="not positive"):
        bench.ratios(own, kit)


def test_environment_without_signoff_fails(monkeypatch):
    for name in pulsebench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="signoff runs this bench"):
        bench.environment()


# Whole deck on stand-in blocks

def test_standin_blocks_match_the_hand_calculation(tmp_path):
    # Each CLK period charges the stand-in's capacitor from its supply once: C V^2 per period, 100 fF for the
    # own stand-in with 50 fF more in the ud_tffr_1 of cells.spice, and 200 fF for the kit one. The own block's
    # own ud_tffr_1 would add 1 pF. The buffers draw nothing. The measure integrates the current's time points
    # by the trapezoidal rule, which reads the stand-in's 0.1 ns switch edge about 3% low at the bench's reltol,
    # so the bound is 5%.
    run = stimulus.build(2)
    own, kit = bench.run(run, STANDINS / "header.spice", tmp_path, VDD, "stand-ins", STANDINS / "cells.spice",
                         netlists=STANDINS)
    per_femtofarad = 1e-15 * VDD ** 2 * 1e15
    assert own.idle_energy_per_cycle_fj == pytest.approx(150 * per_femtofarad, rel=0.05)
    assert own.energy_per_increment_fj == pytest.approx(4 * 150 * per_femtofarad, rel=0.05)
    assert kit.energy_per_increment_fj == pytest.approx(4 * 200 * per_femtofarad, rel=0.05)
    assert bench.ratios(own, kit)["energy_ratio"] == pytest.approx(0.75, rel=0.01)
    # Leakage through the open switches' 1e12 ohm, one in the own stand-in's ud_tffr_1
    assert kit.leakage_nw == pytest.approx(VDD ** 2 / 1e12 * 1e9, rel=0.05)
    assert own.leakage_nw == pytest.approx(2 * VDD ** 2 / 1e12 * 1e9, rel=0.05)
    # The stand-ins hold COL low, so they read 0 after the window and give no ratio
    assert own.counts == {"before": 0, "after": 0}
    assert bench.misses([own, kit], run)


def test_run_without_the_cells_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.run(stimulus.build(2), STANDINS / "header.spice", tmp_path, VDD, "stand-ins", tmp_path / "cells.spice",
                  netlists=STANDINS)


# Cells taken from signoff

BLOCK = """.subckt inv A Y VDD VSS
.ends
.subckt ud_tffr_1 VDD CLK VSS Q T RESET_B a_1#
+ a_2#
X0 a b c d sg13_lv_nmos w=1u l=0.13u
.ends
.subckt top CLK Q VDD VSS
Xud_tffr_1_0 VDD CLK VSS Q net_t RESET_B
+ inner_1 inner_2 ud_tffr_1
Xinv_0 CLK net_t VDD VSS inv
C0 inner_1 CLK 1f
.ends
"""


def test_substitute_wires_each_instance_by_pin_name():
    text, instances = bench.substitute(BLOCK, "ud_tffr_1", ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"])
    assert instances == 1
    assert "Xud_tffr_1_0 Q CLK net_t RESET_B VDD VSS ud_tffr_1" in text.splitlines()
    assert ".subckt ud_tffr_1" not in text
    assert "X0 a b c d" not in text
    assert "Xinv_0 CLK net_t VDD VSS inv" in text
    assert "C0 inner_1 CLK 1f" in text


def test_substitute_of_a_pin_the_block_lacks_fails():
    with pytest.raises(BenchError, match="no pin CI"):
        bench.substitute(BLOCK, "ud_tffr_1", ["Q", "CLK", "CI", "VDD", "VSS"])


def test_substitute_of_a_cell_the_block_does_not_define_fails():
    with pytest.raises(BenchError, match="does not define ud_fa_1"):
        bench.substitute(BLOCK, "ud_fa_1", ["A", "B"])


def test_substitute_of_an_unused_cell_fails():
    text = BLOCK.replace("Xud_tffr_1_0 VDD CLK VSS Q net_t RESET_B\n+ inner_1 inner_2 ud_tffr_1\n", "")
    with pytest.raises(BenchError, match="no instance"):
        bench.substitute(text, "ud_tffr_1", ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"])


def test_substitute_of_an_instance_with_a_node_missing_fails():
    text = BLOCK.replace("+ inner_1 inner_2 ud_tffr_1", "+ inner_1 ud_tffr_1")
    with pytest.raises(BenchError, match="7 nodes"):
        bench.substitute(text, "ud_tffr_1", ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"])


# Sizing

def test_sizing_fits_pulses_in_the_budget():
    # 2 s per period and 8 minutes give 240 periods, 10 of them outside the window: 57 pulses
    assert sizing.pulses_for(2.0, 480, 10) == (57, True)


def test_sizing_keeps_the_minimum_when_it_does_not_fit():
    assert sizing.pulses_for(20.0, 480, 10) == (16, False)
    # Just past and just inside the minimum
    assert sizing.pulses_for(480 / (10 + 64) * 1.001, 480, 10) == (16, False)
    assert sizing.pulses_for(480 / (10 + 64) * 0.999, 480, 10) == (16, True)


@pytest.mark.parametrize("seconds", [0.0, -1.0, float("nan")])
def test_sizing_refuses_a_garbled_time(seconds):
    with pytest.raises(sizing.SizingError):
        sizing.pulses_for(seconds, 480, 10)


def test_periods_outside_the_window_are_the_lead_and_idle_ones():
    run = stimulus.build(16)
    assert sizing.clocked_periods_outside(run) == stimulus.LEAD_PERIODS + stimulus.IDLE_PERIODS


def test_sizing_deck_stops_early_and_measures_nothing():
    run = stimulus.build(16)
    ports, paths = bench.load_ports(STANDINS)
    text = bench.deck_text(run, ports, STANDINS / "header.spice", paths, VDD, "sizing", stop=100.0)
    assert "tran 0.02n 100n 0 5.0n" in text
    assert "meas" not in text


def test_prefix_renames_every_cell_but_the_top_and_the_given_ones():
    text = bench.prefix_cells(BLOCK, "own__", ["top", "ud_tffr_1"])
    lines = text.splitlines()
    assert ".subckt own__inv A Y VDD VSS" in lines
    assert "Xinv_0 CLK net_t VDD VSS own__inv" in lines
    assert any(line.startswith(".subckt ud_tffr_1 ") for line in lines)
    assert any(line.startswith(".subckt top ") for line in lines)
    assert "X0 a b c d sg13_lv_nmos w=1u l=0.13u" in lines


def test_instance_gives_each_inner_port_a_node_of_its_own():
    line = bench.instance("buffer_own_clk", "sg13g2_buf_2", ["VSS", "VDD", "X", "A", "a_41_304#"],
                          {"A": "in_clk", "X": "own_clk", "VDD": "vdd", "VSS": "0"})
    assert line == "xbuffer_own_clk 0 vdd own_clk in_clk buffer_own_clk_a_41_304# sg13g2_buf_2"
