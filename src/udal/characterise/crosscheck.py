# Hand estimates against characterised figures

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import truth
from . import arcs
from .deck import TROUBLE
from .run import edge_half, netlist_ports

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
POWER = "VDD"
GROUND = "VSS"
SUPPLY = "vsupply"

RESISTANCE_FACTOR = 0.75
DELAY_FACTOR = 0.69

# Size the capacitance test devices, in m and m2
TEST_WIDTH = 1e-6
TEST_AREA = 10e-12
TEST_PERIMETER = 20e-6
RAMP_NS = 1.0
# Give test devices a tiny source area, because the kit's subcircuit replaces a zero one by its own estimate
NEGLIGIBLE_AREA = 1e-40
# Mark a pass device's threshold at this drain current per square
THRESHOLD_CURRENT = 100e-9

SECONDS_TO_NS = 1e9
JOULES_TO_PJ = 1e12
WATTS_TO_PW = 1e12
PF_TO_FARADS = 1e-12

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
LOG_VALUE = re.compile(r"^([a-z][a-z0-9_()]*)\s*=\s*([-+0-9.eE]+)(\s|$)", re.IGNORECASE)


class CrosscheckError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float

    def conducts(self, levels, vdd):
        gate = levels.get(self.gate)
        if gate is None:
            return False
        return gate < vdd / 2 if self.model == PMOS else gate > vdd / 2

    def terminals(self, net):
        """Area and perimeter of each of the device's diffusions on net."""
        found = []
        if self.drain == net:
            found.append((self.drain_area, self.drain_perimeter))
        if self.source == net:
            found.append((self.source_area, self.source_perimeter))
        return found


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list
    couplings: list

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        for first, second, _ in self.couplings:
            found.update((first, second))
        return found


@dataclass
class DeviceData:
    """Figures of the kit's devices at one corner, each from a small simulation."""
    on_current: dict
    threshold: dict
    junction_area: dict
    junction_perimeter: dict
    overlap: dict
    channel: dict

    def resistance(self, device, vdd):
        return RESISTANCE_FACTOR * vdd / self.on_current[(device.model, device.width, device.length)]

    def diffusion(self, device, area, perimeter):
        """A diffusion's junction with the overlap and fringe of its gate edge."""
        model = device.model
        return (self.junction_area[model] * area + self.junction_perimeter[model] * perimeter
                + self.overlap[model] * device.width)

    def gate(self, device):
        return self.channel[device.model] * device.width * device.length + 2 * self.overlap[device.model] * device.width


@dataclass
class Delay:
    resistance: float
    capacitance: float
    path: list

    @property
    def delay(self):
        return DELAY_FACTOR * self.resistance * self.capacitance * SECONDS_TO_NS


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CrosscheckError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_netlist(path, cell, schematic=False):
    """Devices and coupling capacitors of one subcircuit of an extracted netlist.

    A schematic has no diffusion sizes, which then count as 0."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"extracted netlist missing: {path}")
    ports, devices, couplings = None, [], []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        header = SUBCKT.match(raw.strip())
        if header:
            ports = header.group(2).split() if header.group(1) == cell else None
            continue
        if ports is None:
            continue
        if fields[0].lower() == ".ends":
            break
        try:
            if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in (NMOS, PMOS):
                values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
                if schematic:
                    values = {"ad": "0", "pd": "0", "as": "0", "ps": "0", **values}
                devices.append(Device(fields[0], *fields[1:6], *(spice_number(values[key]) for key in
                                                               ("w", "l", "ad", "pd", "as", "ps"))))
            elif fields[0][0] in "Cc" and len(fields) >= 4:
                couplings.append((fields[1], fields[2], spice_number(fields[3])))
        except (KeyError, CrosscheckError) as error:
            raise CrosscheckError(f"{path} line {number}: {error}") from None
    if ports is None and not devices:
        raise CrosscheckError(f"{path}: no .subckt {cell}")
    if not devices:
        raise CrosscheckError(f"{path}: .subckt {cell} has no kit devices")
    return Netlist(cell, ports, devices, couplings)


def log_values(text):
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if TROUBLE.search(line):
            raise CrosscheckError(f"ngspice trouble in log line {number}: {line}")
        found = LOG_VALUE.match(line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise CrosscheckError(f"log line {number}: '{found.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise CrosscheckError(f"log line {number}: {found.group(1)} is not finite")
            values[found.group(1).lower()] = value
    return values


def lengths(netlist):
    found = {}
    for device in netlist.devices:
        if found.setdefault(device.model, device.length) != device.length:
            raise CrosscheckError(f"{netlist.cell}: {device.model} comes in more than one length")
    return found


def device_deck(netlist, corner, library):
    """One deck of DC and transient tests on single devices at the corner's supply."""
    vdd = corner.vdd
    lines = [f"* {netlist.cell} device figures for the cross-check, {corner.name}",
             f".lib {library} {corner.model_section}", f".temp {corner.temp:g}", f"vdd vdd 0 DC {vdd:g}"]
    sizes = sorted({(device.model, device.width, device.length) for device in netlist.devices})
    ramp = f"PWL(0 0 {RAMP_NS:g}n {vdd:g})"
    prints, measures = [], []

    # Drive each size at VGS = VDS = VDD
    for index, (model, width, length) in enumerate(sizes):
        node = f"on{index}"
        lines.append(f"v_{node} {node} 0 DC {vdd:g}")
        pins = f"{node} {node} 0 0" if model == NMOS else f"0 0 {node} {node}"
        lines.append(f"x_{node} {pins} {model} w={width:g} l={length:g}")
        prints.append(f"i(v_{node})")

    for model, length in lengths(netlist).items():
        tag = "n" if model == NMOS else "p"
        bulk, off, on = ("0", "0", "vdd") if model == NMOS else ("vdd", "vdd", "0")
        size = f"w={TEST_WIDTH:g} l={length:g}"

        # Pass a weak level through one device on a threshold current
        current = THRESHOLD_CURRENT * TEST_WIDTH / length
        if model == NMOS:
            lines += [f"x_vt{tag} vdd vdd vt{tag} 0 {model} {size}", f"i_vt{tag} vt{tag} 0 DC {current:g}"]
        else:
            lines += [f"x_vt{tag} 0 0 vt{tag} vdd {model} {size}", f"i_vt{tag} vdd vt{tag} DC {current:g}"]
        prints.append(f"v(vt{tag})")

        # Swing one drain, then a tied drain and source, off and on
        tests = {
            "base": ("{node}", off, bulk, NEGLIGIBLE_AREA, 0),
            "area": ("{node}", off, bulk, TEST_AREA, 0),
            "perimeter": ("{node}", off, bulk, NEGLIGIBLE_AREA, TEST_PERIMETER),
            "off": ("{node}", off, "{node}", NEGLIGIBLE_AREA, 0),
            "on": ("{node}", on, "{node}", NEGLIGIBLE_AREA, 0),
        }
        for kind, (drain, gate, source, area, perimeter) in tests.items():
            node = f"{kind}{tag}"
            lines.append(f"v_{node} {node} 0 {ramp}")
            lines.append(f"x_{node} {drain.format(node=node)} {gate} {source.format(node=node)} {bulk} {model} "
                         f"{size} ad={area:g} pd={perimeter:g} as={NEGLIGIBLE_AREA:g} ps=0")
            measures.append(f"meas tran q_{node} integ i(v_{node}) from=0 to={RAMP_NS * 1.2:g}n")

    stop = RAMP_NS * 1.25
    lines += ["", ".control", "set noaskquit", "op"]
    lines += [f"print {name}" for name in prints]
    lines += [f"tran {RAMP_NS / 500:g}n {stop:g}n"] + measures + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sizes


def device_data(netlist, corner, folder):
    """On-currents, weak levels and capacitance per area, perimeter and width from one ngspice run."""
    library = truth.kit_file(None, truth.MODEL_LIBRARY)
    text, sizes = device_deck(netlist, corner, library)
    try:
        values = log_values(truth.run_ngspice(text, folder))
    except truth.TruthError as error:
        raise CrosscheckError(f"device figures: {error}") from error

    def charge(name):
        key = f"q_{name}"
        if key not in values:
            raise CrosscheckError(f"device figures: {key} missing from the log in {folder}")
        return abs(values[key])

    def wanted(key):
        if key not in values:
            raise CrosscheckError(f"device figures: {key} missing from the log in {folder}")
        return values[key]

    data = DeviceData({}, {}, {}, {}, {}, {})
    for index, size in enumerate(sizes):
        data.on_current[size] = abs(wanted(f"i(v_on{index})"))
    vdd = corner.vdd
    for model, length in lengths(netlist).items():
        tag = "n" if model == NMOS else "p"
        level = wanted(f"v(vt{tag})")
        data.threshold[model] = vdd - level if model == NMOS else level
        base = charge(f"base{tag}")
        data.junction_area[model] = (charge(f"area{tag}") - base) / vdd / TEST_AREA
        data.junction_perimeter[model] = (charge(f"perimeter{tag}") - base) / vdd / TEST_PERIMETER
        data.overlap[model] = charge(f"off{tag}") / vdd / (2 * TEST_WIDTH)
        data.channel[model] = (charge(f"on{tag}") / vdd - 2 * data.overlap[model] * TEST_WIDTH) / (TEST_WIDTH * length)
    return data


# Estimate an RC delay

def net_capacitance(netlist, data, net):
    """Every coupling capacitor on net, counted as grounded, and the diffusions of the devices on it."""
    wires = sum(value for first, second, value in netlist.couplings if net in (first, second))
    diffusions = sum(data.diffusion(device, area, perimeter)
                     for device in netlist.devices for area, perimeter in device.terminals(net))
    return wires + diffusions


def conducting_path(netlist, start, rail, levels, vdd):
    """The devices of the one conducting path from start to rail; a missing or parallel path raises."""
    conducting = [device for device in netlist.devices if device.conducts(levels, vdd)]
    paths = []

    def walk(net, used, seen):
        if net == rail:
            paths.append(list(used))
            return
        for device in conducting:
            if device in used or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other in seen or (other in (POWER, GROUND) and other != rail):
                continue
            walk(other, used + [device], seen | {other})

    walk(start, [], {start})
    if len(paths) != 1:
        raise CrosscheckError(f"{netlist.cell}: {len(paths)} conducting paths from {start} to {rail}, not one")
    return paths[0]


def rc_delay(netlist, data, output, rail, levels, load_pf, vdd):
    """0.69 R C of the conducting path from output to rail with the load and the output net's own capacitance.

    R sums each device's 3/4 VDD/I_on, with I_on from a DC simulation of that device alone at
    VGS = VDS = VDD. C is the load, every coupling capacitor of the output net, and the junctions of
    the diffusions on it, whose area and perimeter capacitances come from a transient of a test device
    (per unit width, the same test adds the gate overlap and fringe)."""
    path = conducting_path(netlist, output, rail, levels, vdd)
    resistance = sum(data.resistance(device, vdd) for device in path)
    capacitance = load_pf * PF_TO_FARADS + net_capacitance(netlist, data, output)
    return Delay(resistance, capacitance, [device.name for device in path])


# Estimate the switched energy

def components(nets, devices):
    parent = {net: net for net in nets}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        parent[find(device.drain)] = find(device.source)
    return {net: find(net) for net in nets}


def net_levels(netlist, inputs, data, vdd, previous=None):
    """Volts on every net with the inputs held, by switch level; a floating net keeps its previous level.

    A net reached from VDD only through NMOS sits a threshold below VDD, and one reached from VSS only
    through PMOS a threshold above VSS, the thresholds read at a small current."""
    nets = netlist.nets()
    fixed = {POWER: vdd, GROUND: 0.0, **{pin: vdd * level for pin, level in inputs.items()}}
    levels = {net: (previous or {}).get(net) for net in nets}
    levels.update(fixed)
    for _ in range(len(nets) + 1):
        conducting = [device for device in netlist.devices if device.conducts(levels, vdd)]
        whole = components(nets, conducting)
        pull_up = components(nets, [device for device in conducting if device.model == PMOS])
        pull_down = components(nets, [device for device in conducting if device.model == NMOS])
        found = dict(levels)
        for net in nets - set(fixed):
            high, low = whole[net] == whole[POWER], whole[net] == whole[GROUND]
            if high and low:
                raise CrosscheckError(f"{netlist.cell}: {net} is driven to both rails with inputs {inputs}")
            if high:
                found[net] = vdd if pull_up[net] == pull_up[POWER] else vdd - data.threshold[NMOS]
            elif low:
                found[net] = 0.0 if pull_down[net] == pull_down[GROUND] else data.threshold[PMOS]
        if found == levels:
            return levels
        levels = found
    raise CrosscheckError(f"{netlist.cell}: nets do not settle with inputs {inputs}")


def run_levels(netlist, data, side, pin, vdd):
    """Levels before and after each half of a run in which pin rises, then falls, with side held.

    The run starts from an operating point, so a net that floats there starts unknown."""
    start = net_levels(netlist, {**side, pin: 0}, data, vdd)
    risen = net_levels(netlist, {**side, pin: 1}, data, vdd, start)
    fallen = net_levels(netlist, {**side, pin: 0}, data, vdd, risen)
    return {"rise": (start, risen), "fall": (risen, fallen)}


def rising_nets(before, after, driven):
    """Swing of every net that rises, less the nets the testbench drives."""
    return {net: after[net] - before[net] for net in after
            if net not in driven and before.get(net) is not None and after[net] is not None
            and after[net] > before[net]}


def supply_charge(netlist, data, swings, after, vdd):
    """Charge the supply gives the rising nets: couplings to a net that does not rise with them as grounded,
    junctions and gate edges, half the channel of a conducting device per diffusion on a rising net, and
    the whole gate of a device driven by one."""
    charge = 0.0
    for first, second, value in netlist.couplings:
        if (first in swings) != (second in swings):
            charge += value * swings.get(first, swings.get(second))
    for device in netlist.devices:
        conducting = device.conducts(after, vdd)
        for net in swings:
            for area, perimeter in device.terminals(net):
                charge += data.diffusion(device, area, perimeter) * swings[net]
                if conducting:
                    charge += data.channel[device.model] * device.width * device.length / 2 * swings[net]
        if device.gate in swings:
            charge += data.gate(device) * swings[device.gate]
    return charge


def half_energy(netlist, data, side, pin, half, vdd):
    """Energy in pJ that the supply gives the cell's own capacitance in one half of a run, and the nets that rise.

    The estimate is VDD times the charge of every net that rises in that half (the output less its load,
    and internal nets), each over its own swing. Nets that fall draw nothing from the supply, and
    short-circuit current is not counted."""
    before, after = run_levels(netlist, data, side, pin, vdd)[half]
    swings = rising_nets(before, after, {POWER, GROUND, pin, *side})
    return vdd * supply_charge(netlist, data, swings, after, vdd) * JOULES_TO_PJ, swings


def arc_energy(netlist, data, timing, vdd):
    """Estimated rise plus fall energy in pJ of one timing arc of the results, each edge in its chosen side state.

    Switch-level levels of the netlist before and after each edge give the nets that rise: the output and
    any internal net that the side state connects to it or to a rail, a threshold short of the rail where
    only the other device type conducts. The supply charges each of them over its own swing through its
    coupling capacitors, its junctions and gate edges, the channels of the conducting devices on it and
    the gates it drives. The estimate is VDD times that charge. The load and short-circuit current are
    not counted."""
    total = 0.0
    for edge in ("rise", "fall"):
        side = timing["chosen"][edge]
        if side is None:
            raise CrosscheckError(f"{timing['input']} to {timing['output']}: no side state chosen for the {edge}")
        group = arcs.Group(timing["output"], timing["input"], timing["sense"], timing["states"])
        energy, _ = half_energy(netlist, data, side, timing["input"], edge_half(group, edge), vdd)
        total += energy
    return total


# Repeat a leakage state in a plain deck

def leakage_deck(netlist_path, cell, ports, corner, library, state):
    lines = [
        f"* {cell} leakage cross-check, {corner.name}",
        f".lib {library} {corner.model_section}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist_path).resolve()}",
        "",
        f"XCELL {' '.join('0' if port == GROUND else port for port in ports)} {cell}",
        f"{SUPPLY} {POWER} 0 DC {corner.vdd:g}",
    ]
    lines += [f"v_{pin.lower()} {pin} 0 DC {corner.vdd * level:g}" for pin, level in state.items()]
    lines += ["", ".control", "op", f"print i({SUPPLY})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(netlist_path, cell, corner, state, folder):
    """Leakage power in pW of one input state from a plain operating point."""
    ports = netlist_ports(netlist_path, cell)
    library = truth.kit_file(None, truth.MODEL_LIBRARY)
    text = leakage_deck(netlist_path, cell, ports, corner, library, state)
    try:
        values = log_values(truth.run_ngspice(text, folder))
    except truth.TruthError as error:
        raise CrosscheckError(f"leakage of {cell}: {error}") from error
    key = f"i({SUPPLY})"
    if key not in values:
        raise CrosscheckError(f"leakage of {cell}: no supply current in the log in {folder}")
    return -corner.vdd * values[key] * WATTS_TO_PW


# Compare figures

def ratio(measured, estimate):
    if not (math.isfinite(measured) and math.isfinite(estimate)) or estimate == 0:
        raise CrosscheckError(f"cannot compare {measured!r} with {estimate!r}")
    value = measured / estimate
    if value <= 0:
        raise CrosscheckError(f"{measured:g} and {estimate:g} differ in sign")
    return value


def within_factor(measured, estimate, factor):
    """True when measured is within factor of estimate, either way."""
    value = ratio(measured, estimate)
    return 1 / factor <= value <= factor


def within_fraction(measured, reference, fraction):
    """True when measured is within a fraction of reference, either way."""
    return abs(ratio(measured, reference) - 1) <= fraction
