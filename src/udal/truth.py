# Truth table at schematic level

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import expression
from .kit import KIT_NAME

# Typical corner
VDD = 1.2
TEMPERATURE = 25
CORNER = "mos_tt"

# Pass bands, as fractions of VDD
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9

DEFAULT_PDK_ROOT = "/opt/pdk"
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI_FOLDER = "libs.tech/ngspice/osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SUBCIRCUIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# A few operating points take well under a second; the margin covers a loaded CI machine
TIMEOUT_SECONDS = 300

DECK = "deck.sp"
LOG = "deck.log"
INSTANCE = "XCELL"
GROUND = {"VSS": "0"}

MARKER = re.compile(r"^vector (\d+)$")
VALUE = re.compile(r"^v\(([^)]*)\)\s*=\s*(.*)$")
# A failed operating point leaves the previous plot current, so its abort notes count as errors
TROUBLE = re.compile(r"\b(error|fatal|aborted|iteration limit)\b", re.IGNORECASE)
VERSION = re.compile(r"\bngspice-(\S+) done\b")


class TruthError(Exception):
    pass


def pdk_root(root=None):
    return Path(root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_file(root, relative):
    path = pdk_root(root) / KIT_NAME / relative
    if not path.exists():
        raise TruthError(f"kit file missing: {path}")
    return path


def vectors(inputs):
    """Every input vector, first input as the most significant bit."""
    count = len(inputs)
    return [{name: (index >> (count - 1 - position)) & 1 for position, name in enumerate(inputs)}
            for index in range(2 ** count)]


def source_name(net):
    return f"VIN_{net}"


def simulation_copy(cdl):
    """The CDL with each kit transistor written as a subcircuit instance."""
    lines = []
    for line in cdl.splitlines():
        fields = line.split()
        # Turn an M device of the kit into an X instance
        if len(fields) > 5 and fields[0][0] in "Mm" and fields[5].lower() in SUBCIRCUIT_MODELS:
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def control_block(cell, vdd=VDD):
    lines = [".control"]
    probes = " ".join(f"v({name.lower()})" for name in cell.outputs)
    for index, values in enumerate(vectors(cell.inputs)):
        lines.append(f"echo vector {index}")
        lines.extend(f"alter {source_name(name).lower()} = {vdd * values[name]:g}" for name in cell.inputs)
        lines.append("op")
        lines.append(f"print {probes}")
    lines.extend(["quit", ".endc"])
    return lines


def build_deck(cell, cdl, root=None, vdd=VDD):
    library = kit_file(root, MODEL_LIBRARY)
    nets = [GROUND.get(port, port) for port in cell.ports]
    lines = [
        f"* {cell.name} truth table, {CORNER}, {vdd:g} V, {TEMPERATURE} C",
        f".lib {library} {CORNER}",
        f".temp {TEMPERATURE}",
        "",
        simulation_copy(cdl).rstrip("\n"),
        "",
        f"{INSTANCE} {' '.join(nets)} {cell.name}",
        f"VSUPPLY VDD 0 DC {vdd:g}",
    ]
    lines.extend(f"{source_name(name)} {name} 0 DC 0" for name in cell.inputs)
    lines.append("")
    lines.extend(control_block(cell, vdd))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def spice_init(root=None):
    lines = ["set num_threads=1", "set rndseed=1"]
    lines.extend(f"osdi '{kit_file(root, f'{OSDI_FOLDER}/{name}')}'" for name in OSDI_MODELS)
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, root=None, timeout=TIMEOUT_SECONDS):
    """Run one deck in batch in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = shutil.which("ngspice")
    if program is None:
        raise TruthError("ngspice is not on PATH")
    (folder / DECK).write_text(deck)
    (folder / ".spiceinit").write_text(spice_init(root))
    # Point ngspice's start-up file search and HOME at the run folder, so no user file is read
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    log = folder / LOG
    try:
        with log.open("w") as stream:
            status = subprocess.run([program, "-b", DECK], cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired as error:
        raise TruthError(f"ngspice timed out after {timeout} s in {folder}") from error
    except OSError as error:
        raise TruthError(f"ngspice did not start: {error}") from error
    text = log.read_text(errors="replace")
    if status != 0:
        raise TruthError(f"ngspice exited with status {status}, log {log}")
    return text


def parse_log(text, count, outputs):
    """Output voltages per vector; anything missing or odd raises."""
    names = {name.lower(): name for name in outputs}
    results = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if TROUBLE.search(line):
            raise TruthError(f"ngspice error in log line {number}: {line}")
        marker = MARKER.match(line)
        if marker:
            current = int(marker.group(1))
            if current in results:
                raise TruthError(f"vector {current} appears twice in the log")
            if current >= count:
                raise TruthError(f"vector {current} is beyond the {count} vectors of the table")
            results[current] = {}
            continue
        value = VALUE.match(line)
        if not value:
            continue
        if current is None:
            raise TruthError(f"log line {number} gives a value before any vector: {line}")
        name = names.get(value.group(1).lower())
        if name is None:
            raise TruthError(f"vector {current}: unexpected value in log line {number}: {line}")
        try:
            volts = float(value.group(2))
        except ValueError:
            raise TruthError(f"vector {current}: {name} value '{value.group(2)}' is not a number") from None
        if not math.isfinite(volts):
            raise TruthError(f"vector {current}: {name} value '{value.group(2)}' is not finite")
        results[current][name] = volts
    for index in range(count):
        if index not in results:
            raise TruthError(f"vector {index} is missing from the log")
        for name in outputs:
            if name not in results[index]:
                raise TruthError(f"vector {index}: output {name} is missing from the log")
    return results


def expected(cell, values):
    return {name: int(expression.evaluate_function(cell.functions[name], values)) for name in cell.outputs}


def level_passes(volts, level, vdd=VDD):
    if level:
        return volts >= HIGH_FRACTION * vdd
    return volts <= LOW_FRACTION * vdd


def describe(cell, index, values, measured, wanted):
    inputs = " ".join(f"{name}={values[name]}" for name in cell.inputs)
    outputs = " ".join(f"{name}={measured[name]:.3f} V ({wanted[name]})" if name in measured
                       else f"{name}=missing ({wanted[name]})" for name in cell.outputs)
    return f"{cell.name} vector {index}: {inputs} -> {outputs}"


def judge_vector(cell, index, measured, vdd=VDD):
    """Failures of one vector, each naming the vector and its values."""
    values = vectors(cell.inputs)[index]
    wanted = expected(cell, values)
    text = describe(cell, index, values, measured, wanted)
    failures = []
    for name in cell.outputs:
        if name not in measured:
            failures.append(f"{text}: {name} not measured")
        elif not level_passes(measured[name], wanted[name], vdd):
            failures.append(f"{text}: {name} is not {'high' if wanted[name] else 'low'}")
    return failures


def judge(cell, results, vdd=VDD):
    failures = []
    for index in range(len(vectors(cell.inputs))):
        failures.extend(judge_vector(cell, index, results.get(index, {}), vdd))
    return failures


def check_cell(cell, cdl, folder, root=None, vdd=VDD, timeout=TIMEOUT_SECONDS):
    """Simulate every vector of one cell and return the failures."""
    deck = build_deck(cell, cdl, root, vdd)
    text = run_ngspice(deck, folder, root, timeout)
    version = VERSION.search(text)
    print(f"{cell.name}: ngspice-{version.group(1) if version else 'unknown'}, {CORNER}, {vdd:g} V, "
          f"{TEMPERATURE} C, run in {folder}", flush=True)
    table = vectors(cell.inputs)
    results = parse_log(text, len(table), cell.outputs)
    failures = []
    for index, values in enumerate(table):
        found = judge_vector(cell, index, results[index], vdd)
        wanted = expected(cell, values)
        print(f"{describe(cell, index, values, results[index], wanted)} {'FAIL' if found else 'pass'}",
              flush=True)
        failures.extend(found)
    return failures
