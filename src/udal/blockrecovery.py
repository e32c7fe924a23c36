# Request flag recovery of the routed block

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .blocksummary import results_folder
from .pinaccess import DEFAULT_FLOW_HOME

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "flow" / "recovery.tcl"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# The flag and the flop whose rise at the count edge releases its clear, in each routed netlist
VERSIONS = {
    "own": ("request_flag", "sync_3"),
    "kit": ("core.request$_DFF_PN0_", "core.sync[3]$_DFF_PN0_"),
}

# DISC rises after the count edge: k = 4 of the 2.5-period table, and the closest pulse at the dead time
DISC_NS = (0.625, 1.6)

ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(.*)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class RecoveryError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    release_ns: float
    # The flag's clock, with the clock reconvergence pessimism removed
    clock_ns: float
    recovery_ns: float
    slack_ns: float


def parse(text, where):
    """The release, flag clock, recovery time and slack of one OpenSTA recovery report."""
    if "recovery check" not in text:
        raise RecoveryError(f"{where}: no recovery check in the report")
    release = clock = recovery = slack = None
    for line in text.splitlines():
        found = SLACK.match(line)
        if found:
            if slack is not None:
                raise RecoveryError(f"{where}: two slack lines")
            slack = float(found.group(1))
            continue
        found = ROW.match(line)
        if not found:
            continue
        time, description = float(found.group(2)), found.group(3)
        if description.endswith("/RESET_B (sg13g2_dfrbp_1)") or description.endswith("/RESET_B (sg13g2_dfrbpq_1)"):
            release = time if release is None else release
        elif "/CLK (" in description and release is not None:
            clock = time
        elif description == "clock reconvergence pessimism" and clock is not None:
            clock += float(found.group(1))
        elif description == "library recovery time":
            recovery = -float(found.group(1))
    if None in (release, clock, recovery, slack):
        raise RecoveryError(f"{where}: the report lacks the release, the flag's clock, the recovery time or the slack")
    if abs(clock - recovery - release - slack) > 0.002:
        raise RecoveryError(f"{where}: the slack {slack} is not the flag's clock {clock} less the recovery "
                            f"{recovery} and the release {release}")
    return Check(release, clock, recovery, slack)


def measure(work, version, corner, disc_ns, flow_home, folder):
    """Run the recovery report of one version at one corner and DISC time; RecoveryError where it fails."""
    if shutil.which("openroad") is None:
        raise RecoveryError("openroad is not on PATH")
    flag, source = VERSIONS[version]
    results = results_folder(work, version)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise RecoveryError(f"{results / name} is missing")
    environment = dict(os.environ, FLOW_HOME=flow_home, BLOCK_RESULTS=str(results), RECOVERY_CORNER=corner,
                       DISC_NS=f"{disc_ns}", FLAG=flag, FROM=source)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{version}_{corner}_{disc_ns}.log"
    with log.open("w") as stream:
        status = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(SCRIPT)], env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RecoveryError(f"{version} {corner}: openroad exited with status {status}, log {log}")
    return parse(text, f"{version} {corner} DISC at {disc_ns} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.blockrecovery",
                                     description="Recovery slack of the request flag in both routed versions.")
    parser.add_argument("--work", default="build/block")
    parser.add_argument("--out", default="build/block/recovery")
    arguments = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    print("| Version | Corner | DISC after the count edge (ns) | Release (ns) | Flag clock (ns) | Recovery (ns) "
          "| Slack (ns) |")
    print("|---|---|---|---|---|---|---|")
    try:
        for version in VERSIONS:
            for corner in CORNERS:
                for disc_ns in DISC_NS:
                    check = measure(arguments.work, version, corner, disc_ns, flow_home, Path(arguments.out))
                    print(f"| {version} | {corner} | {disc_ns} | {check.release_ns:.3f} | {check.clock_ns:.3f} "
                          f"| {check.recovery_ns:.3f} | {check.slack_ns:+.3f} |", flush=True)
    except RecoveryError as error:
        print(f"udal blockrecovery: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
