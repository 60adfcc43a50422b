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

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"


@dataclass(frozen=True)
class Arc:
    cell: str
    output: str
    related: str
    sense: str
    side: tuple
    timing_type: str = COMBINATIONAL
    held: tuple = ()           # pins set for the run but left out of `when`
    output_rising: bool = None  # three-state arcs: the output's own direction

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        states = "".join(str(int(level)) for _, level in self.side)
        kind = {ENABLE: "-enable", DISABLE: "-disable"}.get(self.timing_type, "")
        return f"{self.related}-{self.output}{kind}" + (f"-{states}" if states else "")

    @property
    def levels(self):
        return self.held + self.side

    @property
    def grid_key(self):
        """Frozen grid of the arc: one per pin pair, and one per timing type for three-state arcs."""
        key = (self.cell, self.related, self.output)
        return key if self.timing_type == COMBINATIONAL else key + (self.timing_type,)


def combinational_arcs(cell, output, function_text, inputs, held=()):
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
            arcs.append(Arc(cell, output, related, sense, side, held=tuple(held)))
    return arcs


# ---- three-state arcs --------------------------------------------------

def three_state_arcs(cell, output, function_text, three_state_text, inputs):
    """Data arcs with the driver on, and enable and disable arcs for each data state.

    The data arcs hold the enable pin at its enabling level and carry no
    `when` for it. An enable arc's output leaves Z toward the function's
    value; a disable arc's output leaves that value toward Z.
    """
    function = Function(function_text)
    three_state = Function(three_state_text)
    unknown = (function.pins | three_state.pins) - set(inputs)
    if unknown:
        raise FunctionError(f"{cell} {output}: functions name pins {sorted(unknown)} that are not inputs")
    if len(three_state.pins) != 1 or three_state.pins & function.pins:
        raise FunctionError(f"{cell} {output}: three_state {three_state_text!r} must name one pin "
                            f"that the function does not")
    (enable_pin,) = three_state.pins
    if three_state({enable_pin: False}) == three_state({enable_pin: True}):
        raise FunctionError(f"{cell} {output}: three_state {three_state_text!r} does not follow {enable_pin}")
    enabling = not three_state({enable_pin: True})
    data = [pin for pin in inputs if pin != enable_pin]

    found = combinational_arcs(cell, output, function_text, data, held=((enable_pin, enabling),))
    enable_sense = "positive_unate" if enabling else "negative_unate"
    disable_sense = "negative_unate" if enabling else "positive_unate"
    for levels in itertools.product((False, True), repeat=len(data)):
        side = tuple(zip(data, levels))
        value = function(dict(side))
        found.append(Arc(cell, output, enable_pin, enable_sense, side, ENABLE, output_rising=value))
        found.append(Arc(cell, output, enable_pin, disable_sense, side, DISABLE, output_rising=not value))
    return found


# ---- clock arcs ----------------------------------------------------------

@dataclass(frozen=True)
class ClockArc:
    """Clock to output through one data input, with the select inputs that pick it.

    The data input moves to Q's new level before the measured clock edge;
    every other data input stays at Q's old level.
    """
    cell: str
    output: str
    related: str
    data: str
    side: tuple                # select inputs' levels
    others: tuple = ()         # data inputs not selected
    timing_type: str = RISING_EDGE
    sense: str = "non_unate"

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        return f"{self.related}-{self.output}-{self.data}"

    @property
    def grid_key(self):
        return (self.cell, self.related, self.output, self.timing_type)

    def levels_for(self, rising):
        """Held inputs for an edge to Q's new level rising or falling."""
        return self.side + tuple((pin, not rising) for pin in self.others)


def clock_arcs(cell, output, clock, next_state_text, inputs):
    """One clock arc per data input of next_state and select state that passes it on.

    A select input is one that next_state follows with both senses in
    different states; a data input is followed with positive sense only.
    """
    function = Function(next_state_text)
    data_inputs = [pin for pin in inputs if pin != clock]
    unknown = function.pins - set(data_inputs)
    if unknown:
        raise FunctionError(f"{cell}: next_state names pins {sorted(unknown)} that are not data inputs")
    senses = {pin: set() for pin in data_inputs}
    for arc in combinational_arcs(cell, output, next_state_text, data_inputs):
        senses[arc.related].add(arc.sense)
    selects = [pin for pin in data_inputs if len(senses[pin]) > 1]
    datas = [pin for pin in data_inputs if senses[pin] == {"positive_unate"}]
    if not datas:
        raise FunctionError(f"{cell}: next_state {next_state_text!r} follows no data input")

    found = []
    for pin in datas:
        others = [other for other in datas if other != pin]
        for levels in itertools.product((False, True), repeat=len(selects)):
            state = dict(zip(selects, levels))
            follows = all(
                function({**state, **dict(zip(others, other_levels)), pin: True})
                and not function({**state, **dict(zip(others, other_levels)), pin: False})
                for other_levels in itertools.product((False, True), repeat=len(others))
            )
            if follows:
                found.append(ClockArc(cell, output, clock, pin, tuple(state.items()), tuple(others)))
    return found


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
