# Second energy estimate

import json
import os
import re
from pathlib import Path

import pytest

from udal.energy import estimate as estimate_module
from udal.energy import gatelevel
from udal.energy import stimulus as stimulus_module
from udal.energy.estimate import EstimateError, Estimate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# Written by hand for plumbing, not a bench result
BENCH = CASES / "energy_bench_plumbing.txt"
OWN_NETLIST = ROOT / "block" / "netlist" / "pixel_counter_own.v"
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"
VERSIONS = ("own", "kit")
STIMULUS = stimulus_module.build()
WINDOW_NS = STIMULUS.window("window").end - STIMULUS.window("window").start


def bench_text(**changes):
    """The hand-written bench log with some lines replaced, or dropped where the new line is None."""
    lines = []
    for line in BENCH.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            if changes[name] is not None:
                lines.append(changes[name])
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def entry(total, leakage=0.0):
    return {"internal": total - leakage, "switching": 0.0, "leakage": leakage, "total": total}


def power_log(loads, window, leakage, parasitics="none, pin capacitance only", unannotated=0, end=True,
              window_warning=None, design_factor=1.0):
    """Output in the form that block/energy/power.tcl prints, from instance powers in W."""
    lines = ["power liberty: 2 files", f"power cells: {len(loads)} leaf instances, each with Liberty",
             f"power parasitics: {parasitics}", "power hierarchical: block"]
    lines += [f"power instance: {name} {cell} drives {' '.join(driven)}" for name, (cell, driven) in loads.items()]
    for name, powers in (("window", window), ("leakage", leakage)):
        lines += [f"power window: {name} from energy_{name}.vcd", f"Annotated {len(loads)} pin activities.",
                  f"vcd {len(loads)}", f"unannotated {unannotated}"]
        if name == "window" and window_warning:
            lines.append(window_warning)
        total = {column: sum(item[column] for item in powers.values()) * design_factor
                 for column in estimate_module.COLUMNS}
        lines += [f"power design begin: {name}", json.dumps({"Sequential": total, "Total": total}, indent=2),
                  f"power design end: {name}", f"power instances begin: {name}",
                  json.dumps([dict(name=instance, **item) for instance, item in powers.items()], indent=2),
                  f"power instances end: {name}"]
    if end:
        lines.append("power finished")
    return "\n".join(lines) + "\n"


OWN_LOADS = {
    "buffer_clk": ("sg13g2_buf_2", ["block"]),
    "buffer_disc": ("sg13g2_buf_2", ["block"]),
    "block/clkbuf_0_CLK": ("sg13g2_buf_2", ["block/sync_1"]),
    "block/count_0": ("ud_tffr_1", ["block/count_1"]),
    "block/count_1": ("ud_tffr_1", []),
    "block/sync_1": ("sg13g2_dfrbp_1", []),
}
OWN_WINDOW = {"buffer_clk": entry(1e-6), "buffer_disc": entry(0.5e-6), "block/clkbuf_0_CLK": entry(2e-6),
              "block/count_0": entry(3e-6), "block/count_1": entry(1.5e-6), "block/sync_1": entry(4e-6)}
OWN_LEAKAGE = {name: entry(2e-9, 2e-9) for name in OWN_LOADS}


def estimates(own=1000.0, kit=1500.0, own_leakage=20.0, kit_leakage=25.0):
    roles = {role: 0.0 for role in estimate_module.ROLES}
    return {"own": Estimate("own", own, own_leakage, roles, 0.0, "none"),
            "kit": Estimate("kit", kit, kit_leakage, roles, 0.0, "none")}


# Bench figures

def test_bench_figures_read():
    figures = estimate_module.read_bench(BENCH.read_text(), STIMULUS)
    assert figures == {"own": {"energy_per_increment_fj": 1000.0, "leakage_nw": 20.0},
                       "kit": {"energy_per_increment_fj": 1500.0, "leakage_nw": 25.0}}


@pytest.mark.parametrize("name", ["own_energy_per_increment_fj", "kit_energy_per_increment_fj", "own_leakage_nw",
                                  "kit_leakage_nw"])
def test_missing_bench_figure_fails(name):
    with pytest.raises(EstimateError, match=f"gives no {name}"):
        estimate_module.read_bench(bench_text(**{name: None}), STIMULUS)


@pytest.mark.parametrize("line", ["own_leakage_nw = twenty", "own_leakage_nw = 20 nW 3", "own_leakage_nw 20",
                                  "own_leakage_nw = nan", "own_leakage_nw = 0", "own_leakage_nw = -20"])
def test_garbled_bench_figure_fails(line):
    with pytest.raises(EstimateError):
        estimate_module.read_bench(bench_text(own_leakage_nw=line), STIMULUS)


def test_repeated_bench_figure_fails():
    with pytest.raises(EstimateError, match="twice"):
        estimate_module.read_bench(BENCH.read_text() + "kit_leakage_nw = 25\n", STIMULUS)


def test_bench_at_another_corner_fails():
    text = BENCH.read_text().replace("typ_1p20V_25C", "slow_1p08V_125C")
    with pytest.raises(EstimateError, match="0 runs at typ_1p20V_25C"):
        estimate_module.read_bench(text, STIMULUS)


def test_bench_with_two_typical_runs_fails():
    with pytest.raises(EstimateError, match="2 runs"):
        estimate_module.read_bench(BENCH.read_text() * 2, STIMULUS)


def test_bench_of_another_pulse_count_fails():
    with pytest.raises(EstimateError, match="ran 16 pulses for 2750 ns, and the stimulus has 64 pulses"):
        estimate_module.read_bench(BENCH.read_text(), stimulus_module.build(64))


def test_bench_of_another_stimulus_length_fails():
    text = BENCH.read_text().replace("16 pulses, 2750 ns", "16 pulses, 860 ns")
    with pytest.raises(EstimateError, match="ran 16 pulses for 860 ns"):
        estimate_module.read_bench(text, STIMULUS)


def test_figures_of_another_corner_are_not_taken():
    slow = BENCH.read_text().replace("typ_1p20V_25C", "slow_1p08V_125C").replace("= 1000", "= 700")
    figures = estimate_module.read_bench(slow + BENCH.read_text(), STIMULUS)
    assert figures["own"]["energy_per_increment_fj"] == 1000.0


# Comparison

def test_equal_figures_pass():
    figures = estimate_module.read_bench(BENCH.read_text(), STIMULUS)
    ratios, misses = estimate_module.compare(estimates(), figures)
    assert misses == []
    assert all(value == pytest.approx(1.0) for value in ratios.values())


@pytest.mark.parametrize("version", VERSIONS)
@pytest.mark.parametrize("figure", estimate_module.FIGURES)
@pytest.mark.parametrize("side", ["estimate", "bench"])
def test_halved_side_fails(version, figure, side):
    figures = estimate_module.read_bench(BENCH.read_text(), STIMULUS)
    found = estimates()
    if side == "estimate":
        setattr(found[version], figure, getattr(found[version], figure) / 2)
    else:
        figures[version][figure] /= 2
    ratios, misses = estimate_module.compare(found, figures)
    assert len(misses) == 1
    assert misses[0].startswith(f"{version} {estimate_module.FIGURE_TITLES[figure]}")
    assert ratios[(version, figure)] == pytest.approx(0.5 if side == "estimate" else 2.0)


@pytest.mark.parametrize("version", VERSIONS)
@pytest.mark.parametrize("figure", estimate_module.FIGURES)
@pytest.mark.parametrize("factor, passes", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_ratio_at_the_limit(version, figure, factor, passes):
    figures = estimate_module.read_bench(BENCH.read_text(), STIMULUS)
    found = estimates()
    setattr(found[version], figure, figures[version][figure] * factor)
    _, misses = estimate_module.compare(found, figures)
    assert (misses == []) == passes


def test_zero_estimate_cannot_be_compared():
    figures = estimate_module.read_bench(BENCH.read_text(), STIMULUS)
    with pytest.raises(EstimateError, match="cannot compare"):
        estimate_module.compare(estimates(kit_leakage=0.0), figures)


# Power report

def test_report_gives_energy_per_increment_and_breakdown():
    report = estimate_module.parse_report(power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE))
    found = estimate_module.estimate("own", report, STIMULUS)

    # Hand calculation: 12 uW over the 640 ns window, 16 increments
    assert found.energy_per_increment_fj == pytest.approx(12e-6 * WINDOW_NS * 1e-9 / 16 * 1e15)
    assert found.energy_per_increment_fj == pytest.approx(480.0)
    assert found.leakage_nw == pytest.approx(12.0)
    assert found.input_buffers_fj == pytest.approx(60.0)
    assert found.roles == pytest.approx({"clock": 120.0, "counter": 180.0, "synchroniser": 160.0, "flags": 0.0,
                                         "readout": 0.0, "rest": 20.0})
    assert sum(found.roles.values()) == pytest.approx(found.energy_per_increment_fj)


def test_missing_report_section_fails():
    text = power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE).replace("power design end: leakage\n", "")
    with pytest.raises(EstimateError, match="no single design section for the leakage"):
        estimate_module.parse_report(text)


def test_garbled_report_section_fails():
    text = power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE).replace('"total": ', '"total" ', 1)
    with pytest.raises(EstimateError, match="is not JSON"):
        estimate_module.parse_report(text)


def test_report_without_end_marker_fails():
    with pytest.raises(EstimateError, match="end marker"):
        estimate_module.parse_report(power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE, end=False))


def test_instance_missing_from_a_window_fails():
    window = dict(OWN_WINDOW)
    del window["buffer_disc"]
    with pytest.raises(EstimateError, match="no power for buffer_disc"):
        estimate_module.parse_report(power_log(OWN_LOADS, window, OWN_LEAKAGE))


def test_instances_that_miss_the_total_fail():
    with pytest.raises(EstimateError, match="add up to"):
        estimate_module.parse_report(power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE, design_factor=1.001))


def test_unannotated_pins_fail():
    with pytest.raises(EstimateError, match="3 pins without activity"):
        estimate_module.parse_report(power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE, unannotated=3))


def test_clock_warning_fails():
    text = power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE,
                     window_warning="Warning 1452: clock activity vcd period 20 differs from SDC clock period 10")
    with pytest.raises(EstimateError, match="1452"):
        estimate_module.parse_report(text)


def test_parasitics_warning_fails():
    text = power_log(OWN_LOADS, OWN_WINDOW, OWN_LEAKAGE).replace(
        "power instance: buffer_clk", "Warning 1650: block.spef line 361, net readout/driver_0 not found.\n"
                                      "power instance: buffer_clk")
    with pytest.raises(EstimateError, match="1650"):
        estimate_module.parse_report(text)


def test_script_error_fails():
    text = "power liberty: 1 files\npower error: no Liberty for 1 instances: buffer_clk (sg13g2_buf_2)\n"
    with pytest.raises(EstimateError, match="no Liberty"):
        estimate_module.parse_report(text)


def test_load_outside_the_report_fails():
    loads = dict(OWN_LOADS, **{"block/count_1": ("ud_tffr_1", ["{block/core_request$_DFF_PN0_}"])})
    with pytest.raises(EstimateError, match="does not list"):
        estimate_module.parse_report(power_log(loads, OWN_WINDOW, OWN_LEAKAGE))


# Roles

KIT_LOADS = {
    "block/_50_": ("sg13g2_inv_1", ["block/_52_"]),
    "block/_52_": ("sg13g2_nor3_1", ["block/core_count_2_$_DFFE_PN0P_"]),
    "block/_45_": ("sg13g2_nand2b_1", ["block/_46_"]),
    "block/_46_": ("sg13g2_and2_1", ["block/core_request$_DFF_PN0_"]),
    "block/_42_": ("sg13g2_or2_1", ["block/_46_", "block/_52_"]),
    "block/_44_": ("sg13g2_nor3_1", []),
    "block/core_count_2_$_DFFE_PN0P_": ("sg13g2_dfrbpq_1", ["block/_50_"]),
    "block/core_request$_DFF_PN0_": ("sg13g2_dfrbpq_1", ["block/core_sync_1_$_DFF_PN0_"]),
    "block/core_sync_1_$_DFF_PN0_": ("sg13g2_dfrbpq_1", []),
    "block/core_readout_driver_2": ("sg13g2_ebufn_2", []),
    "block/clkbuf_0_CLK": ("sg13g2_buf_2", []),
    "buffer_clk": ("sg13g2_buf_2", ["block"]),
    "buffer_sel": ("sg13g2_buf_2", ["block"]),
}


def test_unnamed_cells_take_the_role_of_what_they_drive():
    roles = estimate_module.roles_of("kit", {name: cell for name, (cell, _) in KIT_LOADS.items()},
                                     {name: loads for name, (_, loads) in KIT_LOADS.items()})
    assert roles == {
        "block/_50_": "counter", "block/_52_": "counter", "block/_45_": "flags", "block/_46_": "flags",
        "block/_42_": "rest", "block/_44_": "rest", "block/core_count_2_$_DFFE_PN0P_": "counter",
        "block/core_request$_DFF_PN0_": "flags", "block/core_sync_1_$_DFF_PN0_": "synchroniser",
        "block/core_readout_driver_2": "readout", "block/clkbuf_0_CLK": "clock", "buffer_clk": "clock",
        "buffer_sel": "rest",
    }


def test_own_cells_take_their_named_roles():
    names = ["buffer_clk", "block/clock_gate", "block/count_3", "block/carry_4", "block/enable_gate",
             "block/sync_2", "block/hit_flag", "block/request_clear", "block/readout_driver_7", "block/allow_flag"]
    roles = estimate_module.roles_of("own", {name: "cell" for name in names}, {name: [] for name in names})
    assert [roles[name] for name in names] == ["clock", "clock", "counter", "counter", "counter", "synchroniser",
                                               "flags", "flags", "readout", "rest"]


# Parasitics

SPEF = """*SPEF "ieee 1481-1999"
*DIVIDER /
*NAME_MAP
*1 CLK
*2 count[0]
*3 core\\.count\\[0\\]
*4 core\\.count\\[0\\]\\$_DFFE_PN0P_
*5 readout/driver_0

*PORTS
CLK I

*D_NET *3 0.001
*CONN
*I *4:Q O
*END
"""
NAMES = {"core.count[0]": "core_count_0_", "core.count[0]$_DFFE_PN0P_": "core_count_0_$_DFFE_PN0P_",
         "readout/driver_0": "readout_driver_0"}


def test_escaped_spef_names_become_plain():
    lines = estimate_module.plain_spef(SPEF, NAMES, "case").splitlines()
    assert "*2 count[0]" in lines
    assert "*3 core_count_0_" in lines
    assert "*4 core_count_0_\\$_DFFE_PN0P_" in lines
    assert "*5 readout_driver_0" in lines
    assert "*I *4:Q O" in lines


def test_spef_name_that_the_netlist_lacks_fails():
    with pytest.raises(EstimateError, match="no net or instance"):
        estimate_module.plain_spef(SPEF, {"core.count[0]": "core_count_0_"}, "case")


def test_escaped_spef_name_outside_the_map_fails():
    with pytest.raises(EstimateError, match="outside the name map"):
        estimate_module.plain_spef(SPEF.replace("*I *4:Q O", "*I core\\.x:Q O"), NAMES, "case")


PORT_SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 CLK
*2 HIT
*3 _07_

*PORTS
CLK I
HIT O

*D_NET *1 0.0046023
*END

*D_NET *3 0.002
*END

*D_NET *2 0.00429314
*END
"""


def test_port_wire_capacitance_in_femtofarad():
    caps = estimate_module.port_wire_caps(PORT_SPEF, "case")
    assert caps == pytest.approx({"CLK": 4.6023, "HIT": 4.29314})
    assert [gatelevel.outer_net(port) for port in caps] == ["clk_buffered", "HIT"]


def test_port_without_wire_fails():
    with pytest.raises(EstimateError, match="no D_NET for port HIT"):
        estimate_module.port_wire_caps(PORT_SPEF.replace("*D_NET *2 0.00429314", "*D_NET *4 0.00429314"), "case")


def test_spef_without_capacitance_unit_fails():
    with pytest.raises(EstimateError, match="capacitance unit"):
        estimate_module.port_wire_caps(PORT_SPEF.replace("*C_UNIT 1 PF\n", ""), "case")


# Liberty

def test_missing_project_liberty_fails(tmp_path):
    (tmp_path / "sg13g2_buf_2.lib").write_text("library (case) { }\n")
    with pytest.raises(EstimateError, match="sg13g2_inv_1.lib"):
        estimate_module.liberty_files({"sg13g2_buf_2": 9, "sg13g2_inv_1": 1, "ud_tffr_1": 8}, kit_folder=tmp_path)


def test_project_liberty_is_one_file_per_cell(tmp_path):
    for cell in ("sg13g2_buf_2", "sg13g2_inv_1"):
        (tmp_path / f"{cell}.lib").write_text("library (case) { }\n")
    files = estimate_module.liberty_files({"sg13g2_buf_2": 9, "sg13g2_inv_1": 1, "ud_tffr_1": 8},
                                          kit_folder=tmp_path)
    assert [path.name for path in files] == ["ud_tffr_1.lib", "sg13g2_buf_2.lib", "sg13g2_inv_1.lib"]


def test_missing_bench_log_fails(tmp_path, capsys):
    assert estimate_module.main(["--bench", str(tmp_path / "none.log"), "--out", str(tmp_path / "out"),
                                 "--report", str(tmp_path / "estimate.txt")]) == 1
    assert "FAIL, bench log" in capsys.readouterr().out


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gatelevel.GateLevelError, match="iverilog is not on PATH"):
        gatelevel.run(tmp_path / "run", STIMULUS)
    with pytest.raises(EstimateError, match="sta is not on PATH"):
        estimate_module.run_power("own", None, tmp_path / "own", [], None)


# Whole runs of the power script on the committed own netlist

def committed_run(tmp_path):
    """A gate-level run of the committed own netlist in both places, without SDF."""
    kit = tmp_path / "pixel_counter_kit.v"
    kit.write_text(OWN_NETLIST.read_text().replace("module pixel_counter_own", "module pixel_counter_kit"))
    run = gatelevel.run(tmp_path / "gatelevel", STIMULUS, netlists={"own": OWN_NETLIST, "kit": kit},
                        sdfs={"own": None, "kit": None})
    for window in estimate_module.WINDOWS:
        gatelevel.window_vcd(run, STIMULUS, window)
    return run


def test_power_script_reports_both_windows(tmp_path):
    run = committed_run(tmp_path)
    masters = {"ud_tffr_1": 8}
    liberty = estimate_module.liberty_files(masters, kit_liberty=[KIT_LIBERTY])
    liberty += [path.resolve() for path in sorted(estimate_module.OWN_LIBERTY.glob("ud_*.lib"))
                if path.name != "ud_tffr_1.lib"]
    found = estimate_module.version_estimate("own", run, tmp_path / "own", liberty, None, STIMULUS)
    report = estimate_module.parse_report((tmp_path / "own" / "power.log").read_text())
    print(found)
    assert found.parasitics == "none, pin capacitance only"
    assert len([name for name in report.cells if name.startswith("buffer_")]) == 9
    assert found.input_buffers_fj > 0
    assert found.roles["counter"] > 0 and found.roles["clock"] > 0
    assert sum(found.roles.values()) == pytest.approx(found.energy_per_increment_fj, rel=1e-4)

    # Nothing moves in the leakage window
    assert report.design["leakage"].internal == 0 and report.design["leakage"].switching == 0
    assert found.leakage_nw > 0


def test_power_script_refuses_a_cell_without_liberty(tmp_path):
    run = committed_run(tmp_path)
    liberty = [path.resolve() for path in sorted(estimate_module.OWN_LIBERTY.glob("ud_*.lib"))]
    with pytest.raises(EstimateError, match="exited with status 1"):
        estimate_module.run_power("own", run, tmp_path / "own", liberty, None)
    log = (tmp_path / "own" / "power.log").read_text()
    assert re.search(r"^power error: no Liberty for \d+ instances: .*buffer_clk \(sg13g2_buf_2\)", log, re.MULTILINE)


# One instance's powers

def test_negative_internal_power_of_an_instance_is_taken():
    power = estimate_module.power_of({"internal": -5.406062e-09, "switching": 0.0, "leakage": 8.632072e-12,
                                      "total": -5.39743e-09}, "window")
    assert power.internal == pytest.approx(-5.406062e-09)


@pytest.mark.parametrize("column", ["switching", "leakage"])
def test_negative_switching_or_leakage_power_fails(column):
    item = {"internal": 1e-9, "switching": 1e-9, "leakage": 1e-12, "total": 2.001e-9}
    item[column] = -item[column]
    item["total"] = item["internal"] + item["switching"] + item["leakage"]
    with pytest.raises(EstimateError, match="not a set of powers"):
        estimate_module.power_of(item, "window")


def test_powers_that_miss_their_total_fail():
    with pytest.raises(EstimateError, match="does not add up"):
        estimate_module.power_of({"internal": 1e-9, "switching": 1e-9, "leakage": 0.0, "total": 3e-9}, "window")
