# Request flag recovery report

from pathlib import Path

import pytest

from udal import blockrecovery
from udal.blockrecovery import RecoveryError

CASES = Path(__file__).parent / "cases"


def report(name):
    return (CASES / f"blockrecovery_{name}.txt").read_text()


def test_met_report_parses():
    check = blockrecovery.parse(report("own_typ"), "own typ")
    assert check.release_ns == pytest.approx(0.475)
    assert check.clock_ns == pytest.approx(0.805)
    assert check.recovery_ns == pytest.approx(0.140)
    assert check.slack_ns == pytest.approx(0.191)


def test_violated_report_gives_negative_slack():
    check = blockrecovery.parse(report("kit_slow"), "kit slow")
    assert check.slack_ns == pytest.approx(-0.199)
    # Hand calculation: the flag's clock less the recovery time less the release
    assert 0.880 - 0.214 - 0.865 == pytest.approx(check.slack_ns, abs=0.002)


def test_release_is_the_flags_reset_pin_not_the_launching_clock():
    check = blockrecovery.parse(report("kit_slow"), "kit slow")
    assert check.release_ns > check.clock_ns - 0.1
    assert check.release_ns == pytest.approx(0.865)


def test_missing_slack_fails():
    text = "\n".join(line for line in report("own_typ").splitlines() if "slack" not in line)
    with pytest.raises(RecoveryError, match="lacks"):
        blockrecovery.parse(text, "own typ")


def test_two_slack_lines_fail():
    with pytest.raises(RecoveryError, match="two slack"):
        blockrecovery.parse(report("own_typ") + "            0.191   slack (MET)\n", "own typ")


def test_slack_that_disagrees_with_its_rows_fails():
    text = report("own_typ").replace("0.191   slack (MET)", "0.201   slack (MET)")
    with pytest.raises(RecoveryError, match="is not the flag's clock"):
        blockrecovery.parse(text, "own typ")


def test_report_without_recovery_check_fails():
    text = report("own_typ").replace("recovery check", "setup check")
    with pytest.raises(RecoveryError, match="no recovery check"):
        blockrecovery.parse(text, "own typ")


def test_empty_report_fails():
    with pytest.raises(RecoveryError):
        blockrecovery.parse("", "empty")


def test_missing_results_fail(tmp_path):
    with pytest.raises(RecoveryError, match="missing"):
        blockrecovery.measure(tmp_path, "own", "typ_1p20V_25C", 0.625, blockrecovery.DEFAULT_FLOW_HOME, tmp_path)


def test_unknown_corner_fails(tmp_path):
    results = Path("build/block")
    if not (results / "own").is_dir():
        pytest.fail("build/block/own is missing: run make block first")
    with pytest.raises(RecoveryError, match="status 1"):
        blockrecovery.measure(results, "own", "nokit_1p20V_25C", 0.625, blockrecovery.DEFAULT_FLOW_HOME, tmp_path)
