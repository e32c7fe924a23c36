# Corners and the kit's Liberty grid

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..truth import pdk_root
from ..kit import KIT_NAME

LIMITS = "signoff/udal.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model_section(self):
        return MODEL_SECTIONS[self.process]

    def as_dict(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    thresholds: dict
    liberty: Path

    @property
    def corner_points(self):
        last_slew, last_load = len(self.slews) - 1, len(self.loads) - 1
        return ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load))

    @property
    def centre(self):
        return (len(self.slews) // 2, len(self.loads) // 2)

    def points(self):
        return [(row, column) for row in range(len(self.slews)) for column in range(len(self.loads))]


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner entry {entry!r} lacks a name, process, vdd or temp") from error
        if corner.process not in MODEL_SECTIONS:
            raise CornerError(f"{path}: corner {corner.name} has unknown process '{corner.process}'")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners


def kit_liberty(corner, root=None):
    path = pdk_root(root) / KIT_NAME / KIT_LIBERTY.format(corner=corner.name)
    if not path.is_file():
        raise CornerError(f"kit Liberty missing for corner {corner.name}: {path}")
    return path


def numbers(text, where):
    try:
        values = tuple(float(field) for field in text.replace(",", " ").split())
    except ValueError:
        raise CornerError(f"{where}: '{text}' is not a list of numbers") from None
    if not values or list(values) != sorted(set(values)):
        raise CornerError(f"{where}: index '{text}' is empty or not rising")
    return values


def template_body(text, kind, name, path):
    match = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*\{{([^}}]*)\}}", text)
    if not match:
        raise CornerError(f"{path}: no {kind} ({name})")
    return match.group(1)


def index_of(body, key, path, name):
    match = re.search(rf"\b{key}\s*\(\s*\"([^\"]*)\"\s*\)", body)
    if not match:
        raise CornerError(f"{path}: {name} has no {key}")
    return numbers(match.group(1), f"{path} {name} {key}")


def read_grid(corner, root=None, path=None):
    """The kit's 7 by 7 delay index and thresholds of one corner."""
    path = Path(path) if path else kit_liberty(corner, root)
    text = path.read_text(errors="replace")
    body = template_body(text, "lu_table_template", DELAY_TEMPLATE, path)
    variables = re.findall(r"variable_(\d)\s*:\s*(\w+)", body)
    if dict(variables) != {"1": "input_net_transition", "2": "total_output_net_capacitance"}:
        raise CornerError(f"{path}: {DELAY_TEMPLATE} variables are {variables}, not slew by load")
    slews = index_of(body, "index_1", path, DELAY_TEMPLATE)
    loads = index_of(body, "index_2", path, DELAY_TEMPLATE)
    thresholds = {}
    for key in THRESHOLDS:
        match = re.search(rf"^\s*{key}\s*:\s*([-\d.eE+]+)\s*;", text, re.MULTILINE)
        if not match:
            raise CornerError(f"{path}: no {key}")
        thresholds[key] = float(match.group(1))
    for unit, wanted in (("time_unit", "1ns"), ("capacitive_load_unit", "1,pf"), ("voltage_unit", "1V"),
                         ("leakage_power_unit", "1pW")):
        match = re.search(rf"^\s*{unit}\s*[:(]\s*\"?([^\";)]*)\"?\s*\)?\s*;", text, re.MULTILINE)
        if not match or match.group(1).replace(" ", "") != wanted:
            raise CornerError(f"{path}: {unit} is not {wanted}")
    if thresholds["slew_derate_from_library"] != 1:
        raise CornerError(f"{path}: slew_derate_from_library is {thresholds['slew_derate_from_library']}, not 1")
    return Grid(slews, loads, thresholds, path)


CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
WIDTH_TEMPLATE = "mpw_CONSTRAINT_4x4"


@dataclass(frozen=True)
class ConstraintGrid:
    pin_slews: tuple
    related_slews: tuple
    width_slews: tuple


def read_constraint_grid(grid):
    """The kit's constraint index (constrained pin slew by related pin slew) and its pulse-width index."""
    path = grid.liberty
    text = Path(path).read_text(errors="replace")
    body = template_body(text, "lu_table_template", CONSTRAINT_TEMPLATE, path)
    variables = dict(re.findall(r"variable_(\d)\s*:\s*(\w+)", body))
    if variables != {"1": "constrained_pin_transition", "2": "related_pin_transition"}:
        raise CornerError(f"{path}: {CONSTRAINT_TEMPLATE} variables are {variables}, not constrained by related slew")
    width = template_body(text, "lu_table_template", WIDTH_TEMPLATE, path)
    if dict(re.findall(r"variable_(\d)\s*:\s*(\w+)", width)) != {"1": "constrained_pin_transition"}:
        raise CornerError(f"{path}: {WIDTH_TEMPLATE} is not indexed by the constrained pin's slew alone")
    return ConstraintGrid(index_of(body, "index_1", path, CONSTRAINT_TEMPLATE),
                          index_of(body, "index_2", path, CONSTRAINT_TEMPLATE),
                          index_of(width, "index_1", path, WIDTH_TEMPLATE))
