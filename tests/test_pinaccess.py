# Pin access check

import re
from pathlib import Path

import pytest

from udal import pinaccess
from udal.pinaccess import PinAccessError

CASES = Path(__file__).resolve().parent / "cases"
FAILURE = re.compile(r"^pinaccess (\S+): (\S+) has no access point at offset (\d+) \(x = ([\d.]+) um\), "
                     r"(R0|MX) row, (R0|MY|MX|R180)$")
TFFR = pinaccess.Cell(name="ud_tffr_1", lef=Path("ud_tffr_1.lef"), width=19680, height=3780, site="CoreSite",
                      pins=("Q", "CLK", "T", "RESET_B", "VDD", "VSS"), signal_pins=("Q", "CLK", "T", "RESET_B"))
TFFR_INSTANCES = {"R0row_MY_off1", "MXrow_R180_off1", "R0row_R0_off0"}


@pytest.fixture(scope="module")
def platform():
    return pinaccess.load_platform()


def run(capsys, *arguments):
    status = pinaccess.main(list(arguments))
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output.out.splitlines(), output.err


def failures(lines, cell):
    found = set()
    for line in lines:
        match = FAILURE.match(line)
        if match and match.group(1) == cell:
            found.add((match.group(2), match.group(5), match.group(6), int(match.group(3))))
    return found


# Whole runs of openroad

def test_kit_flop_passes_everywhere(capsys, tmp_path, platform):
    status, lines, _ = run(capsys, "--build", str(tmp_path), "--lef", str(platform.cell_lef), "sg13g2_dfrbp_1")
    assert status == 0
    assert "pinaccess sg13g2_dfrbp_1: pass, 5 signal pins reachable at all 28 placements" in lines
    assert not failures(lines, "sg13g2_dfrbp_1")


def test_open_column_passes_at_one_offset_only(capsys, tmp_path):
    """The column between the Metal2 obstructions takes a Via1 only where a track crosses its middle."""
    status, lines, _ = run(capsys, "--build", str(tmp_path), "--lef", str(CASES / "pinaccess_window.lef"),
                           "pa_window")
    assert status == 1
    assert not [line for line in lines if "check failed" in line or "did not run" in line]
    expected = {(pin, row, orientation, offset)
                for pin in ("A", "B")
                for row, orientations in (("R0", ("R0", "MY")), ("MX", ("MX", "R180")))
                for orientation in orientations
                for offset in (0, 1, 2, 3, 4, 6)}
    assert failures(lines, "pa_window") == expected
    assert "pinaccess pa_window: FAIL at 24 of 28 placements" in lines


def test_missing_lef_fails(capsys, tmp_path):
    missing = tmp_path / "absent.lef"
    status, _, error = run(capsys, "--build", str(tmp_path), "--lef", str(missing), "pa_window")
    assert status == 1
    assert f"LEF missing: {missing}" in error


def test_garbled_lef_fails(capsys, tmp_path):
    status, lines, _ = run(capsys, "--build", str(tmp_path), "--lef", str(CASES / "pinaccess_garbled.lef"),
                           "pa_garbled")
    assert status == 1
    assert "pinaccess pa_garbled: FAIL, the check did not run at 28 of 28 placements" in lines
    assert any("ODB-0292" in line for line in lines)


def test_missing_openroad_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(pinaccess, "OPENROAD", str(tmp_path / "openroad"))
    status, _, error = run(capsys, "--build", str(tmp_path), "--lef", str(CASES / "pinaccess_window.lef"),
                           "pa_window")
    assert status == 1
    assert f"{tmp_path / 'openroad'} is not on PATH" in error


def test_crashing_openroad_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(pinaccess, "OPENROAD", str(CASES / "pinaccess_crashing_openroad.sh"))
    status, lines, _ = run(capsys, "--build", str(tmp_path), "--lef", str(CASES / "pinaccess_window.lef"),
                           "pa_window")
    assert status == 1
    assert any("openroad exited with code -11" in line for line in lines)
    assert "pinaccess pa_window: FAIL, the check did not run at 28 of 28 placements" in lines


def test_missing_platform_file_fails(capsys, tmp_path, platform):
    flow = tmp_path / "flow"
    folder = flow / "platforms" / platform.folder.name
    (folder / "lef").mkdir(parents=True)
    for relative in (pinaccess.CONFIG, pinaccess.TECH_LEF, pinaccess.CELL_LEF):
        (folder / relative).symlink_to(platform.folder / relative)
    status, _, error = run(capsys, "--flow-home", str(flow), "--lef", str(CASES / "pinaccess_window.lef"),
                           "pa_window")
    assert status == 1
    assert f"platform file missing: {folder / pinaccess.TRACKS}" in error


def test_cell_without_signal_pins_fails(capsys, tmp_path):
    status, _, error = run(capsys, "--build", str(tmp_path), "--lef", str(CASES / "pinaccess_supplies.lef"),
                           "pa_supplies")
    assert status == 1
    assert "has no signal pins to judge" in error


# Log reader

def read(name, expected_pins=4):
    return pinaccess.read_log((CASES / name).read_text(), "ud_tffr_1", TFFR_INSTANCES, expected_pins)


def test_log_names_the_failing_placements():
    outcome = read("pinaccess_two_failures.txt")
    pinaccess.check_pins(TFFR, outcome)
    found = [(pinaccess.placement_of(instance), pin) for instance, pin in outcome.failures]
    assert found == [(pinaccess.Placement("R0", "MY", 1), "RESET_B"), (pinaccess.Placement("MX", "R180", 1), "T")]


def test_log_without_end_marker_fails():
    with pytest.raises(PinAccessError, match="no end marker"):
        read("pinaccess_no_end.txt")


def test_log_with_unknown_error_fails():
    with pytest.raises(PinAccessError, match=r"unparsed error line: \[ERROR DRT-0090\]"):
        read("pinaccess_unknown_error.txt")


def test_log_naming_a_pin_the_cell_lacks_fails():
    outcome = read("pinaccess_unknown_pin.txt")
    with pytest.raises(PinAccessError, match="names pin CLK_N"):
        pinaccess.check_pins(TFFR, outcome)


def test_passing_log_must_count_every_pin():
    outcome = read("pinaccess_pass.txt", expected_pins=4)
    assert outcome.failures == [] and outcome.status == 0
    for expected_pins in (3, 5):
        with pytest.raises(PinAccessError, match="the router judged 4 pins"):
            read("pinaccess_pass.txt", expected_pins=expected_pins)


def test_log_from_unknown_instance_fails():
    with pytest.raises(PinAccessError, match="unknown instance MXrow_R180_off1"):
        pinaccess.read_log((CASES / "pinaccess_two_failures.txt").read_text(), "ud_tffr_1", {"R0row_MY_off1"}, 4)


def test_placements_cover_seven_offsets_in_four_orientations(platform):
    found = pinaccess.placements(platform)
    print(f"cycle {platform.cycle} nm, {platform.offsets} offsets, {len(found)} placements")
    assert platform.cycle == 3360 and platform.offsets == 7
    assert len(set(found)) == 28
    assert all(pinaccess.placement_of(placement.name) == placement for placement in found)
