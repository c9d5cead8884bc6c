# ----------------------------------------------------------------------------
# logic.py   cell functions, timing groups and side states
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field

from .. import library


class CharError(Exception):
    pass


# ---- expressions ------------------------------------------------------------
# Verilog precedence: ! and ~ bind tightest, then &, ^ and |.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&^|()])|(\S))")


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, symbol, other = match.groups()
        if other is not None:
            raise CharError(f"function {text!r}: unexpected {other!r}")
        tokens.append(name or symbol)
    return tokens


class Expression:

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CharError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.names = sorted(self._names(self.tree))

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CharError(f"function {self.text!r}: ends too early")
        self.position += 1
        return token

    def _binary(self, symbol, lower):
        node = lower()
        while self._peek() == symbol:
            self._take()
            node = (symbol, node, lower())
        return node

    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._unary)

    def _unary(self):
        token = self._take()
        if token in ("!", "~"):
            return ("!", self._unary())
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CharError(f"function {self.text!r}: missing ')'")
            return node
        if token in "&^|)":
            raise CharError(f"function {self.text!r}: unexpected {token!r}")
        return token

    def _names(self, node):
        if isinstance(node, str):
            return {node}
        return set().union(*(self._names(child) for child in node[1:]))

    def value(self, inputs):
        return self._value(self.tree, inputs)

    def _value(self, node, inputs):
        if isinstance(node, str):
            return bool(inputs[node])
        if node[0] == "!":
            return not self._value(node[1], inputs)
        left, right = self._value(node[1], inputs), self._value(node[2], inputs)
        return {"&": left and right, "|": left or right, "^": left != right}[node[0]]

    def liberty(self):
        return self._text(self.tree)

    def _text(self, node):
        if isinstance(node, str):
            return node
        if node[0] == "!":
            return "!" + self._text(node[1])
        return f"({self._text(node[1])}{node[0]}{self._text(node[2])})"


# ---- cells ------------------------------------------------------------------

@dataclass
class Group:
    pin: str
    output: str
    sense: str                      # "positive_unate" or "negative_unate"
    states: list                    # side states, each a dict of input -> 0 or 1


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: dict                   # output -> Expression
    ports: list
    groups: list = field(default_factory=list)
    silent: list = field(default_factory=list)          # (pin, side state) whose edge switches no output

    def states(self):
        return [dict(zip(self.inputs, bits))
                for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def switching(self, pin, side):
        """Outputs that an edge of pin switches in the side state, each with its sense."""
        result = []
        for output, function in self.outputs.items():
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            if low != high:
                result.append((output, "positive_unate" if high else "negative_unate"))
        return result


def cell_logic(name, inputs, outputs, ports):
    functions = {pin: Expression(text) for pin, text in outputs.items()}
    for pin, function in functions.items():
        unknown = set(function.names) - set(inputs)
        if unknown:
            raise CharError(f"{name}: function of {pin} names {', '.join(sorted(unknown))}, not an input")
    cell = CellLogic(name, list(inputs), functions, list(ports))
    cell.groups, cell.silent = timing_groups(cell)
    return cell


def timing_groups(cell):
    """Timing groups by pin, output, sense and set of switching outputs, and the silent side states.

    A group's energy comes from the run of one of its states, divided between the outputs that
    switch in that run, so states whose edge switches another set of outputs form their own group.
    """
    groups = {}
    silent = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            switching = cell.switching(pin, side)
            if not switching:
                silent.append((pin, side))
            outputs = frozenset(output for output, _ in switching)
            for output, sense in switching:
                groups.setdefault((pin, output, sense, outputs), []).append(side)
    return [Group(pin, output, sense, states) for (pin, output, sense, _), states in groups.items()], silent


def load_library(path, names=None):
    try:
        entries = library.entries(path)
    except library.LibraryError as error:
        raise CharError(str(error)) from None
    cells = []
    for name in names or sorted(entries):
        entry = entries.get(name)
        if entry is None:
            raise CharError(f"{path}: no cell {name}")
        try:
            cells.append(cell_logic(name, entry["inputs"], entry["outputs"], entry["ports"].split()))
        except KeyError as error:
            raise CharError(f"{path}: cell {name} has no {error.args[0]}") from None
    return cells


# ---- states as text ---------------------------------------------------------

def state_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def when_text(states):
    terms = [state_text(state) for state in states]
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" for term in terms)


def verilog_condition(states):
    def term(state):
        return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())
    terms = [term(state) for state in states]
    if len(terms) == 1:
        return terms[0]
    return " || ".join(f"({text})" for text in terms)


def read_states(text, either, both, literal):
    """States named by an OR of AND terms, as a set of frozensets.

    literal reads one literal into (pin, value), or None when it cannot; a term
    that names a pin twice, or an unread literal, gives None for the whole text.
    """
    states = set()
    for term in text.split(either):
        term = term.strip()
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1]
        state = {}
        for part in term.split(both):
            read = literal(part.strip())
            if read is None or read[0] in state:
                return None
            state[read[0]] = read[1]
        states.add(frozenset(state.items()))
    return states
