# Process kit reader

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Kit files, relative to the kit's folder under PDK_ROOT
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# Kit cells measured for the row template
TEMPLATE_CELL = "sg13g2_fill_1"
CHECK_CELL = "sg13g2_fill_2"

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "metal2": "Metal2.drawing",
    "via1": "Via1.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}


class KitError(Exception):
    pass


def nm(value_um):
    return int(round(float(value_um) * 1000))


@dataclass
class Template:
    """Row template in nm, measured on the kit's cells."""

    height: int
    site_width: int
    site_name: str
    rail_half: int
    tie_half: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_bottom: int
    psd_top: int
    psd_tie_half: int
    psd_overhang: int


@dataclass
class Kit:
    name: str
    root: Path
    rules: dict
    layers: dict
    grid: int
    metal1_pitch: int
    metal1_width: int
    template: Template
    files: dict = field(default_factory=dict)
    deck_rules: dict = field(default_factory=dict)

    def rule(self, key):
        """A rule value in nm (or a plain number for counts)."""
        if key not in self.rules:
            raise KitError(f"rule {key} is missing from {self.files['rules']}")
        value = self.rules[key]
        if not isinstance(value, (int, float)):
            raise KitError(f"rule {key} in {self.files['rules']} is not a number: {value!r}")
        return nm(value)

    def rule_area(self, key):
        """An area rule in nm^2."""
        if key not in self.rules:
            raise KitError(f"rule {key} is missing from {self.files['rules']}")
        return int(round(float(self.rules[key]) * 1e6))

    def deck_rule(self, name):
        """A rule value in nm that the JSON settings lack, read from the rule's text in the deck."""
        if name not in self.deck_rules:
            raise KitError(f"rule {name} is missing from {self.files['deck']}")
        return nm(self.deck_rules[name])

    def path(self, relative):
        return self.root / relative


def kit_folder(name, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"no process kit named '{name}' under PDK_ROOT ({pdk_root})")
    return folder


def need_file(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def read_rules(path):
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{path} is not valid JSON: {error}") from error
    if "drc_rules" not in data:
        raise KitError(f"key drc_rules is missing from {path}")
    return data["drc_rules"]


def read_deck_rules(path):
    """Rule values stated as 'NAME ... = value' in the deck's output lines."""
    rules = {}
    pattern = re.compile(r'output\(\s*"([\w.]+)"\s*,\s*"[^"]*=\s*(-?[\d.]+)\s*"\s*\)')
    for match in pattern.finditer(path.read_text()):
        rules[match.group(1)] = float(match.group(2))
    if not rules:
        raise KitError(f"no rule values found in {path}")
    return rules


def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"{path} is not valid XML: {error}") from error
    sources = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source:
            match = re.match(r"^\s*(\d+)/(\d+)", source)
            if match:
                sources[name.strip()] = (int(match.group(1)), int(match.group(2)))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise KitError(f"layer {name} is missing from {path}")
        layers[key] = sources[name]
    return layers


def lef_blocks(text, keyword):
    """Return {name: body} for every 'KEYWORD name ... END name' block."""
    blocks = {}
    pattern = re.compile(rf"^\s*{keyword}\s+(\S+)(.*?)^\s*END\s+\1\b", re.S | re.M)
    for match in pattern.finditer(text):
        blocks[match.group(1)] = match.group(2)
    return blocks


def lef_number(body, pattern, path, what):
    match = re.search(pattern, body)
    if not match:
        raise KitError(f"{what} is missing from {path}")
    return match.groups()


def read_tech_lef(path):
    text = path.read_text()
    grid = lef_number(text, r"MANUFACTURINGGRID\s+([\d.]+)", path, "MANUFACTURINGGRID")[0]
    layers = lef_blocks(text, "LAYER")
    if "Metal1" not in layers:
        raise KitError(f"LAYER Metal1 is missing from {path}")
    pitch = lef_number(layers["Metal1"], r"\bPITCH\s+([\d.]+)", path, "Metal1 PITCH")[0]
    width = lef_number(layers["Metal1"], r"\bWIDTH\s+([\d.]+)", path, "Metal1 WIDTH")[0]
    return nm(grid), nm(pitch), nm(width)


def lef_pin_rects(macro_body, pin, path):
    pins = lef_blocks(macro_body, "PIN")
    if pin not in pins:
        raise KitError(f"pin {pin} is missing from a macro in {path}")
    rects = []
    for match in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pins[pin]):
        rects.append(tuple(nm(value) for value in match.groups()))
    return rects


def read_cell_lef(path, cell):
    text = path.read_text()
    sites = lef_blocks(text, "SITE")
    site_name = None
    for name, body in sites.items():
        if re.search(r"CLASS\s+CORE\s*;", body):
            site_name = name
            break
    if site_name is None:
        raise KitError(f"no CORE site in {path}")
    width, height = lef_number(sites[site_name], r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path,
                               f"SIZE of SITE {site_name}")
    macros = lef_blocks(text, "MACRO")
    if cell not in macros:
        raise KitError(f"MACRO {cell} is missing from {path}")
    return site_name, nm(width), nm(height), macros[cell]


def rail_half_width_lef(macro_body, pin, path, at_y):
    """Half width of the full-width rail of a LEF pin centred on at_y."""
    for left, bottom, right, top in lef_pin_rects(macro_body, pin, path):
        if bottom < at_y < top and (bottom + top) // 2 == at_y:
            return (top - bottom) // 2
    raise KitError(f"no rail of {pin} centred on y={at_y / 1000} um in {path}")


def measure_gds(path, layers, cell_name, height):
    """Measure rails, ties, NWell and pSD edges on one kit cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitError(f"cell {cell_name} is missing from {path}")
    scale = int(round(layout.dbu * 1000))

    def boxes(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            raise KitError(f"layer {key} {layers[key]} is missing from {path}")
        found = []
        for shape in db.Region(cell.begin_shapes_rec(index)).each():
            box = shape.bbox()
            found.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
        return found

    boundary = boxes("boundary")
    if len(boundary) != 1:
        raise KitError(f"{cell_name} in {path} has {len(boundary)} boundary shapes, expected 1")
    left, bottom, right, top = boundary[0]
    if top - bottom != height:
        raise KitError(f"{cell_name} in {path} is {top - bottom} nm tall, the site is {height} nm")
    width = right - left

    def centred(shapes, y, what):
        for shape in shapes:
            if shape[1] < y < shape[3] and shape[1] + shape[3] == 2 * y and shape[0] <= left and shape[2] >= right:
                return shape
        raise KitError(f"no {what} across {cell_name} centred on y={y / 1000} um in {path}")

    metal = boxes("metal1")
    vss_rail = centred(metal, bottom, "Metal1 rail")
    vdd_rail = centred(metal, top, "Metal1 rail")
    activ = boxes("activ")
    vss_tie = centred(activ, bottom, "Activ tie")
    vdd_tie = centred(activ, top, "Activ tie")
    nwell = boxes("nwell")
    if len(nwell) != 1:
        raise KitError(f"{cell_name} in {path} has {len(nwell)} NWell shapes, expected 1")
    psd = sorted(boxes("psd"), key=lambda shape: shape[1])
    if len(psd) != 2:
        raise KitError(f"{cell_name} in {path} has {len(psd)} pSD shapes, expected 2")
    return {
        "width": width,
        "rail_half": (vss_rail[3] - vss_rail[1]) // 2,
        "rail_half_top": (vdd_rail[3] - vdd_rail[1]) // 2,
        "tie_half": (vss_tie[3] - vss_tie[1]) // 2,
        "tie_half_top": (vdd_tie[3] - vdd_tie[1]) // 2,
        "nwell_bottom": nwell[0][1] - bottom,
        "nwell_top": nwell[0][3] - bottom,
        "nwell_overhang": left - nwell[0][0],
        "nwell_overhang_right": nwell[0][2] - right,
        "psd_tie_half": psd[0][3] - bottom,
        "psd_tie_bottom": bottom - psd[0][1],
        "psd_bottom": psd[1][1] - bottom,
        "psd_top": psd[1][3] - bottom,
        "psd_overhang": left - psd[1][0],
        "psd_overhang_right": psd[1][2] - right,
    }


def load(name=KIT_NAME, pdk_root=None):
    if name != KIT_NAME:
        # Name a missing kit before an unsupported one
        kit_folder(name, pdk_root)
        raise KitError(f"kit '{name}' is not supported, only {KIT_NAME}")
    root = kit_folder(name, pdk_root)
    files = {
        "rules": need_file(root, RULES_JSON),
        "deck": need_file(root, RULE_DECK),
        "layers": need_file(root, LAYER_PROPERTIES),
        "tech_lef": need_file(root, TECH_LEF),
        "cell_lef": need_file(root, CELL_LEF),
        "cell_gds": need_file(root, CELL_GDS),
    }
    rules = read_rules(files["rules"])
    deck_rules = read_deck_rules(files["deck"])
    layers = read_layers(files["layers"])
    grid, pitch, width = read_tech_lef(files["tech_lef"])
    site_name, site_width, height, fill_lef = read_cell_lef(files["cell_lef"], TEMPLATE_CELL)
    rail_half = rail_half_width_lef(fill_lef, "VSS", files["cell_lef"], 0)
    measured = measure_gds(files["cell_gds"], layers, TEMPLATE_CELL, height)
    if measured["rail_half"] != rail_half:
        raise KitError(f"rail of {TEMPLATE_CELL} is {2 * measured['rail_half']} nm in the GDS "
                       f"and {2 * rail_half} nm in the LEF")
    template = Template(
        height=height,
        site_width=site_width,
        site_name=site_name,
        rail_half=rail_half,
        tie_half=measured["tie_half"],
        nwell_bottom=measured["nwell_bottom"],
        nwell_top=measured["nwell_top"],
        nwell_overhang=measured["nwell_overhang"],
        psd_bottom=measured["psd_bottom"],
        psd_top=measured["psd_top"],
        psd_tie_half=measured["psd_tie_half"],
        psd_overhang=measured["psd_overhang"],
    )
    return Kit(name=name, root=root, rules=rules, layers=layers, grid=grid, metal1_pitch=pitch,
               metal1_width=width, template=template, files=files, deck_rules=deck_rules)

