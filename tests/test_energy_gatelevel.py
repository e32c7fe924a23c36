# Gate-level run of the energy stimulus

import re
from pathlib import Path

import pytest

from udal.energy import gatelevel
from udal.energy import stimulus as stimulus_module
from udal.energy.gatelevel import GateLevelError

ROOT = Path(__file__).resolve().parents[1]
OWN_NETLIST = ROOT / "block" / "netlist" / "pixel_counter_own.v"
STIMULUS = stimulus_module.build()
BEFORE, AFTER = STIMULUS.samples
WINDOW = STIMULUS.window("window")
SUMMARY = f"energy summary: 4 read-outs, 0 misses, stopped at {STIMULUS.stop:.3f} ns"
PASS_LINES = [
    f"energy read-out own before: COL 00000000 at {BEFORE.time:.3f} ns, expected 0",
    f"energy read-out kit before: COL 00000000 at {BEFORE.time:.3f} ns, expected 0",
    f"energy dump: from {WINDOW.start:.3f} ns",
    f"energy read-out own after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
    f"energy read-out kit after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
    SUMMARY,
]

VCD = """$date today $end
$timescale 1ps $end
$scope module tb $end
$var wire 1 ! CLK $end
$var wire 3 " NHIT [2:0] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#1000
$dumpvars
0!
b000 "
$end
#2000
1!
#2500
b101 "
#3000
0!
#4000
1!
#6000
0!
"""


def replaced(lines, old, new):
    assert sum(1 for line in lines if line == old) == 1
    return [new if line == old else line for line in lines]


# Read-out judgement

def test_read_outs_at_both_samples_pass():
    assert gatelevel.judge(PASS_LINES, STIMULUS) == {("own", "before"): 0, ("kit", "before"): 0,
                                                     ("own", "after"): 16, ("kit", "after"): 16}


@pytest.mark.parametrize("version", ["own", "kit"])
def test_missed_count_fails(version):
    lines = replaced(PASS_LINES, f"energy read-out {version} after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
                     f"energy read-out {version} after: COL 00001111 at {AFTER.time:.3f} ns, expected 16")
    lines = replaced(lines, SUMMARY, SUMMARY.replace("0 misses", "1 misses"))
    lines.append(f"energy miss: {version} reads 00001111 after the window, not 16")
    with pytest.raises(GateLevelError, match=f"{version} reads 15 after the window, not 16"):
        gatelevel.judge(lines, STIMULUS)


def test_count_before_the_window_must_be_zero():
    lines = replaced(PASS_LINES, f"energy read-out kit before: COL 00000000 at {BEFORE.time:.3f} ns, expected 0",
                     f"energy read-out kit before: COL 00000001 at {BEFORE.time:.3f} ns, expected 0")
    lines = replaced(lines, SUMMARY, SUMMARY.replace("0 misses", "1 misses"))
    lines.append("energy miss: kit reads 00000001 before the window, not 0")
    with pytest.raises(GateLevelError, match="kit reads 1 before the window, not 0"):
        gatelevel.judge(lines, STIMULUS)


def test_floating_bus_fails():
    lines = replaced(PASS_LINES, f"energy read-out own after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
                     f"energy read-out own after: COL zzzzzzzz at {AFTER.time:.3f} ns, expected 16")
    lines = replaced(lines, SUMMARY, SUMMARY.replace("0 misses", "1 misses"))
    lines.append("energy miss: own reads zzzzzzzz after the window, not 16")
    with pytest.raises(GateLevelError, match="own reads an unknown value after"):
        gatelevel.judge(lines, STIMULUS)


def test_miss_that_the_summary_does_not_count_fails():
    lines = replaced(PASS_LINES, f"energy read-out own after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
                     f"energy read-out own after: COL 00001111 at {AFTER.time:.3f} ns, expected 16")
    with pytest.raises(GateLevelError, match="the summary gives 0 misses"):
        gatelevel.judge(lines, STIMULUS)


def test_missing_read_out_fails():
    lines = [line for line in PASS_LINES if not line.startswith("energy read-out kit after")]
    with pytest.raises(GateLevelError, match="no read-out of kit after"):
        gatelevel.judge(lines, STIMULUS)


def test_garbled_read_out_fails():
    lines = replaced(PASS_LINES, f"energy read-out own after: COL 00010000 at {AFTER.time:.3f} ns, expected 16",
                     f"energy read-out own after: COL 10000 at {AFTER.time:.3f} ns, expected 16")
    with pytest.raises(GateLevelError, match="not understood"):
        gatelevel.judge(lines, STIMULUS)


def test_missing_summary_fails():
    with pytest.raises(GateLevelError, match="0 summary lines"):
        gatelevel.judge(PASS_LINES[:-1], STIMULUS)


def test_early_stop_fails():
    lines = replaced(PASS_LINES, SUMMARY,
                     "energy summary: 4 read-outs, 0 misses, stopped at 780.000 ns")
    with pytest.raises(GateLevelError, match="stopped at 780.000 ns"):
        gatelevel.judge(lines, STIMULUS)


# Waveform windows

def test_cut_starts_with_every_value_and_ends_on_the_window():
    text = gatelevel.cut_vcd(VCD, 2.2, 4.5)
    body = text.split("$enddefinitions $end", 1)[1].split("\n")[1:-1]
    assert body == ["#2200", "$dumpvars", "1!", 'b000 "', "$end", "#2500", 'b101 "', "#3000", "0!", "#4000", "1!",
                    "#4500"]


def test_cut_at_a_change_keeps_it_as_the_start_value():
    body = gatelevel.cut_vcd(VCD, 3.0, 3.5).split("$enddefinitions $end", 1)[1].split("\n")[1:-1]
    assert body == ["#3000", "$dumpvars", "0!", 'b101 "', "$end", "#3500"]


def test_cut_before_the_dump_fails():
    with pytest.raises(GateLevelError, match="starts after 0.5 ns"):
        gatelevel.cut_vcd(VCD, 0.5, 3.0)


def test_cut_past_the_dump_fails():
    with pytest.raises(GateLevelError, match="ends at 6 ns, before 7 ns"):
        gatelevel.cut_vcd(VCD, 2.0, 7.0)


def test_garbled_vcd_fails():
    with pytest.raises(GateLevelError, match="not understood"):
        gatelevel.cut_vcd(VCD.replace("#3000\n0!", "#3000\n?!"), 2.0, 5.0)


def test_vcd_without_timescale_fails():
    with pytest.raises(GateLevelError, match="timescale"):
        gatelevel.cut_vcd(VCD.replace("$timescale 1ps $end\n", ""), 2.0, 5.0)


# Wrapper

def test_each_input_has_one_buffer():
    text = gatelevel.wrapper_text("kit")
    buffers = re.findall(r"^    sg13g2_buf_2 (\w+) \(\.A\(([^)]+)\), \.X\(([^)]+)\)\);$", text, re.MULTILINE)
    assert [pin for _, pin, _ in buffers] == list(stimulus_module.INPUTS)
    assert len({target for _, _, target in buffers}) == 9
    assert "    pixel_counter_kit block (" in text


# Whole runs on the committed own netlist, in both places and without SDF

def netlists(tmp_path, own_text):
    own = tmp_path / "pixel_counter_own.v"
    own.write_text(own_text)
    kit = tmp_path / "pixel_counter_kit.v"
    kit.write_text(OWN_NETLIST.read_text().replace("module pixel_counter_own", "module pixel_counter_kit"))
    return {"own": own, "kit": kit}


def test_committed_netlist_counts_the_window(tmp_path):
    run = gatelevel.run(tmp_path / "run", STIMULUS, netlists=netlists(tmp_path, OWN_NETLIST.read_text()),
                        sdfs={"own": None, "kit": None})
    assert run.counts[("own", "after")] == 16
    window = gatelevel.window_vcd(run, STIMULUS, "window").read_text()
    stamps = [int(line[1:]) for line in window.splitlines() if line.startswith("#")]
    assert (stamps[0], stamps[-1]) == (round(WINDOW.start * 1000), round(WINDOW.end * 1000))


def test_counter_that_misses_counts_fails(tmp_path):
    # Deliberate test bug: count_4 never toggles
    text = OWN_NETLIST.read_text()
    assert text.count(".T(toggle[4])") == 1
    faulty = text.replace(".T(toggle[4])", ".T(1'b0)")
    with pytest.raises(GateLevelError, match="own reads 0 after the window, not 16"):
        gatelevel.run(tmp_path / "run", STIMULUS, netlists=netlists(tmp_path, faulty), sdfs={"own": None, "kit": None})
