# ----------------------------------------------------------------------------
# metrics.py   error metrics of LCAFA1 to LCAFA4 against the paper
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import rst

ROOT = Path(__file__).resolve().parent.parent
PAPER_PATH = ROOT / "tests" / "fixtures" / "paper_tables.toml"
MISMATCH_PATH = ROOT / "tests" / "cases" / "paper_mismatches.toml"
REPORT_PATH = ROOT / "doc" / "paper_comparison.rst"
GENERATOR = "python3 -m rosum.metrics"
TITLE = "Design of Low-Cost Approximate CMOS Full Adders"


class MetricsError(Exception):
    pass


# ---- functions --------------------------------------------------------------
# Written in the paper's notation: juxtaposition is AND, + is OR, ^ is XOR and
# ! stands for the overbar. ! binds tightest, then AND, then ^, then +.

INPUTS = ("A", "B", "C")

EXACT = {"Sum": "A^B^C", "Cout": "AB + BC + CA"}

# Section III.A, equations 4 to 11
CELLS = {
    "LCAFA1": {"Sum": "A^B^C",             "Cout": "C"},
    "LCAFA2": {"Sum": "(A^B)!C + (B^C)C",  "Cout": "C"},
    "LCAFA3": {"Sum": "(A^B)!C + C",       "Cout": "C"},
    "LCAFA4": {"Sum": "(A^B)!C + !(A^B)C", "Cout": "C"},
}

EQUATIONS = {"LCAFA1": "4 and 5", "LCAFA2": "6 and 7", "LCAFA3": "8 and 9", "LCAFA4": "10 and 11"}

# the exact adder beside them, every figure zero, so that rosum_fa_1 is held
# to the same vectors
ADDERS = {**CELLS, "FA": EXACT}


class Function:
    """A logic function of A, B and C, parsed from the paper's notation."""

    def __init__(self, text, label):
        if not isinstance(text, str):
            raise MetricsError(f"{label}: function {text!r} is not text")
        self.text = text
        self.label = label
        self.tokens = self._tokens()
        if not self.tokens:
            self._fail("is empty")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            self._fail(f"unexpected {self.tokens[self.position][0]!r} at column {self.tokens[self.position][1] + 1}")

    def _fail(self, message):
        raise MetricsError(f"{self.label}: function {self.text!r} {message}")

    def _tokens(self):
        tokens = []
        for column, char in enumerate(self.text):
            if char.isspace():
                continue
            if char.isalpha() and char not in INPUTS:
                self._fail(f"names {char!r}, which is not an input ({', '.join(INPUTS)})")
            if not char.isalpha() and char not in "!^+()01":
                self._fail(f"holds {char!r} at column {column + 1}, which is no operator")
            tokens.append((char, column))
        return tokens

    def _peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            self._fail("ends too early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() == "+":
            self._take()
            node = ("+", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while self._peek() is not None and self._peek() not in "+^)":
            node = ("&", node, self._unary())
        return node

    def _unary(self):
        column = self.tokens[self.position][1] + 1 if self.position < len(self.tokens) else None
        token = self._take()
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            node = self._or()
            if self._peek() != ")":
                self._fail(f"misses the ')' of the '(' at column {column}")
            self._take()
            return node
        if token in "+^)":
            self._fail(f"has {token!r} where an operand must stand, at column {column}")
        return token

    def value(self, inputs):
        return self._value(self.tree, inputs)

    def _value(self, node, inputs):
        if node in ("0", "1"):
            return int(node)
        if isinstance(node, str):
            return inputs[node]
        if node[0] == "!":
            return 1 - self._value(node[1], inputs)
        left, right = self._value(node[1], inputs), self._value(node[2], inputs)
        if node[0] == "&":
            return left & right
        if node[0] == "^":
            return left ^ right
        return left | right


def functions(name, outputs):
    if set(outputs) != {"Sum", "Cout"}:
        raise MetricsError(f"{name}: outputs must be Sum and Cout, not {', '.join(sorted(outputs))}")
    return {pin: Function(text, f"{name} {pin}") for pin, text in outputs.items()}


# ---- enumeration ------------------------------------------------------------

VECTORS = 8
RED_DIVISOR = 16


def weighted(sum_bit, carry):
    """R of equation 1, the two output bits read as a number."""
    return 2 * carry + sum_bit


@dataclass(frozen=True)
class Vector:
    inputs: dict                    # A, B, C
    exact: tuple                    # Sum, Cout
    approximate: tuple              # Sum, Cout

    @property
    def label(self):
        return "".join(str(self.inputs[pin]) for pin in ("C", "B", "A"))

    @property
    def distance(self):
        return abs(weighted(*self.exact) - weighted(*self.approximate))


@dataclass(frozen=True)
class Metrics:
    cell: str
    vectors: tuple

    def _wrong(self, index):
        return [vector for vector in self.vectors if vector.exact[index] != vector.approximate[index]]

    def _distance(self, index):
        return sum(abs(vector.exact[index] - vector.approximate[index]) for vector in self.vectors)

    @property
    def er_sum(self):
        return Fraction(len(self._wrong(0)), VECTORS)

    @property
    def er_cout(self):
        return Fraction(len(self._wrong(1)), VECTORS)

    @property
    def wrong_bits(self):
        return len(self._wrong(0)) + len(self._wrong(1))

    @property
    def red(self):
        return Fraction(self._distance(1) + self._distance(0), RED_DIVISOR)

    @property
    def largest(self):
        return max(vector.distance for vector in self.vectors)

    @property
    def mean(self):
        return Fraction(sum(vector.distance for vector in self.vectors), VECTORS)


def enumerate_cell(name, outputs, exact=EXACT):
    approximate = functions(name, outputs)
    reference = functions("exact full adder", exact)
    vectors = []
    # Table I order, C B A counting up from 000
    for index in range(VECTORS):
        inputs = {"A": index & 1, "B": index >> 1 & 1, "C": index >> 2 & 1}
        vectors.append(Vector(inputs,
                              (reference["Sum"].value(inputs), reference["Cout"].value(inputs)),
                              (approximate["Sum"].value(inputs), approximate["Cout"].value(inputs))))
    return Metrics(name, tuple(vectors))


def enumerate_cells(cells=CELLS):
    return {name: enumerate_cell(name, outputs) for name, outputs in cells.items()}


# ---- figures ----------------------------------------------------------------
# The paper's ED column is compared twice, with the count of wrong bits and
# with the largest distance by equation 1, because the paper does not say
# which of the two it gives.

@dataclass(frozen=True)
class Figure:
    key: str
    label: str
    attribute: str                  # of Metrics
    column: str                     # of the paper's table
    denominator: int                # as the paper writes the figure

    def of(self, metrics):
        return getattr(metrics, self.attribute)


FIGURES = {figure.key: figure for figure in (
    Figure("er_sum",     "ER(Sum)",                     "er_sum",     "er_sum",  VECTORS),
    Figure("er_cout",    "ER(Cout)",                    "er_cout",    "er_cout", VECTORS),
    Figure("red",        "RED",                         "red",        "red",     RED_DIVISOR),
    Figure("ed_bits",    "ED as wrong bits",            "wrong_bits", "ed",      1),
    Figure("ed_largest", "ED as largest by equation 1", "largest",    "ed",      1),
)}
COLUMNS = ("ed", "er_sum", "er_cout", "red")
TABLES = ("II", "IV")


def shown(value, denominator):
    """A figure as the paper writes it: 0, a whole number, or a count over the denominator."""
    value = Fraction(value)
    if value == 0 or denominator == 1 and value.denominator == 1:
        return str(value.numerator)
    count = value * denominator
    if count.denominator == 1:
        return f"{count.numerator}/{denominator}"
    return str(value)


def fraction(value, label):
    """A figure of a table: a whole number or a text such as "2/8"."""
    if isinstance(value, bool) or not isinstance(value, (int, str)):
        raise MetricsError(f"{label}: {value!r} is neither a whole number nor a fraction such as \"2/8\"")
    try:
        if isinstance(value, int):
            result = Fraction(value)
        else:
            parts = value.split("/")
            if len(parts) > 2 or not all(part.strip().isdigit() for part in parts):
                raise ValueError
            result = Fraction(int(parts[0]), int(parts[1]) if len(parts) == 2 else 1)
    except (ValueError, ZeroDivisionError):
        raise MetricsError(f"{label}: {value!r} is neither a whole number nor a fraction such as \"2/8\"") from None
    if result < 0:
        raise MetricsError(f"{label}: {value!r} is negative")
    return result


# ---- paper's tables ---------------------------------------------------------

@dataclass(frozen=True)
class PaperRow:
    cell: str
    table: str
    values: dict                    # column -> Fraction
    texts: dict                     # column -> text as copied


def _read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MetricsError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MetricsError(f"{path}: {what} cannot be read: {error}") from None


def load_paper(path=PAPER_PATH, cells=CELLS):
    data = _read_toml(path, "paper's tables")
    rows = {}
    for cell, entry in data.items():
        if cell not in cells:
            raise MetricsError(f"{path}: [{cell}] is not a cell of the enumerator")
        if not isinstance(entry, dict):
            raise MetricsError(f"{path}: {cell} is not a table")
        unknown = set(entry) - {"table", *COLUMNS}
        if unknown:
            raise MetricsError(f"{path}: [{cell}] has unknown keys {', '.join(sorted(unknown))}")
        missing = [key for key in ("table", *COLUMNS) if key not in entry]
        if missing:
            raise MetricsError(f"{path}: [{cell}] has no {', '.join(missing)}")
        if entry["table"] not in TABLES:
            raise MetricsError(f"{path}: [{cell}] table must be one of {', '.join(TABLES)}, "
                               f"not {entry['table']!r}")
        values = {column: fraction(entry[column], f"{path}: [{cell}] {column}") for column in COLUMNS}
        if values["ed"].denominator != 1:
            raise MetricsError(f"{path}: [{cell}] ed must be a whole number, not {entry['ed']!r}")
        rows[cell] = PaperRow(cell, entry["table"], values, {column: str(entry[column]) for column in COLUMNS})
    missing = [cell for cell in cells if cell not in rows]
    if missing:
        raise MetricsError(f"{path}: no row for {', '.join(missing)}")
    return rows


# ---- comparison -------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    cell: str
    figure: str
    paper: Fraction
    enumerator: Fraction

    def __str__(self):
        denominator = FIGURES[self.figure].denominator
        return (f"{self.cell} {FIGURES[self.figure].label}: paper {shown(self.paper, denominator)}, "
                f"enumerator {shown(self.enumerator, denominator)}")


def compare(results, paper):
    mismatches = []
    for cell, metrics in results.items():
        if cell not in paper:
            raise MetricsError(f"{cell}: the paper's tables have no row for it")
        row = paper[cell]
        for figure in FIGURES.values():
            value = figure.of(metrics)
            if value != row.values[figure.column]:
                mismatches.append(Mismatch(cell, figure.key, row.values[figure.column], Fraction(value)))
    return mismatches


def load_mismatches(path=MISMATCH_PATH, cells=CELLS):
    """Listed mismatches, each with its reason."""
    data = _read_toml(path, "list of mismatches")
    unknown = set(data) - {"mismatch"}
    if unknown:
        raise MetricsError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    entries = data.get("mismatch", [])
    if not isinstance(entries, list):
        raise MetricsError(f"{path}: mismatch must be an array of tables, [[mismatch]]")
    listed = {}
    keys = {"cell", "figure", "paper", "enumerator", "reason"}
    for number, entry in enumerate(entries, 1):
        label = f"{path}: mismatch {number}"
        if set(entry) != keys:
            raise MetricsError(f"{label} must have exactly the keys {', '.join(sorted(keys))}")
        if entry["cell"] not in cells:
            raise MetricsError(f"{label}: {entry['cell']!r} is not a cell of the enumerator")
        if entry["figure"] not in FIGURES:
            raise MetricsError(f"{label}: figure {entry['figure']!r} must be one of {', '.join(FIGURES)}")
        reason = entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise MetricsError(f"{label}: the reason is empty")
        mismatch = Mismatch(entry["cell"], entry["figure"],
                            fraction(entry["paper"], f"{label} paper"),
                            fraction(entry["enumerator"], f"{label} enumerator"))
        if mismatch.paper == mismatch.enumerator:
            raise MetricsError(f"{label}: paper and enumerator are equal, so this is no mismatch")
        if mismatch in listed:
            raise MetricsError(f"{label}: {mismatch} is listed twice")
        listed[mismatch] = " ".join(reason.split())
    return listed


def check(found, listed, path=MISMATCH_PATH):
    """Fails unless the mismatches found are exactly those listed."""
    unlisted = [mismatch for mismatch in found if mismatch not in listed]
    absent = [mismatch for mismatch in listed if mismatch not in found]
    if unlisted or absent:
        lines = [f"mismatches with the paper differ from {path}:"]
        lines += [f"  found but not listed: {mismatch}" for mismatch in unlisted]
        lines += [f"  listed but not found: {mismatch}" for mismatch in absent]
        raise MetricsError("\n".join(lines))


# ---- output -----------------------------------------------------------------

def table(results):
    header = ("cell", "ER(Sum)", "ER(Cout)", "wrong bits", "RED", "largest ED", "mean ED")
    rows = [header] + [(name, shown(metrics.er_sum, VECTORS), shown(metrics.er_cout, VECTORS),
                        str(metrics.wrong_bits), shown(metrics.red, RED_DIVISOR), str(metrics.largest),
                        f"{float(metrics.mean):.3f}") for name, metrics in results.items()]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


def report(results, paper, listed, target="doc/paper_comparison.rst", mismatch_path=MISMATCH_PATH):
    command = f"{GENERATOR} --report {target}"
    found = compare(results, paper)
    check(found, listed, mismatch_path)
    title = "rosum error metrics beside the paper"
    lines = rst.header(target, "error metrics of LCAFA1 to LCAFA4 beside the paper", command, title)

    # functions
    lines += rst.section(1, "Functions")
    lines += rst.paragraph(
        f"The approximate full adders LCAFA1 to LCAFA4 of \"{TITLE}\" (Section III.A) are "
        "enumerated over their 8 input vectors against the exact full adder "
        f"(Sum = {EXACT['Sum']}, Cout = {EXACT['Cout']}). Their equations are written a second time "
        "in rosum/metrics.py, independently of cells/library.toml. Juxtaposition is AND, + is OR "
        "and ! stands for the paper's overbar.")
    lines += rst.paragraph("The functions used are listed below.")
    lines += rst.list_table([12, 34, 12, 20], ["Cell", "Sum", "Cout", "Paper's equations"],
                         [[cell, f"``{CELLS[cell]['Sum']}``", f"``{CELLS[cell]['Cout']}``", EQUATIONS[cell]]
                          for cell in results])

    # definitions
    lines += rst.section(2, "Figures")
    lines += rst.paragraph("Each figure is computed from the 8 vectors as defined below.")
    lines += rst.list_table([26, 74], ["Figure", "Definition"], [
        ["ER(Sum), ER(Cout)", "vectors with a wrong output, over 8 (equation 2)"],
        ["Wrong bits", "wrong Sum bits and wrong Cout bits, counted over the 8 vectors"],
        ["RED", "(ED\\ :sub:`Cout` + ED\\ :sub:`Sum`)/16 by equation 3, each ED summed over the vectors"],
        ["ED, largest and mean", "\\|R - R'\\| by equation 1 with R = 2 Cout + Sum, largest and mean over "
                                 "the 8 vectors"],
    ])
    lines += rst.paragraph(f"Every figure in sections 3 to 5 was made by the run ``{command}``.")

    # results
    lines += rst.section(3, "Results")
    lines += rst.paragraph("The enumerator gives the figures below.")
    lines += rst.list_table([12, 12, 12, 12, 12, 14, 14],
                         ["Cell", "ER(Sum)", "ER(Cout)", "Wrong bits", "RED", "Largest ED", "Mean ED"],
                         [[cell, shown(metrics.er_sum, VECTORS), shown(metrics.er_cout, VECTORS),
                           str(metrics.wrong_bits), shown(metrics.red, RED_DIVISOR), str(metrics.largest),
                           f"{float(metrics.mean):.3f}"] for cell, metrics in results.items()])
    lines += rst.paragraph("The vectors on which a cell is wrong are listed below, with the inputs in the "
                        "order C B A of the paper's Table I.")
    rows = []
    for cell, metrics in results.items():
        for vector in metrics.vectors:
            wrong = [pin for index, pin in enumerate(("Sum", "Cout"))
                     if vector.exact[index] != vector.approximate[index]]
            if wrong:
                rows.append([cell, vector.label, f"{vector.exact[0]} {vector.exact[1]}",
                             f"{vector.approximate[0]} {vector.approximate[1]}", " and ".join(wrong),
                             str(vector.distance)])
    lines += rst.list_table([12, 12, 18, 18, 18, 12],
                         ["Cell", "C B A", "Exact Sum Cout", "Cell Sum Cout", "Wrong", "ED"], rows)

    # comparison
    lines += rst.section(4, "Comparison with the paper")
    lines += rst.paragraph(
        "Each figure is placed beside the paper's in the table below. The paper's rows were copied "
        "from the text of its Tables II and IV (Section IV) into tests/fixtures/paper_tables.toml. "
        "Its ED column is compared twice, with the wrong bits and with the largest ED, because the "
        "paper does not say which of the two it gives. The mean ED has no counterpart in the paper.")
    rows = []
    for cell, metrics in results.items():
        row = paper[cell]
        for figure in FIGURES.values():
            value = figure.of(metrics)
            rows.append([cell, row.table, figure.label, row.texts[figure.column],
                         shown(value, figure.denominator), "yes" if value == row.values[figure.column] else "no"])
    lines += rst.list_table([12, 8, 30, 12, 14, 10], ["Cell", "Table", "Figure", "Paper", "Enumerator", "Agrees"],
                         rows)
    lines += rst.paragraph(
        "The rows of the other adders in Tables II and IV are not kept. Table I is not compared, "
        "because its entries are garbled in the original, and neither are the cost figures of "
        "Tables III and V, which belong to the paper's own simulated circuits and process.")

    # mismatches
    lines += rst.section(5, "Mismatches")
    if found:
        count = "The mismatch found is" if len(found) == 1 else f"The {len(found)} mismatches found are"
        lines += rst.paragraph(f"{count} listed below with the reasons that tests/cases/paper_mismatches.toml "
                            "gives.")
        lines += rst.list_table([10, 22, 8, 12, 48], ["Cell", "Figure", "Paper", "Enumerator", "Reason"],
                             [[mismatch.cell, FIGURES[mismatch.figure].label,
                               shown(mismatch.paper, FIGURES[mismatch.figure].denominator),
                               shown(mismatch.enumerator, FIGURES[mismatch.figure].denominator),
                               listed[mismatch]] for mismatch in found])
    else:
        lines += rst.paragraph("No mismatch was found.")
    return "\n".join(lines).rstrip() + "\n"


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Error metrics of LCAFA1 to LCAFA4 and the exact adder from the paper's equations.")
    parser.add_argument("--report", type=Path, help="write the comparison with the paper's tables to this file")
    parser.add_argument("--paper", type=Path, default=PAPER_PATH, help="rows of the paper's Tables II and IV")
    parser.add_argument("--mismatches", type=Path, default=MISMATCH_PATH, help="listed mismatches with reasons")
    args = parser.parse_args(argv)

    try:
        results = enumerate_cells(ADDERS)
        print(table(results))
        results = {name: results[name] for name in CELLS}
        if args.report:
            paper = load_paper(args.paper)
            listed = load_mismatches(args.mismatches)
            try:
                target = args.report.resolve().relative_to(ROOT)
            except ValueError:
                target = args.report
            text = report(results, paper, listed, target.as_posix(), args.mismatches)
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
            print(f"wrote {args.report}")
    except (MetricsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
