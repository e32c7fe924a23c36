# Bad inputs stop the build with a clear message and no output

import pytest

from udal import cli, expression

CASES = ["garbled_expression", "unknown_net", "empty_expression", "mirror_not_self_dual"]
MESSAGES = {
    "garbled_expression": "unexpected '&' at column 4",
    "unknown_net": "unknown net 'D1'",
    "empty_expression": "empty expression",
    "mirror_not_self_dual": "its function is not self-dual",
}


@pytest.mark.parametrize("case", CASES)
def test_bad_table_fails_without_output(case, tmp_path, capsys, root):
    build = tmp_path / "build"
    status = cli.main(["--table", str(root / "tests" / "cases" / f"{case}.toml"), "--build", str(build),
                       "build", "--jobs", "1"])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert MESSAGES[case] in message
    assert not build.exists() or not any(build.rglob("*"))


def test_wrong_kit_fails_without_output(tmp_path, capsys, root):
    build = tmp_path / "build"
    status = cli.main(["--kit", "nokit", "--build", str(build), "build", "--jobs", "1"])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert "nokit" in message
    assert not build.exists()


@pytest.mark.parametrize("text", ["A&(B", "A||B", "A B", "(A)&", "A&B)", "A$B"])
def test_parser_names_the_fault(text):
    with pytest.raises(expression.ExpressionError, match="column|end"):
        expression.parse(text, known={"A", "B"})


def test_parser_keeps_precedence():
    tree = expression.parse("A1&A2 | B1&(C1|C2)", known={"A1", "A2", "B1", "C1", "C2"})
    assert str(tree) == "A1&A2|B1&(C1|C2)"


def test_missing_kit_file_fails_without_output(tmp_path, capsys, monkeypatch, kit):
    from test_kit import fake_kit
    from udal import kit as kit_module

    fake_kit(tmp_path, kit, skip=(kit_module.TECH_LEF,))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), "build", "--jobs", "1"])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert "kit file missing" in message and "sg13g2_tech.lef" in message
    assert not build.exists()


def test_show_prints_one_value_per_line(capsys):
    status = cli.main(["show", "ud_a2oa21oi_1"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    values = dict(line.split(" = ", 1) for line in lines)
    assert status == 0
    assert values["stage0.n_vertices"] == "4" and values["stage0.n_arcs"] == "5"
    assert values["stage0.p_vertices"] == "4" and values["stage0.p_arcs"] == "5"
    assert values["stage0.transistors"] == "10"
    assert values["stage0.conduction"] == "pass"
    assert len(values["stage0.gate_order"].split()) == 5
