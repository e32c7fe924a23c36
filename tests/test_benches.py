# ud_tffr_1 benches on its netlist, and its idle energy against a hand estimate

from dataclasses import dataclass

import pytest

from conftest import ROOT
from udal import truth
from udal.characterise import corners, crosscheck

CELL = "ud_tffr_1"
PORTS = ["Q", "CLK", "T", "RESET_B", "VDD", "VSS"]
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
BENCHES = ROOT / "benches"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = corners.load_corners(ROOT / corners.LIMITS)

CLOCK = "CLK"
IDLE_SIDE = {"T": 0, "RESET_B": 1}
TOGGLE_SAMPLES = 40
FACTOR = 1.5
PAST_FACTOR = 1.51
JOULES_TO_FJ = 1e15


@dataclass
class ClockGate:
    name: str
    model: str
    width: float
    length: float
    channel: bool
    capacitance: float


@dataclass
class Estimate:
    energy_fj: float
    gates: list
    wiring: float
    rising: dict


def idle_cycle(netlist, data, vdd, state):
    """Switch-level levels with CLK low, high and low again, after a first cycle has settled the floating nets."""
    levels = crosscheck.net_levels(netlist, {**IDLE_SIDE, CLOCK: 0}, data, vdd, {"Q": state * vdd})
    history = [levels]
    for clock in (1, 0, 1, 0):
        levels = crosscheck.net_levels(netlist, {**IDLE_SIDE, CLOCK: clock}, data, vdd, levels)
        history.append(levels)
    return history[2:]


def channel_forms(device, high, low, vdd):
    """An NMOS inverts only with a diffusion below half supply while CLK is high, a PMOS with one above it while CLK is low."""
    if device.model == crosscheck.NMOS:
        found = [high.get(device.drain), high.get(device.source)]
        return any(level is None or level < vdd / 2 for level in found)
    found = [low.get(device.drain), low.get(device.source)]
    return any(level is None or level > vdd / 2 for level in found)


def idle_estimate(netlist, data, vdd, state):
    """Energy per idle clock cycle, T low and Q at state: the CLK pin charge and the cell's own rising nets, times VDD.

    Each device that CLK drives adds its two gate overlaps, and its channel where one can form. Coupling
    capacitors on CLK count as grounded. Internal nets that rise in either half of the cycle add what
    crosscheck.supply_charge gives them."""
    low, high, after = idle_cycle(netlist, data, vdd, state)
    gates = []
    for device in netlist.devices:
        if device.gate != CLOCK:
            continue
        channel = channel_forms(device, high, low, vdd)
        capacitance = 2 * data.overlap[device.model] * device.width
        if channel:
            capacitance += data.channel[device.model] * device.width * device.length
        gates.append(ClockGate(device.name, device.model, device.width, device.length, channel, capacitance))
    wiring = sum(value for first, second, value in netlist.couplings if CLOCK in (first, second) and first != second)
    charge = (sum(gate.capacitance for gate in gates) + wiring) * vdd

    # Add the internal nets that rise with either clock edge
    rising = {}
    for before, now in ((low, high), (high, after)):
        swings = crosscheck.rising_nets(before, now, {crosscheck.POWER, crosscheck.GROUND, CLOCK, *IDLE_SIDE})
        charge += crosscheck.supply_charge(netlist, data, swings, now, vdd)
        rising.update(swings)
    return Estimate(vdd * charge * JOULES_TO_FJ, gates, wiring, rising)


def bench_values(deck, netlist_path, corner, folder):
    """Run a bench deck as signoff would, with models, temperature, the cell and the kit's cells around it."""
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join([
        f"* {deck.stem} at {corner.name}",
        f".lib {truth.kit_file(None, truth.MODEL_LIBRARY)} {corner.model_section}",
        f".temp {corner.temp:g}",
        f".include {netlist_path}",
        f".include {truth.kit_file(None, KIT_NETLIST)}",
        *body,
        f".param vdd={corner.vdd:g}",
        ".end",
    ]) + "\n"
    return crosscheck.log_values(truth.run_ngspice(text, folder))


@pytest.fixture(scope="module")
def netlist_path():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make models before the tests")
    print(f"extracted netlist {EXTRACTED.relative_to(ROOT)}")
    return EXTRACTED


@pytest.fixture(scope="module")
def netlist(netlist_path):
    found = crosscheck.read_netlist(netlist_path, CELL)
    assert found.ports == PORTS, f"{netlist_path} lists the ports {found.ports}, the benches expect {PORTS}"
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_toggle_sequence(corner, netlist, netlist_path, tmp_path):
    values = bench_values(BENCHES / "tffr_toggle.sp", netlist_path, corner, tmp_path)
    print(f"{corner.name}: {values.get('samples')} samples, {values.get('wrong_samples')} wrong")
    assert values["samples"] == TOGGLE_SAMPLES
    assert values["wrong_samples"] == 0


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_idle_energy_against_switched_capacitance(corner, netlist, netlist_path, tmp_path):
    data = crosscheck.device_data(netlist, corner, tmp_path / "devices")
    for model in (crosscheck.NMOS, crosscheck.PMOS):
        print(f"{model}: overlap {data.overlap[model] * 1e9:.3f} fF/um, channel {data.channel[model] * 1e3:.2f} fF/um2")
    values = bench_values(BENCHES / "tffr_idle.sp", netlist_path, corner, tmp_path / "bench")
    assert values["wrong_states"] == 0, "a Q left its level during an idle window"

    for state in (0, 1):
        estimate = idle_estimate(netlist, data, corner.vdd, state)
        measured = values[f"idle_energy_q{state}_fj"]
        for gate in estimate.gates:
            print(f"  {gate.name} {gate.model} W {gate.width * 1e6:.2f} um L {gate.length * 1e6:.2f} um, "
                  f"{'channel and overlap' if gate.channel else 'overlap only'}: {gate.capacitance * 1e15:.3f} fF")
        print(f"{corner.name} Q={state}: CLK wiring {estimate.wiring * 1e15:.3f} fF, rising nets {estimate.rising}, "
              f"estimate {estimate.energy_fj:.3f} fJ, bench {measured:.3f} fJ, ratio {measured / estimate.energy_fj:.3f}")
        assert estimate.gates, "no device has its gate on CLK"
        assert crosscheck.within_factor(measured, estimate.energy_fj, FACTOR)

        # Put a figure just past the factor either way; the comparison must refuse each
        for scale in (PAST_FACTOR, 1 / PAST_FACTOR):
            print(f"  {estimate.energy_fj * scale:.3f} fJ against {estimate.energy_fj:.3f} fJ: ratio {scale:.4f}")
            assert not crosscheck.within_factor(estimate.energy_fj * scale, estimate.energy_fj, FACTOR)
