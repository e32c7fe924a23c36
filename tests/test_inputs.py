# Bad inputs stop the build with a clear message and no output

import pytest

from udal import cli, expression

CASES = ["garbled_expression", "unknown_net", "empty_expression"]
MESSAGES = {
    "garbled_expression": "unexpected '&' at column 4",
    "unknown_net": "unknown net 'D1'",
    "empty_expression": "empty expression",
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
