# ----------------------------------------------------------------------
# arcs.py  Timing arcs and side states from Liberty functions
# ----------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

import numpy as np

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


# ---- function strings --------------------------------------------------

def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol in "!'&*|+^()":
            tokens.append(("op", symbol))
        elif symbol.strip():
            raise FunctionError(f"unexpected character {symbol!r} in {text!r}")
        position = match.end()
    return tokens


class _Parser:
    """Liberty Boolean syntax: ! and postfix ', & * or juxtaposition, ^, | +."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.disjunction()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return node

    def disjunction(self):
        node = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.conjunction()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.conjunction())
        return node

    def conjunction(self):
        node = self.unary()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
                node = ("and", node, self.unary())
            elif token is not None and (token[0] in ("name", "const") or token in (("op", "!"), ("op", "("))):
                node = ("and", node, self.unary())
            else:
                return node

    def unary(self):
        token = self.take()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        if token == ("op", "!"):
            node = ("not", self.unary())
        elif token == ("op", "("):
            node = self.disjunction()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
        elif token[0] == "name":
            node = ("pin", token[1])
        elif token[0] == "const":
            node = ("const", token[1])
        else:
            raise FunctionError(f"unexpected {token[1]!r} in {self.text!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        if node[1] not in state:
            raise FunctionError(f"pin {node[1]} has no value")
        return bool(state[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], state)
    left, right = _evaluate(node[1], state), _evaluate(node[2], state)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def _pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(_pins(child) for child in node[1:]))


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = _pins(self.tree)

    def __call__(self, state):
        return _evaluate(self.tree, state)


# ---- combinational arcs ------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell: str
    output: str
    related: str
    sense: str
    side: tuple

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        states = "".join(str(int(level)) for _, level in self.side)
        return f"{self.related}-{self.output}" + (f"-{states}" if states else "")


def combinational_arcs(cell, output, function_text, inputs):
    """Every side state in which the output follows one input, with its sense."""
    function = Function(function_text)
    unknown = function.pins - set(inputs)
    if unknown:
        raise FunctionError(f"{cell} {output}: function names pins {sorted(unknown)} that are not inputs")
    arcs = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for levels in itertools.product((False, True), repeat=len(others)):
            side = tuple(zip(others, levels))
            state = dict(side)
            low = function({**state, related: False})
            high = function({**state, related: True})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            arcs.append(Arc(cell, output, related, sense, side))
    return arcs


def worst_tables(tables):
    """Entry by entry the greatest of several tables of one shape."""
    if not tables:
        raise ValueError("no tables to merge")
    stack = np.array([np.asarray(table, dtype=float) for table in tables])
    if stack.ndim != 3:
        raise ValueError("tables differ in shape")
    if not np.all(np.isfinite(stack)):
        raise ValueError("a table holds NaN")
    return stack.max(axis=0)
