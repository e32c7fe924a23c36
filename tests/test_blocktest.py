# Gate-level block test runner

from pathlib import Path

import pytest

from udal import blocktest
from udal.blocktest import BlockTestError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OWN = ROOT / "block" / "netlist" / "pixel_counter_own.v"
TOP = "pixel_counter_own"
PASS_LINES = (CASES / "blocktest_pass.txt").read_text().splitlines()


def run(capsys, tmp_path, netlist, *sdf):
    arguments = ["--netlist", str(netlist), "--top", TOP, "--out", str(tmp_path / "run")]
    arguments += ["--sdf", str(sdf[0])] if sdf else ["--no-sdf"]
    status = blocktest.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return status, output.splitlines()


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
    assert lines[-1].startswith(f"blocktest {TOP}: pass, ")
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
    status, lines = run(capsys, tmp_path, CASES / "blocktest_own_swapped.v")
    assert status == 1
    assert lines[-1].startswith(f"blocktest {TOP}: FAIL, ")
    assert any(line.startswith("blocktest mismatch: pulse with MASK 0 and NHIT 010 ") for line in lines)


def test_readout_driving_always_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, CASES / "blocktest_own_driving.v")
    assert status == 1
    assert not any(line.startswith("blocktest: read-out module from") for line in lines)
    assert any(line.startswith("blocktest mismatch: SEL low at count 0 ") and "COL zzzzzzzz" in line
               for line in lines)


def test_reference_bug_fails_against_expected_values(capsys, tmp_path, monkeypatch):
    # Reference and netlist share the swapped veto, so they agree with each other and both miss the expected count
    reference = (CASES / "blocktest_reference_swapped.v", ROOT / "block" / "rtl" / "pixel_readout.v")
    monkeypatch.setattr(blocktest, "REFERENCE", reference)
    status, lines = run(capsys, tmp_path, CASES / "blocktest_own_swapped.v")
    assert status == 1
    mismatches = [line for line in lines if line.startswith("blocktest mismatch:")]
    assert mismatches
    assert all(", expected HIT" in line for line in mismatches)


def test_missing_netlist_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, tmp_path / "absent.v")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP}: FAIL, netlist {tmp_path / 'absent.v'} is missing"


def test_missing_sdf_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, OWN, tmp_path / "absent.sdf")
    assert status == 1
    assert lines[-1] == f"blocktest {TOP}: FAIL, SDF {tmp_path / 'absent.sdf'} is missing"


def test_netlist_without_top_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, ROOT / "block" / "netlist" / "pixel_readout_kit.v")
    assert status == 1
    assert lines[-1].endswith(f"has no module {TOP}")


def test_missing_iverilog_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(blocktest, "IVERILOG", str(tmp_path / "iverilog"))
    status, lines = run(capsys, tmp_path, OWN)
    assert status == 1
    assert lines[-1] == f"blocktest {TOP}: FAIL, {tmp_path / 'iverilog'} is not on PATH"


def test_crashing_vvp_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(blocktest, "VVP", str(CASES / "blocktest_crashing_vvp.sh"))
    status, lines = run(capsys, tmp_path, OWN)
    assert status == 1
    assert lines[-1].startswith(f"blocktest {TOP}: FAIL, vvp ended with status ")


# Reading the testbench's output

def test_clean_output_passes():
    result = blocktest.judge(PASS_LINES, True, blocktest.DELAY_NAMES)
    assert (result.checks, result.mismatches) == (4470, 0)


def test_missing_summary_fails():
    lines = (CASES / "blocktest_no_summary.txt").read_text().splitlines()
    with pytest.raises(BlockTestError, match="no summary line"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)


def test_garbled_summary_fails():
    lines = (CASES / "blocktest_garbled_summary.txt").read_text().splitlines()
    with pytest.raises(BlockTestError, match="summary line not understood"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)


def test_two_summaries_fail():
    with pytest.raises(BlockTestError, match="2 summary lines"):
        blocktest.judge(PASS_LINES + PASS_LINES[-1:], True, blocktest.DELAY_NAMES)


def test_zero_checks_fail():
    lines = PASS_LINES[:-1] + ["blocktest summary: 0 checks, 0 mismatches"]
    with pytest.raises(BlockTestError, match="no checks"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)


def test_unlisted_mismatches_fail():
    lines = PASS_LINES[:-1] + ["blocktest summary: 4470 checks, 1 mismatches"]
    with pytest.raises(BlockTestError, match="gives 1 mismatches and the log lists 0"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)


def test_listed_mismatch_is_counted():
    lines = PASS_LINES[:-1] + ["blocktest mismatch: count 1 at 45.000 ns: reference HIT 1",
                               "blocktest summary: 4470 checks, 1 mismatches"]
    result = blocktest.judge(lines, True, blocktest.DELAY_NAMES)
    assert result.mismatches == 1


def test_sdf_warning_fails():
    lines = ["SDF WARNING: netlist.sdf:12: loaded from tb.v:40: Unable to match ModPath A -> Y in tb.netlist.gate"]
    with pytest.raises(BlockTestError, match="SDF not applied in full"):
        blocktest.judge(lines + PASS_LINES, True, blocktest.DELAY_NAMES)


def test_zero_delay_with_sdf_fails():
    lines = [line.replace("DISC_to_HIT: 0.3600", "DISC_to_HIT: 0.0000") for line in PASS_LINES]
    with pytest.raises(BlockTestError, match="delay DISC_to_HIT is 0.0 with SDF"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)
    lines = [line.replace("DISC_to_HIT: 0.3600", "DISC_to_HIT: 0.0001") for line in PASS_LINES]
    assert blocktest.judge(lines, True, blocktest.DELAY_NAMES).delays["DISC_to_HIT"] == 0.0001


def test_missing_delay_with_sdf_fails():
    lines = [line.replace("SEL_to_COL: 0.3000 ns", "SEL_to_COL: none") for line in PASS_LINES]
    with pytest.raises(BlockTestError, match="delay SEL_to_COL is None"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)
    lines = [line for line in PASS_LINES if "SEL_to_COL" not in line]
    with pytest.raises(BlockTestError, match="no delay SEL_to_COL"):
        blocktest.judge(lines, True, blocktest.DELAY_NAMES)
    assert blocktest.judge(lines, False, blocktest.DELAY_NAMES).checks == 4470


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
