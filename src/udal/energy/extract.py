# Extraction of the routed blocks for the energy bench

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = Path("block/energy/extract.tcl")
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
BLOCK_GDS = "build/block/{version}/results/ihp-sg13g2/pixel_counter_{version}/base/6_final.gds"
VERSIONS = ("own", "kit")
BUFFER = "sg13g2_buf_2"
FINISHED = "EXTRACTION FINISHED"
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*(?:\n\+(?:[ \t]+\S+)+)*)", re.IGNORECASE | re.MULTILINE)


class ExtractError(Exception):
    pass


def subcircuits(text):
    """Port lists of every .subckt, joining continuation lines."""
    found = {}
    for match in SUBCKT.finditer(text):
        found[match.group(1)] = match.group(2).replace("\n+", " ").split()
    return found


def device_count(text):
    """Transistors in the netlist's subcircuit definitions."""
    return sum(1 for line in text.splitlines() if line[:1] in "Xx" and re.search(r"\ssg13_(lv|hv)_[np]mos\s", line))


def extract(gds, top, out, folder, pdk_root):
    """Run Magic on one cell of a GDS and return the flat netlist's text."""
    program = shutil.which("magic")
    if program is None:
        raise ExtractError("magic is not on PATH")
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"{gds} is missing (run make block first)")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ, ENERGY_GDS=str(gds.resolve()), ENERGY_TOP=top, ENERGY_OUT=str(out.resolve()))
    command = [program, "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGICRC), str(SCRIPT.resolve())]
    log = folder / "extract.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0 or FINISHED not in text or "Error:" in text:
        raise ExtractError(f"Magic failed on {top}, see {log}")
    if not out.is_file():
        raise ExtractError(f"Magic wrote no {out}, see {log}")
    netlist = out.read_text()
    if top not in subcircuits(netlist):
        raise ExtractError(f"{out} has no .subckt {top}")
    if device_count(netlist) == 0:
        raise ExtractError(f"{out} holds no device")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udal.energy.extract")
    parser.add_argument("--out", default="build/energy")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(arguments.out)
    jobs = [(BLOCK_GDS.format(version=version), f"pixel_counter_{version}") for version in VERSIONS]
    jobs.append((str(Path(pdk_root) / KIT_GDS), BUFFER))
    try:
        for gds, top in jobs:
            print(f"energy extract: {top} from {gds}", flush=True)
            netlist = extract(gds, top, out / f"{top}.spice", out / "extract" / top, pdk_root)
            capacitors = sum(1 for line in netlist.splitlines() if line[:1] in "Cc")
            print(f"energy extract: {top}, {len(subcircuits(netlist))} subcircuits with {device_count(netlist)} "
                  f"transistors and {capacitors} capacitors")
    except (ExtractError, OSError) as error:
        print(f"energy extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
