# Gate-level block test runner

import re
from pathlib import Path

import pytest

from udal import blocktest
from udal.blocktest import BlockTestError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OWN = ROOT / "block" / "netlist" / "pixel_counter_own.v"
TOP = "pixel_counter_own"
PASS_LINES = (CASES / "blocktest_pass.txt").read_text().splitlines()
SLOW_PASS_LINES = (CASES / "blocktest_pass_slow.txt").read_text().splitlines()
LATE_ENTRY = "first pulse at (4 + 0.5)/8 of a period, second 2.5 periods later"


def run(capsys, tmp_path, netlist, *sdf, corner=None):
    arguments = ["--netlist", str(netlist), "--top", TOP, "--out", str(tmp_path / "run")]
    arguments += ["--sdf", str(sdf[0])] if sdf else ["--no-sdf"]
    arguments += ["--corner", corner] if corner else []
    status = blocktest.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output.splitlines()


def planted(tmp_path, source, name, old, new, extra=""):
    """A copy of a committed source with one deliberate fault, written for one test."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old} is not once in {source}"
    path = tmp_path / name
    path.write_text(text.replace(old, new) + extra)
    return path


def swapped_arbiter(tmp_path):
    # Deliberate test bug: cluster_arbiter's A1 and B1 swapped
    return planted(tmp_path, OWN, "own_swapped.v", ".A1(NHIT[1]), .A2(NHIT[2]), .B1(NHIT[0])",
                   ".A1(NHIT[0]), .A2(NHIT[2]), .B1(NHIT[1])")


def delays(lines):
    found = {}
    for line in lines:
        match = blocktest.DELAY_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Whole runs

def test_own_netlist_passes_without_sdf(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN)
    assert status == 0
    assert lines[-1].startswith(f"blocktest {TOP} at none: pass, 4560 checks")
    assert not any(line.startswith("blocktest mismatch:") for line in lines)


def test_sdf_reaches_kit_and_udal_cells(capsys, tmp_path):
    # Every IOPATH of this SDF rises in 0.1 ns and falls in 0.2 ns, COND entries of ud_fa_1 and ud_ha_1 included.
    # CLK to COL crosses sg13g2_lgcp_1, ud_tffr_1 and sg13g2_ebufn_2, each rising; SEL to COL an inverter's
    # rise and the driver's turn-off, which a path takes from the fall; NHIT to CSIZE one fall of ud_ha_1
    status, lines = run(capsys, tmp_path, OWN, CASES / "blocktest_own_marker.sdf")
    assert status == 0
    assert delays(lines) == pytest.approx({"CLK_to_COL": 0.3, "SEL_to_COL": 0.3, "DISC_to_HIT": 0.1,
                                           "NHIT_to_CSIZE": 0.2})


def test_swapped_arbiter_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, swapped_arbiter(tmp_path))
    assert status == 1
    assert lines[-1].startswith(f"blocktest {TOP} at none: FAIL, ")
    assert any(line.startswith("blocktest mismatch: pulse with MASK 0 and NHIT 010 ") for line in lines)


def test_readout_driving_always_fails(capsys, tmp_path):
    # Deliberate test bug: the netlist brings a read-out whose drivers are always on
    driving = (CASES / "blocktest_readout_driving.v").read_text()
    netlist = planted(tmp_path, OWN, "own_driving.v", "// Pixel counter from udal cells",
                      "// Pixel counter from udal cells, its read-out driving COL at all times", "\n" + driving)
    status, lines = run(capsys, tmp_path, netlist)
    assert status == 1
    assert not any(line.startswith("blocktest: read-out module from") for line in lines)
    assert any(line.startswith("blocktest mismatch: SEL low at count 0 ") and "COL zzzzzzzz" in line
               for line in lines)


def test_reference_bug_fails_against_expected_values(capsys, tmp_path, monkeypatch):
    # Reference and netlist share the swapped veto, so they agree with each other and both miss the expected count
    rtl = ROOT / "block" / "rtl" / "pixel_counter.v"
    swapped = planted(tmp_path, rtl, "reference_swapped.v", "(NHIT[1] & NHIT[2]) | (NHIT[0] & (NHIT[1] | NHIT[2]))",
                      "(NHIT[0] & NHIT[2]) | (NHIT[1] & (NHIT[1] | NHIT[2]))")
    monkeypatch.setattr(blocktest, "REFERENCE", (swapped, ROOT / "block" / "rtl" / "pixel_readout.v"))
    status, lines = run(capsys, tmp_path, swapped_arbiter(tmp_path))
    assert status == 1
    mismatches = [line for line in lines if line.startswith("blocktest mismatch:")]
    assert mismatches
    assert all(", expected HIT" in line for line in mismatches)


def test_missing_netlist_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, tmp_path / "absent.v")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at none: FAIL, netlist {tmp_path / 'absent.v'} is missing"


def test_missing_sdf_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN, tmp_path / "absent.sdf")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at typ: FAIL, SDF {tmp_path / 'absent.sdf'} is missing"


def test_netlist_without_top_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, ROOT / "block" / "netlist" / "pixel_readout_kit.v")
    assert status == 1
    assert lines[-1].endswith(f"has no module {TOP}")


def test_missing_iverilog_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(blocktest, "IVERILOG", str(tmp_path / "iverilog"))
    status, lines = run(capsys, tmp_path, OWN)
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at none: FAIL, {tmp_path / 'iverilog'} is not on PATH"


def test_crashing_vvp_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(blocktest, "VVP", str(CASES / "blocktest_crashing_vvp.sh"))
    status, lines = run(capsys, tmp_path, OWN)
    assert status == 1
    assert lines[-1].startswith(f"blocktest {TOP} at none: FAIL, vvp ended with status ")


# Corners

def late_clear_sdf(tmp_path, rise, corner):
    """The marker SDF at a corner's voltage and temperature, with the request flag's clear released by sync_3
    through the a21oi's A2 in `rise` ns. CLK to Q_N falls in 0.2 ns, so the clear lets go 0.2 + rise ns after the
    count edge, and the k = 4 pulse of the 2.5-period table comes 0.625 ns after that edge."""
    source = CASES / "blocktest_own_marker.sdf"
    tree = blocktest.parse_sdf(source.read_text(), source)
    voltage, temperature = blocktest.CORNERS[corner]
    for part in tree:
        if isinstance(part, list) and part[0] == "VOLTAGE":
            part[1] = f"{voltage:.3f}::{voltage:.3f}"
        if isinstance(part, list) and part[0] == "TEMPERATURE":
            part[1] = f"{temperature:.3f}::{temperature:.3f}"
        if isinstance(part, list) and part[0] == "CELL" and ["INSTANCE", "request_clear"] in part:
            for entry in part[3][1][1:]:
                if entry[1] == "A2":
                    entry[3] = [f"{rise:.3f}::{rise:.3f}"]
    path = tmp_path / f"late_clear_{rise}_{corner}.sdf"
    path.write_text(blocktest.write_sdf(tree) + "\n")
    return path


def table_entry(lines, phase):
    return next(line for line in lines if line.startswith(f"blocktest table: k = {phase},"))


def test_missing_slow_sdf_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN, tmp_path / "absent_slow.sdf", corner="slow")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at slow: FAIL, SDF {tmp_path / 'absent_slow.sdf'} is missing"


def test_slow_run_prints_the_late_entry_without_judging_it(capsys, tmp_path):
    # The clear lets go at 0.8 ns, after the second pulse, so the netlist loses it and the entry reads 1
    status, lines = run(capsys, tmp_path, OWN, late_clear_sdf(tmp_path, 0.6, "slow"), corner="slow")
    assert status == 0
    unjudged = [line for line in lines if line.startswith("blocktest unjudged:")]
    assert len(unjudged) == 1
    assert unjudged[0].startswith(f"blocktest unjudged: {LATE_ENTRY}: expected 2, reference 2, netlist 1, "
                                  "not judged at slow because the second pulse comes inside the dead time")
    assert table_entry(lines, 4) == "blocktest table: k = 4, table 2 counts, reference 2, netlist 1"
    assert "blocktest summary: 4557 checks, 0 mismatches" in lines
    assert lines[-1].startswith(f"blocktest {TOP} at slow: pass, 4557 checks, no mismatch, not judged: {LATE_ENTRY} ")


@pytest.mark.parametrize("rise, counts", [(0.4, 2), (0.6, 1)])
def test_typ_run_judges_the_late_entry(capsys, tmp_path, rise, counts):
    # The clear lets go at 0.6 ns, just before the second pulse, or at 0.8 ns, just after it
    status, lines = run(capsys, tmp_path, OWN, late_clear_sdf(tmp_path, rise, "typ"), corner="typ")
    assert not any(line.startswith("blocktest unjudged:") for line in lines)
    assert "blocktest corner: typ" in lines
    assert table_entry(lines, 4) == f"blocktest table: k = 4, table 2 counts, reference 2, netlist {counts}"
    mismatches = [line for line in lines if line.startswith("blocktest mismatch:")]
    if counts == 2:
        assert status == 0
        assert not mismatches
        assert lines[-1].startswith(f"blocktest {TOP} at typ: pass, 4560 checks, no mismatch (")
    else:
        assert status == 1
        assert len(mismatches) == 2
        assert all(line.startswith(f"blocktest mismatch: {LATE_ENTRY} at ") for line in mismatches)
        assert lines[-1].startswith(f"blocktest {TOP} at typ: FAIL, 2 mismatches in 4560 checks")


def test_slow_run_judges_every_other_entry(capsys, tmp_path):
    # The clear lets go at 2.0 ns, which loses the second pulses at 0.625, 1.6 and 1.875 ns after the count edge
    status, lines = run(capsys, tmp_path, OWN, late_clear_sdf(tmp_path, 1.8, "slow"), corner="slow")
    assert status == 1
    failed = {re.match(r"blocktest mismatch: (.+) at [0-9.]+ ns: ", line).group(1)
              for line in lines if line.startswith("blocktest mismatch:")}
    assert failed == {"first pulse at (5 + 0.5)/8 of a period, second 2.5 periods later",
                      "first pulse 0.1 ns after a CLK rise, second at the dead time"}
    assert sum(line.startswith(f"blocktest unjudged: {LATE_ENTRY}: expected 2, reference 2, netlist 1,")
               for line in lines) == 1
    assert lines[-1].startswith(f"blocktest {TOP} at slow: FAIL, 4 mismatches in 4557 checks")


@pytest.mark.parametrize("sdf_corner, corner", [("typ", "slow"), ("slow", "typ")])
def test_sdf_of_another_corner_fails(capsys, tmp_path, sdf_corner, corner):
    sdf = late_clear_sdf(tmp_path, 0.1, sdf_corner)
    status, lines = run(capsys, tmp_path, OWN, sdf, corner=corner)
    assert status == 1
    assert lines[-1].startswith(f"blocktest {TOP} at {corner}: FAIL, {sdf}: VOLTAGE ")
    assert lines[-1].endswith(f"is not that of the corner {corner} ({blocktest.CORNERS[corner][0]:g} V)")


def test_sdf_without_temperature_fails(capsys, tmp_path):
    sdf = tmp_path / "no_temperature.sdf"
    sdf.write_text("".join(line for line in (CASES / "blocktest_own_marker.sdf").read_text().splitlines(True)
                           if "TEMPERATURE" not in line))
    status, lines = run(capsys, tmp_path, OWN, sdf, corner="typ")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at typ: FAIL, {sdf}: no single TEMPERATURE entry, so its corner is unknown"


def test_unknown_corner_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN, CASES / "blocktest_own_marker.sdf", corner="nokit")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at nokit: FAIL, corner nokit is not one of typ, slow"


def test_corner_without_sdf_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN, corner="slow")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP} at slow: FAIL, corner slow is named without SDF"


def test_testbench_refuses_a_corner_it_does_not_know(capsys, tmp_path, monkeypatch):
    # The runner is made to pass +corner=nokit, and the testbench stops before its first case
    monkeypatch.setitem(blocktest.CORNERS, "nokit", blocktest.CORNERS["typ"])
    status, lines = run(capsys, tmp_path, OWN, CASES / "blocktest_own_marker.sdf", corner="nokit")
    assert status == 1
    assert "blocktest error: corner nokit is not typ or slow" in lines
    assert not any(line.startswith("blocktest case:") for line in lines)
    assert lines[-1] == (f"blocktest {TOP} at nokit: FAIL, the testbench stopped: "
                         "blocktest error: corner nokit is not typ or slow")


# Reading the testbench's output

def test_clean_output_passes():
    result = blocktest.judge(PASS_LINES, True, blocktest.DELAY_NAMES, "typ")
    assert (result.checks, result.mismatches) == (4560, 0)


def test_missing_summary_fails():
    lines = (CASES / "blocktest_no_summary.txt").read_text().splitlines()
    with pytest.raises(BlockTestError, match="no summary line"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_garbled_summary_fails():
    lines = (CASES / "blocktest_garbled_summary.txt").read_text().splitlines()
    with pytest.raises(BlockTestError, match="summary line not understood"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_two_summaries_fail():
    with pytest.raises(BlockTestError, match="2 summary lines"):
        blocktest.judge(PASS_LINES + PASS_LINES[-1:], True, blocktest.DELAY_NAMES, "typ")


def test_zero_checks_fail():
    lines = PASS_LINES[:-1] + ["blocktest summary: 0 checks, 0 mismatches"]
    with pytest.raises(BlockTestError, match="no checks"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_unlisted_mismatches_fail():
    lines = PASS_LINES[:-1] + ["blocktest summary: 4560 checks, 1 mismatches"]
    with pytest.raises(BlockTestError, match="gives 1 mismatches and the log lists 0"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_listed_mismatch_is_counted():
    lines = PASS_LINES[:-1] + ["blocktest mismatch: count 1 at 45.000 ns: reference HIT 1",
                               "blocktest summary: 4560 checks, 1 mismatches"]
    result = blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")
    assert result.mismatches == 1


def test_sdf_warning_fails():
    lines = ["SDF WARNING: netlist.sdf:12: loaded from tb.v:40: Unable to match ModPath A -> Y in tb.netlist.gate"]
    with pytest.raises(BlockTestError, match="SDF not applied in full"):
        blocktest.judge(lines + PASS_LINES, True, blocktest.DELAY_NAMES, "typ")


def test_zero_delay_with_sdf_fails():
    lines = [line.replace("DISC_to_HIT: 0.3600", "DISC_to_HIT: 0.0000") for line in PASS_LINES]
    with pytest.raises(BlockTestError, match="delay DISC_to_HIT is 0.0 with SDF"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")
    lines = [line.replace("DISC_to_HIT: 0.3600", "DISC_to_HIT: 0.0001") for line in PASS_LINES]
    assert blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ").delays["DISC_to_HIT"] == 0.0001


def test_missing_delay_with_sdf_fails():
    lines = [line.replace("SEL_to_COL: 0.3000 ns", "SEL_to_COL: none") for line in PASS_LINES]
    with pytest.raises(BlockTestError, match="delay SEL_to_COL is None"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")
    lines = [line for line in PASS_LINES if "SEL_to_COL" not in line]
    with pytest.raises(BlockTestError, match="no delay SEL_to_COL"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")
    assert blocktest.judge(lines, False, blocktest.DELAY_NAMES, "typ").checks == 4560


# SDF for Icarus

def converted():
    source = CASES / "blocktest_cond.sdf"
    tree = blocktest.rename_instances(blocktest.parse_sdf(source.read_text(), source))
    return blocktest.convert_sdf(tree, source)


def cell(conversion, instance):
    for item in conversion.sdf:
        if isinstance(item, list) and item[0] == "CELL" and ["INSTANCE", instance] in item:
            return item
    raise AssertionError(f"no cell {instance}")


def iopaths(item):
    found = {}
    for part in item:
        if isinstance(part, list) and part[0] == "DELAY":
            for entry in part[1][1:]:
                found[(entry[1], entry[2])] = [value[0] if value else None for value in entry[3:]]
    return found


def test_cond_entries_take_their_largest_in_either_order():
    conversion = converted()
    paths = iopaths(cell(conversion, "sum"))
    assert paths[("A", "S")] == ["0.5000", "0.2000"]
    assert paths[("B", "S")] == ["0.5000", "0.2000"]
    assert paths[("A", "CO")] == ["0.1260", "0.1460"]
    assert (conversion.iopaths, conversion.merged) == (9, 4)


def test_interconnects_and_timing_checks_dropped():
    conversion = converted()
    assert conversion.interconnects == 2
    assert conversion.largest_interconnect == pytest.approx(0.012)
    flop = cell(conversion, "sync_1")
    assert not any(isinstance(part, list) and part[0] == "TIMINGCHECK" for part in flop)
    assert iopaths(flop)[("RESET_B", "Q")] == [None, "0.2500"]
    text = blocktest.write_sdf(conversion.sdf)
    assert "INTERCONNECT" not in text and "COND" not in text and "VOLTAGE" not in text


def test_escaped_instance_made_plain():
    conversion = converted()
    assert iopaths(cell(conversion, "core_readout/driver_0"))[("TE_B", "Z")] == ["0.0630", "0.1040"]
    netlist, count = blocktest.plain_netlist("sg13g2_inv_1 \\core.readout.select  (.A(SEL), .Y(\\core.b ));\n",
                                             "netlist")
    assert netlist == "sg13g2_inv_1 core_readout_select  (.A(SEL), .Y(core_b ));\n"
    assert count == 2


def test_escaped_name_clash_fails():
    with pytest.raises(BlockTestError, match="both become core_b"):
        blocktest.plain_netlist("wire core_b;\nwire \\core.b ;\n", "netlist")


@pytest.mark.parametrize("text, message", [
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE a)", "unbalanced|not one DELAYFILE"),
    ("(DESIGN \"x\")", "not one DELAYFILE"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE a) (DELAY (ABSOLUTE (IOPATH A Y (fast) (0.1))))))",
     "not a number"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE a) (DELAY (INCREMENT (IOPATH A Y (0.1) (0.1))))))",
     "not ABSOLUTE"),
])
def test_garbled_sdf_fails(text, message):
    with pytest.raises(BlockTestError, match=message):
        blocktest.convert_sdf(blocktest.parse_sdf(text, "case"), "case")


# Reading the output of a corner

def test_clean_slow_output_passes():
    result = blocktest.judge(SLOW_PASS_LINES, True, blocktest.DELAY_NAMES, "slow")
    assert (result.checks, result.mismatches, result.unjudged) == (4557, 0, (LATE_ENTRY,))


@pytest.mark.parametrize("checks", [4556, 4558])
def test_slow_check_count_just_off_fails(checks):
    lines = SLOW_PASS_LINES[:-1] + [f"blocktest summary: {checks} checks, 0 mismatches"]
    with pytest.raises(BlockTestError, match=f"judged {checks} checks at corner slow, where 4557 are expected"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "slow")


def test_typ_check_count_just_off_fails():
    lines = PASS_LINES[:-1] + ["blocktest summary: 4559 checks, 0 mismatches"]
    with pytest.raises(BlockTestError, match="judged 4559 checks at corner typ, where 4560 are expected"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_unjudged_entry_at_typ_fails():
    unjudged = next(line for line in SLOW_PASS_LINES if line.startswith("blocktest unjudged:"))
    lines = PASS_LINES[:-1] + [unjudged.replace("at slow", "at typ"), PASS_LINES[-1]]
    with pytest.raises(BlockTestError, match="left an entry unjudged that it must judge at typ"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")


def test_other_unjudged_entry_at_slow_fails():
    lines = [line.replace("(4 + 0.5)/8", "(5 + 0.5)/8") for line in SLOW_PASS_LINES]
    with pytest.raises(BlockTestError, match="left an entry unjudged that it must judge at slow"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "slow")


def test_repeated_unjudged_entry_fails():
    unjudged = next(line for line in SLOW_PASS_LINES if line.startswith("blocktest unjudged:"))
    with pytest.raises(BlockTestError, match="left an entry unjudged"):
        blocktest.judge([unjudged] + SLOW_PASS_LINES, True, blocktest.DELAY_NAMES, "slow")


def test_slow_output_without_unjudged_entry_fails():
    lines = [line for line in SLOW_PASS_LINES if not line.startswith("blocktest unjudged:")]
    with pytest.raises(BlockTestError, match="printed 0 unjudged entries at slow, where 1 are expected"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "slow")


def test_garbled_unjudged_line_fails():
    lines = [line.replace("netlist 2,", "netlist two,") for line in SLOW_PASS_LINES]
    with pytest.raises(BlockTestError, match="unjudged line not understood"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "slow")


def test_wrong_or_missing_corner_line_fails():
    with pytest.raises(BlockTestError, match="ran at corner typ, and the runner named slow"):
        blocktest.judge(PASS_LINES, True, blocktest.DELAY_NAMES, "slow")
    with pytest.raises(BlockTestError, match="ran at corner slow, and the runner named typ"):
        blocktest.judge(SLOW_PASS_LINES, True, blocktest.DELAY_NAMES, "typ")
    lines = [line for line in PASS_LINES if not line.startswith("blocktest corner:")]
    with pytest.raises(BlockTestError, match="printed 0 corner lines"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES, "typ")
    with pytest.raises(BlockTestError, match="corner line not understood"):
        blocktest.judge(["blocktest corner: "] + lines, True, blocktest.DELAY_NAMES, "typ")
