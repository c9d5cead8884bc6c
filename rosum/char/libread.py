# ----------------------------------------------------------------------------
# libread.py   Liberty reader for tables, when and pins
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from .logic import CharError, read_states


class LibertyError(CharError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)    # name -> value, or list of args
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.args == [name]:
                return group
        return None


# ---- tokens -----------------------------------------------------------------

TOKEN = re.compile(r'''
    (?P<space>[ \t\r]+|\\\n|\\$) |
    (?P<newline>\n) |
    (?P<comment>/\*(?:.*?\*/|.*)) |
    (?P<string>"(?:[^"\\\n]|\\.)*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"]+)
''', re.VERBOSE | re.DOTALL)


def _tokens(text, source):
    line = 1
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}: line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("string", "punct", "word"):
            tokens.append((kind, value[1:-1] if kind == "string" else value, line))
        if kind == "comment" and "*/" not in value:
            raise LibertyError(f"{source}: line {line}: comment is not closed")
        line += value.count("\n")
        position = match.end()
    return tokens


# ---- groups -----------------------------------------------------------------

class _Parser:

    def __init__(self, text, source):
        self.source = source
        self.tokens = _tokens(text, source)
        self.position = 0

    def fail(self, message):
        line = self.tokens[self.position][2] if self.position < len(self.tokens) else "end"
        raise LibertyError(f"{self.source}: line {line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            self.fail("ends too early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}, found {token[1]!r}")
        self.position += 1
        return token

    def statements(self, group):
        while True:
            kind, value, line = self.peek()
            if kind is None or (kind == "punct" and value == "}"):
                return
            self.statement(group)

    def statement(self, group):
        _, name, line = self.take("word")
        kind, value, _ = self.peek()
        if value == ":":
            self.take()
            parts = []
            while self.peek()[1] not in (";", "}", None) and self.peek()[2] == line:
                parts.append(self.take()[1])
            if not parts:
                self.fail(f"attribute {name} has no value")
            if self.peek()[1] == ";":
                self.take()
            group.attributes[name] = " ".join(parts)
            return
        if value != "(":
            self.fail(f"expected ':' or '(' after {name}")
        self.take()
        args = []
        while self.peek()[1] != ")":
            kind, value, _ = self.take()
            if kind == "punct" and value != ",":
                self.fail(f"unexpected {value!r} in the arguments of {name}")
            if value != ",":
                args.append(value)
        self.take("punct", ")")
        if self.peek()[1] == "{":
            self.take()
            child = Group(name, args, line)
            self.statements(child)
            self.take("punct", "}")
            group.groups.append(child)
        else:
            if self.peek()[1] == ";":
                self.take()
            if name in group.attributes:
                group.attributes[name] = group.attributes[name] + [args]
            else:
                group.attributes[name] = [args]


def parse(text, source="liberty"):
    parser = _Parser(text, source)
    top = Group("", [], 0)
    parser.statements(top)
    if parser.peek()[0] is not None:
        parser.fail(f"unexpected {parser.peek()[1]!r}")
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise LibertyError(f"{source}: expected one library group")
    return libraries[0]


def read(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from None
    return parse(text, str(path))


# ---- tables -----------------------------------------------------------------

def numbers(text, where):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text!r}") from None


def table(group, where):
    try:
        index_1 = numbers(group.attributes["index_1"][0][0], where)
        index_2 = numbers(group.attributes["index_2"][0][0], where)
        rows = [numbers(row, where) for row in group.attributes["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{where}: table without index_1, index_2 or values") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: values do not fill the {len(index_1)} by {len(index_2)} index")
    return index_1, index_2, rows


def entry(group, where, slew, load):
    index_1, index_2, rows = table(group, where)
    for index, value, name in ((index_1, slew, "slew"), (index_2, load, "load")):
        if not any(abs(point - value) <= 1e-9 for point in index):
            raise LibertyError(f"{where}: {name} {value} is not on the table's index")
    row = next(k for k, point in enumerate(index_1) if abs(point - slew) <= 1e-9)
    column = next(k for k, point in enumerate(index_2) if abs(point - load) <= 1e-9)
    return rows[row][column]


# ---- when -------------------------------------------------------------------

def when_states(text, inputs, where):
    """States of the inputs other than the related pin that a when covers, as frozensets."""
    def literal(part):
        name = part.lstrip("!")
        if name not in inputs or part.count("!") > 1:
            return None
        return name, 0 if part.startswith("!") else 1

    states = read_states(text, "|", "&", literal)
    if states is None:
        raise LibertyError(f"{where}: cannot read when {text!r}")
    return states
