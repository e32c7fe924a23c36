# Mutant survivors and command-line repairs

import networkx as nx
import pytest

from udal import cli, euler, expression, network
from conftest import CASES


def test_one_break_search_returns_one_break():
    tree = expression.parse("A&(B|C)&D")
    n = network.n_network(tree, "Y")
    p = network.p_network(n)
    found = euler.trails(n, p, max_breaks=1)
    print(f"A&(B|C)&D: {len(found)} orders, breaks {sorted({order.breaks for order in found})}")
    assert found
    assert {order.breaks for order in found} == {1}


def test_decompose_keeps_parallel_branches_in_device_order():
    graph = nx.MultiGraph()
    for index, (upper, lower, gate) in enumerate([("Y", "m", "A"), ("Y", "VSS", "C"), ("m", "VSS", "B")]):
        graph.add_edge(upper, lower, gate=gate, index=index, upper=upper, lower=lower)
    built = network.Network(kind="n", graph=graph, top="Y", bottom="VSS", supply="VSS", output="Y")
    tree = network.decompose(built)
    print(f"device by device: {tree}")
    assert str(tree) == str(expression.parse("A&B|C"))


def test_show_reports_a_refused_cell(root, capsys):
    status = cli.main(["--table", str(CASES / "mirror_not_self_dual.toml"), "show", "bad_mirror"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0
    assert "conduction check fails" in error
    assert "not self-dual" in error


def test_build_writes_nothing_when_one_cell_is_refused(tmp_path, capsys):
    table = tmp_path / "table.toml"
    good = (CASES.parent.parent / "cells" / "table.toml").read_text()
    first_good = good[good.index("[[cell]]"):good.index("# Half adder")]
    bad = (CASES / "mirror_not_self_dual.toml").read_text()
    table.write_text(bad.replace("[[cell]]", first_good + "\n[[cell]]", 1))
    build = tmp_path / "build"
    status = cli.main(["--table", str(table), "--build", str(build), "build", "--jobs", "1"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0 and "conduction check fails" in error
    written = [path for path in build.rglob("*") if path.is_file()] if build.exists() else []
    assert written == []
