# Exhaustive conduction check

import itertools
from collections import Counter
from dataclasses import dataclass, field

import networkx as nx

from .expression import evaluate_function


class ConductionError(Exception):
    pass


@dataclass
class Result:
    stage: str
    vectors: int = 0
    failures: list = field(default_factory=list)
    devices_n: int = 0
    devices_p: int = 0

    @property
    def passed(self):
        return not self.failures


def gate_on(gate, values, kind):
    """A device conducts when its gate is 1 (N) or 0 (P)."""
    name = gate.lstrip("!")
    level = bool(values[name])
    if gate.startswith("!"):
        level = not level
    return level if kind == "n" else not level


def conducts(network, values):
    """True when the network joins its two ends for these input values."""
    graph = nx.Graph()
    graph.add_nodes_from(network.graph.nodes())
    for u, v, data in network.graph.edges(data=True):
        if gate_on(data["gate"], values, network.kind):
            graph.add_edge(u, v)
    return nx.has_path(graph, network.top, network.bottom)


def describe(values, names):
    return " ".join(f"{name}={int(values[name])}" for name in names)


def check_stage(name, n, p, inputs, function=None, mirror=False):
    """Walk every input vector: exactly one of N and P must conduct."""
    result = Result(stage=name, devices_n=n.graph.number_of_edges(), devices_p=p.graph.number_of_edges())
    self_dual = True
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        n_on = conducts(n, values)
        p_on = conducts(p, values)
        result.vectors += 1
        if n_on and p_on:
            result.failures.append(f"vector {describe(values, inputs)}: both networks conduct")
        elif not n_on and not p_on:
            result.failures.append(f"vector {describe(values, inputs)}: neither network conducts")
        elif function is not None and evaluate_function(function, values) != p_on:
            result.failures.append(f"vector {describe(values, inputs)}: output {int(p_on)} "
                                   f"differs from the stated function")
        complement = {key: 1 - value for key, value in values.items()}
        if n_on == conducts(n, complement):
            self_dual = False
    if mirror and not self_dual:
        result.failures.append("mirror stage: its function is not self-dual, so a mirror P network is wrong")
    return result


def check_clocked(name, n, p, inputs, enable, enable_b):
    """Walk the inputs and the enable: exactly one network conducts when enabled, neither when disabled.

    enable_b is taken as the complement of enable, as the stage declares the two a pair."""
    result = Result(stage=name, devices_n=n.graph.number_of_edges(), devices_p=p.graph.number_of_edges())
    names = inputs + [enable]
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        values[enable_b] = 1 - values[enable]
        n_on = conducts(n, values)
        p_on = conducts(p, values)
        result.vectors += 1
        if values[enable] and n_on == p_on:
            state = "both networks conduct" if n_on else "neither network conducts"
            result.failures.append(f"vector {describe(values, names)}: enabled and {state}")
        elif not values[enable] and (n_on or p_on):
            result.failures.append(f"vector {describe(values, names)}: disabled and the "
                                   f"{'N' if n_on else 'P'} network conducts")
    return result


def check_transmission(name, n, p, enable, enable_b):
    """The two devices of a transmission stage are on or off together."""
    result = Result(stage=name, devices_n=n.graph.number_of_edges(), devices_p=p.graph.number_of_edges())
    if result.devices_n != 1 or result.devices_p != 1:
        result.failures.append(f"{result.devices_n} N and {result.devices_p} P devices, a transmission stage "
                               f"holds exactly one of each")
        return result
    for level in (0, 1):
        values = {enable: level, enable_b: 1 - level}
        n_on = conducts(n, values)
        p_on = conducts(p, values)
        result.vectors += 1
        if n_on != p_on:
            result.failures.append(f"vector {describe(values, [enable])}: the N device is "
                                   f"{'on' if n_on else 'off'} and the P device {'on' if p_on else 'off'}")
    return result


def check_cell(stages, inputs, outputs, functions):
    """Walk every input vector of the cell through its stages in order against the stated functions."""
    result = Result(stage="cell")
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        result.vectors += 1
        for stage in stages:
            n_on = conducts(stage.n, values)
            p_on = conducts(stage.p, values)
            if n_on == p_on:
                state = "both networks conduct" if n_on else "neither network conducts"
                result.failures.append(f"vector {describe(values, inputs)}: stage {stage.output}: {state}")
                break
            values[stage.output] = int(p_on)
        else:
            for output in outputs:
                expected = evaluate_function(functions[output], values)
                if bool(values[output]) != expected:
                    result.failures.append(f"vector {describe(values, inputs)}: output {output} is "
                                           f"{values[output]}, the stated function gives {int(expected)}")
    return result


def check_devices(n, p, inputs, single_stage, pairs=None):
    """Device count of the built graphs: one per distinct input, or one per literal.

    A P gate that is the second half of a pair counts as its N gate."""
    failures = []
    pairs = pairs or {}
    first_half = {second: first for first, second in pairs.items()}
    literals = Counter(gate.lstrip("!") for gate in n.gates())
    for network in (n, p):
        gates = Counter(first_half.get(gate, gate).lstrip("!") if network is p else gate.lstrip("!")
                        for gate in network.gates())
        if single_stage:
            for name in inputs:
                if gates[name] != 1:
                    failures.append(f"{network.kind.upper()} network holds {gates[name]} devices on {name}, "
                                    f"a single-stage cell holds exactly one")
            extra = sorted(set(gates) - set(inputs))
            if extra:
                failures.append(f"{network.kind.upper()} network holds devices on {', '.join(extra)}, "
                                f"which are not inputs")
        elif gates != literals:
            failures.append(f"{network.kind.upper()} network holds {sum(gates.values())} devices "
                            f"for {sum(literals.values())} literals")
    if single_stage and n.graph.number_of_edges() + p.graph.number_of_edges() != 2 * len(inputs):
        failures.append(f"{n.graph.number_of_edges() + p.graph.number_of_edges()} transistors for "
                        f"{len(inputs)} inputs, expected {2 * len(inputs)}")
    return failures
