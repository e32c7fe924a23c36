# Pull-down expression parser

import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[&|()!]))")


class ExpressionError(Exception):
    pass


@dataclass(frozen=True)
class Literal:
    name: str
    inverted: bool = False

    def __str__(self):
        return ("!" if self.inverted else "") + self.name


@dataclass(frozen=True)
class Series:
    parts: tuple

    def __str__(self):
        return "&".join(wrap(part, Parallel) for part in self.parts)


@dataclass(frozen=True)
class Parallel:
    parts: tuple

    def __str__(self):
        return "|".join(str(part) for part in self.parts)


def wrap(node, kind):
    text = str(node)
    return f"({text})" if isinstance(node, kind) else text


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            column = position + len(text[position:]) - len(text[position:].lstrip())
            raise ExpressionError(f"unexpected character {text[column]!r} at column {column + 1} of '{text}'")
        kind = "name" if match.group("name") else "op"
        start = match.start(kind)
        tokens.append((kind, match.group(kind), start))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def fail(self, message, token=None):
        token = token or self.peek()
        column = token[2] + 1 if token else len(self.text) + 1
        raise ExpressionError(f"{message} at column {column} of '{self.text}'")

    def take(self, value=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end" if value is None else f"expected '{value}'")
        if value is not None and token[1] != value:
            self.fail(f"expected '{value}', found '{token[1]}'")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        node = self.parallel()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()[1]}'")
        return node

    def parallel(self):
        parts = [self.series()]
        while self.peek() and self.peek()[1] == "|":
            self.take("|")
            parts.append(self.series())
        return flatten(Parallel, parts)

    def series(self):
        parts = [self.factor()]
        while self.peek() and self.peek()[1] == "&":
            self.take("&")
            parts.append(self.factor())
        return flatten(Series, parts)

    def factor(self):
        token = self.peek()
        if token is None:
            self.fail("expression ends where a name or '(' is expected")
        if token[1] == "(":
            self.take("(")
            node = self.parallel()
            self.take(")")
            return node
        if token[1] == "!":
            self.take("!")
            name = self.take()
            if name[0] != "name":
                self.fail("'!' must be followed by a name", name)
            return Literal(name[1], True)
        if token[0] == "name":
            self.take()
            return Literal(token[1])
        self.fail(f"unexpected '{token[1]}'")


def flatten(kind, parts):
    if len(parts) == 1:
        return parts[0]
    flat = []
    for part in parts:
        flat.extend(part.parts if isinstance(part, kind) else [part])
    return kind(tuple(flat))


def parse(text, known=None, made=()):
    """Parse a pull-down expression; known lists the nets it may name."""
    node = Parser(text).parse()
    for literal in literals(node):
        if known is not None and literal.name not in known:
            raise ExpressionError(f"unknown net '{literal.name}' in '{text}'")
        if literal.inverted and literal.name not in made:
            raise ExpressionError(f"'!{literal.name}' inverts a net the cell does not make, in '{text}'")
    return node


def literals(node):
    if isinstance(node, Literal):
        return [node]
    found = []
    for part in node.parts:
        found.extend(literals(part))
    return found


def evaluate(node, values):
    if isinstance(node, Literal):
        value = bool(values[node.name])
        return not value if node.inverted else value
    if isinstance(node, Series):
        return all(evaluate(part, values) for part in node.parts)
    return any(evaluate(part, values) for part in node.parts)


def parse_function(text, known):
    """Parse a stated Boolean function: the pull-down grammar with '!' on any name or group."""
    return FunctionParser(text, known).parse()


class FunctionParser(Parser):
    def __init__(self, text, known):
        super().__init__(text)
        self.known = known

    def factor(self):
        token = self.peek()
        if token is not None and token[1] == "!":
            self.take("!")
            return Inverted(self.factor())
        node = super().factor()
        if isinstance(node, Literal) and node.name not in self.known:
            raise ExpressionError(f"unknown net '{node.name}' in '{self.text}'")
        return node


@dataclass(frozen=True)
class Inverted:
    part: object

    def __str__(self):
        return f"!({self.part})"


@dataclass(frozen=True)
class Constant:
    """A function that is always 0 or always 1, as a tie cell's."""
    value: int

    def __str__(self):
        return str(self.value)


def evaluate_function(node, values):
    if isinstance(node, Constant):
        return bool(node.value)
    if isinstance(node, Inverted):
        return not evaluate_function(node.part, values)
    if isinstance(node, Literal):
        return evaluate(node, values)
    if isinstance(node, Series):
        return all(evaluate_function(part, values) for part in node.parts)
    return any(evaluate_function(part, values) for part in node.parts)


def function_names(node):
    if isinstance(node, Constant):
        return set()
    if isinstance(node, Inverted):
        return function_names(node.part)
    if isinstance(node, Literal):
        return {node.name}
    names = set()
    for part in node.parts:
        names |= function_names(part)
    return names


def render(node, symbols, top=True):
    """A stated function as text, with symbols giving the NOT, AND and OR operators; inner groups in parentheses."""
    negate, conjoin, disjoin = symbols
    if isinstance(node, Constant):
        return str(node.value)
    if isinstance(node, Literal):
        return (negate if node.inverted else "") + node.name
    if isinstance(node, Inverted):
        if isinstance(node.part, Literal) and not node.part.inverted:
            return f"{negate}{node.part.name}"
        return f"{negate}({render(node.part, symbols)})"
    if isinstance(node, Series):
        operator = conjoin
    elif isinstance(node, Parallel):
        operator = disjoin
    else:
        raise ExpressionError(f"no text for function node {node!r}")
    text = operator.join(render(part, symbols, top=False) for part in node.parts)
    return text if top else f"({text})"
