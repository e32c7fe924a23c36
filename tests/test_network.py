# Networks and conduction of the worked gate

import tomllib

from udal import conduction, expression, network

INPUTS = ["A1", "A2", "B1", "C1", "C2"]


def case_network(path, output="Y"):
    data = tomllib.loads(path.read_text())
    devices = [tuple(device) for device in data["devices"]]
    return network.from_devices("p", devices, data["top"], data["bottom"], "VDD", output)


def parallel_pairs(net):
    """Gate pairs that share both nets."""
    pairs = set()
    devices = net.devices()
    for a in devices:
        for b in devices:
            if a[2] < b[2] and {a[0], a[1]} == {b[0], b[1]}:
                pairs.add((a[2], b[2]))
    return pairs


def series_pairs(net):
    """Gate pairs that meet at an inner net of degree two."""
    pairs = set()
    for node in net.graph.nodes():
        if node in (net.top, net.bottom) or net.graph.degree(node) != 2:
            continue
        gates = sorted(data["gate"] for _, _, data in net.graph.edges(node, data=True))
        pairs.add(tuple(gates))
    return pairs


def test_worked_gate_graph_sizes(a2oa21oi):
    stage = a2oa21oi.stages[0]
    print("N", network.counts(stage.n), "P", network.counts(stage.p))
    assert network.counts(stage.n) == (4, 5)
    assert network.counts(stage.p) == (4, 5)


def test_dual_holds_c_in_series_and_a_in_parallel(a2oa21oi):
    p = a2oa21oi.stages[0].p
    print("P network", network.decompose(p))
    assert ("C1", "C2") in series_pairs(p)
    assert ("A1", "A2") in parallel_pairs(p)
    assert ("C1", "C2") not in parallel_pairs(p)


def test_dual_of_dual_is_the_n_network(a2oa21oi):
    stage = a2oa21oi.stages[0]
    again = network.dual_tree(network.decompose(stage.p))
    assert str(again) == str(network.decompose(stage.n))


def test_conduction_passes_every_vector(a2oa21oi):
    stage = a2oa21oi.stages[0]
    function = a2oa21oi.functions["Y"]
    result = conduction.check_stage("Y", stage.n, stage.p, INPUTS, function)
    print(result.vectors, "vectors", result.failures)
    assert result.vectors == 32
    assert result.passed


def test_conduction_fails_on_a_series_pair(a2oa21oi):
    n = a2oa21oi.stages[0].n
    good = case_network(pytest_cases() / "a2oa21oi_dual_p.toml")
    bad = case_network(pytest_cases() / "a2oa21oi_series_p.toml")
    assert conduction.check_stage("Y", n, good, INPUTS).passed
    result = conduction.check_stage("Y", n, bad, INPUTS)
    print(result.failures)
    assert not result.passed
    assert any(failure.startswith("vector A1=") and "neither network conducts" in failure
               for failure in result.failures)


def test_device_count_refuses_a_repeated_input():
    tree = expression.parse("A&B | A&C", known={"A", "B", "C"})
    n = network.n_network(tree, "Y")
    p = network.p_network(n)
    failures = conduction.check_devices(n, p, ["A", "B", "C"], single_stage=True)
    print(failures)
    assert any("holds 2 devices on A" in failure for failure in failures)
    assert any("8 transistors for 3 inputs" in failure for failure in failures)


def test_device_count_accepts_one_device_per_input(a2oa21oi):
    stage = a2oa21oi.stages[0]
    assert conduction.check_devices(stage.n, stage.p, INPUTS, single_stage=True) == []


def test_mirror_refused_for_a_function_that_is_not_self_dual():
    tree = expression.parse("A&B", known={"A", "B"})
    n = network.n_network(tree, "Y")
    p = network.mirror_network(n)
    result = conduction.check_stage("Y", n, p, ["A", "B"], mirror=True)
    print(result.failures)
    assert not result.passed


def pytest_cases():
    from conftest import CASES

    return CASES
