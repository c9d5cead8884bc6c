# ----------------------------------------------------------------------------
# test_metrics.py   error enumerator and the paper comparison
# ----------------------------------------------------------------------------

import re
from fractions import Fraction

import pytest

from rosum import metrics
from rosum.metrics import (CELLS, MISMATCH_PATH, PAPER_PATH, REPORT_PATH, Function, MetricsError, check,
                           compare, enumerate_cell, enumerate_cells, functions, load_mismatches, load_paper,
                           report)


def edited(tmp_path, source, change):
    """A copy of source with change applied to its text."""
    path = tmp_path / source.name
    path.write_text(change(source.read_text()))
    return path


def in_row(cell, old, new):
    """Replaces old by new within the [cell] table of the paper's rows."""
    def change(text):
        head, _, rest = text.partition(f"[{cell}]\n")
        body, marker, tail = rest.partition("\n[")
        assert body.count(old) == 1, f"{old!r} is not once in [{cell}]"
        return head + f"[{cell}]\n" + body.replace(old, new) + marker + tail
    return change


# ---- hand calculation -------------------------------------------------------
# LCAFA2: Sum = (A^B)!C + (B^C)C is A^B when C = 0 and !B when C = 1, and
# Cout = C. R = 2 Cout + Sum.
#
#   C B A   exact Sum Cout  R   LCAFA2 Sum Cout  R'   wrong   ED
#   0 0 0         0    0    0          0    0    0            0
#   0 0 1         1    0    1          1    0    1            0
#   0 1 0         1    0    1          1    0    1            0
#   0 1 1         0    1    2          0    0    0    Cout    2
#   1 0 0         1    0    1          1    1    3    Cout    2
#   1 0 1         0    1    2          1    1    3    Sum     1
#   1 1 0         0    1    2          0    1    2            0
#   1 1 1         1    1    3          0    1    2    Sum     1
#
# ER(Sum) = 2/8, ER(Cout) = 2/8, 4 wrong bits, RED = (2 + 2)/16, largest ED 2
# and mean ED 6/8. LCAFA3 (Sum = (A^B) + C) is wrong in Sum at 101 and 110
# instead, with the same figures. LCAFA1 and LCAFA4 have an exact Sum, so only
# Cout is wrong, at 011 and 100, each by 2.

LCAFA2_VECTORS = {
    "000": ((0, 0), (0, 0), 0),
    "001": ((1, 0), (1, 0), 0),
    "010": ((1, 0), (1, 0), 0),
    "011": ((0, 1), (0, 0), 2),
    "100": ((1, 0), (1, 1), 2),
    "101": ((0, 1), (1, 1), 1),
    "110": ((0, 1), (0, 1), 0),
    "111": ((1, 1), (0, 1), 1),
}

# ER(Sum), ER(Cout), wrong bits, RED, largest ED, mean ED
BY_HAND = {
    "LCAFA1": ("0",   "2/8", 2, "2/16", 2, "4/8"),
    "LCAFA2": ("2/8", "2/8", 4, "4/16", 2, "6/8"),
    "LCAFA3": ("2/8", "2/8", 4, "4/16", 2, "6/8"),
    "LCAFA4": ("0",   "2/8", 2, "2/16", 2, "4/8"),
}


def test_lcafa2_vectors():
    result = enumerate_cell("LCAFA2", CELLS["LCAFA2"])
    found = {vector.label: (vector.exact, vector.approximate, vector.distance) for vector in result.vectors}
    assert found == LCAFA2_VECTORS


@pytest.mark.parametrize("cell", BY_HAND)
def test_by_hand(cell):
    result = enumerate_cell(cell, CELLS[cell])
    er_sum, er_cout, wrong_bits, red, largest, mean = BY_HAND[cell]
    assert result.er_sum == Fraction(er_sum)
    assert result.er_cout == Fraction(er_cout)
    assert result.wrong_bits == wrong_bits
    assert result.red == Fraction(red)
    assert result.largest == largest
    assert result.mean == Fraction(mean)


def test_exact_adder():
    result = enumerate_cell("FA", metrics.ADDERS["FA"])
    assert (result.er_sum, result.er_cout, result.wrong_bits, result.red, result.largest, result.mean) == \
        (0, 0, 0, 0, 0, 0)


# Sum = A^B^C and Cout = C written another way must give the same vectors.
def test_notation():
    plain = enumerate_cell("LCAFA4", CELLS["LCAFA4"])
    other = enumerate_cell("LCAFA4", {"Sum": "A^B^C", "Cout": "C"})
    assert plain.vectors == other.vectors


# ---- largest distance -------------------------------------------------------
# One wrong Sum bit (ED 1) and one wrong Cout bit (ED 2) on vectors 001 and
# 111, in both orders.

ORDERS = {
    "smaller first": ({"Sum": "A^B^C ^ A!B!C", "Cout": "(AB + BC + CA) ^ ABC"}, [0, 1, 0, 0, 0, 0, 0, 2]),
    "larger first":  ({"Sum": "A^B^C ^ ABC", "Cout": "(AB + BC + CA) ^ A!B!C"}, [0, 2, 0, 0, 0, 0, 0, 1]),
}


@pytest.mark.parametrize("outputs, distances", ORDERS.values(), ids=ORDERS.keys())
def test_largest_in_either_order(outputs, distances):
    result = enumerate_cell("case", outputs)
    assert [vector.distance for vector in result.vectors] == distances
    assert result.largest == 2
    assert result.mean == Fraction(3, 8)
    assert result.wrong_bits == 2


# ---- garbled functions ------------------------------------------------------

GARBLED = {
    "open":          ("(A^B)!C + (B^C", "misses the ')' of the '(' at column 11"),
    "close":         ("A^B)", "unexpected ')' at column 4"),
    "double xor":    ("A^^B", "has '^' where an operand must stand, at column 3"),
    "empty group":   ("()", "has ')' where an operand must stand, at column 2"),
    "unknown input": ("A^D", "names 'D', which is not an input"),
    "lower case":    ("a^b", "names 'a', which is not an input"),
    "operator":      ("A*B", "holds '*' at column 2, which is no operator"),
    "trailing":      ("A^B +", "ends too early"),
    "bare not":      ("!", "ends too early"),
    "empty":         ("  ", "is empty"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_function(text, message):
    with pytest.raises(MetricsError, match=f"^LCAFA2 Sum: function {re.escape(repr(text))} {re.escape(message)}"):
        enumerate_cell("LCAFA2", {"Sum": text, "Cout": "C"})


def test_function_not_text():
    with pytest.raises(MetricsError, match="^case Cout: function 1 is not text"):
        Function(1, "case Cout")


def test_outputs_missing():
    with pytest.raises(MetricsError, match="^case: outputs must be Sum and Cout, not Sum"):
        functions("case", {"Sum": "A^B^C"})


# ---- paper's tables ---------------------------------------------------------

def test_paper_rows():
    paper = load_paper()
    assert {cell: row.table for cell, row in paper.items()} == \
        {"LCAFA1": "II", "LCAFA2": "IV", "LCAFA3": "IV", "LCAFA4": "II"}
    assert paper["LCAFA2"].values == {"ed": 4, "er_sum": Fraction(2, 8), "er_cout": Fraction(2, 8),
                                      "red": Fraction(4, 16)}
    assert paper["LCAFA2"].texts["red"] == "4/16"


def drop_lcafa3(text):
    head, _, rest = text.partition("[LCAFA3]\n")
    return head + "[" + rest.partition("\n[")[2]


FIXTURE_FAULTS = {
    "not TOML":        (in_row("LCAFA1", 'er_cout = "2/8"', "er_cout = 2/8"), "cannot be read"),
    "row missing":     (drop_lcafa3, "no row for LCAFA3"),
    "column missing":  (in_row("LCAFA2", 'red     = "4/16"\n', ""), r"\[LCAFA2\] has no red"),
    "unknown column":  (in_row("LCAFA2", 'red     = "4/16"', 'red     = "4/16"\npr = "6/8"'),
                        r"\[LCAFA2\] has unknown keys pr"),
    "unknown cell":    (lambda text: text + '\n[LCAFA5]\ntable = "II"\n', r"\[LCAFA5\] is not a cell"),
    "bad fraction":    (in_row("LCAFA2", '"2/8"\ner_cout', '"2/x"\ner_cout'),
                        r"\[LCAFA2\] er_sum: '2/x' is neither a whole number nor a fraction"),
    "zero divisor":    (in_row("LCAFA2", '"4/16"', '"4/0"'), r"\[LCAFA2\] red: '4/0' is neither"),
    "decimal":         (in_row("LCAFA1", "ed      = 2", "ed      = 2.0"), r"\[LCAFA1\] ed: 2.0 is neither"),
    "negative":        (in_row("LCAFA1", "ed      = 2", "ed      = -2"), r"\[LCAFA1\] ed: -2 is negative"),
    "half ED":         (in_row("LCAFA1", "ed      = 2", 'ed      = "5/2"'),
                        r"\[LCAFA1\] ed must be a whole number"),
    "unknown table":   (in_row("LCAFA3", 'table   = "IV"', 'table   = "III"'),
                        r"\[LCAFA3\] table must be one of II, IV, not 'III'"),
}


@pytest.mark.parametrize("change, message", FIXTURE_FAULTS.values(), ids=FIXTURE_FAULTS.keys())
def test_garbled_paper(tmp_path, change, message):
    path = edited(tmp_path, PAPER_PATH, change)
    with pytest.raises(MetricsError, match=f"^{re.escape(str(path))}: .*{message}"):
        load_paper(path)


def test_paper_missing(tmp_path):
    with pytest.raises(MetricsError, match="paper's tables not found"):
        load_paper(tmp_path / "paper_tables.toml")


# ---- comparison -------------------------------------------------------------

def found_with(change, tmp_path):
    return compare(enumerate_cells(), load_paper(edited(tmp_path, PAPER_PATH, change)))


def test_paper_comparison():
    found = compare(enumerate_cells(), load_paper())
    check(found, load_mismatches())


# A paper figure above and below the enumerator's must both be found.
@pytest.mark.parametrize("paper", ["3/8", "1/8"], ids=["paper above", "paper below"])
def test_mismatch_either_side(tmp_path, paper):
    found = found_with(in_row("LCAFA1", '"2/8"', f'"{paper}"'), tmp_path)
    assert metrics.Mismatch("LCAFA1", "er_cout", Fraction(paper), Fraction(2, 8)) in found


LCAFA1_EXTRA = """
[[mismatch]]
cell       = "LCAFA1"
figure     = "ed_largest"
paper      = 2
enumerator = 1
reason     = "A mismatch that the enumerator does not find."
"""


def drop_last(text):
    return text[:text.rindex("[[mismatch]]")]


LIST_CASES = {
    "one too many": (lambda text: text + LCAFA1_EXTRA,
                     ["listed but not found: LCAFA1 ED as largest by equation 1: paper 2, enumerator 1"]),
    "one too few":  (drop_last, ["found but not listed: LCAFA3 ED as largest by equation 1: paper 4, enumerator 2"]),
    "wrong value":  (lambda text: text.replace("enumerator = 2", "enumerator = 3", 1),
                     ["found but not listed: LCAFA2 ED as largest by equation 1: paper 4, enumerator 2",
                      "listed but not found: LCAFA2 ED as largest by equation 1: paper 4, enumerator 3"]),
}


@pytest.mark.parametrize("change, lines", LIST_CASES.values(), ids=LIST_CASES.keys())
def test_list_differs(tmp_path, change, lines):
    path = edited(tmp_path, MISMATCH_PATH, change)
    found = compare(enumerate_cells(), load_paper())
    with pytest.raises(MetricsError) as error:
        check(found, load_mismatches(path), path)
    message = str(error.value).splitlines()
    assert message[0] == f"mismatches with the paper differ from {path}:"
    assert [line.strip() for line in message[1:]] == lines


LIST_FAULTS = {
    "not TOML":       (lambda text: text.replace("paper      = 4", "paper      = ", 1), "cannot be read"),
    "no reason":      (lambda text: re.sub(r'(?s)reason     = """.*?"""', "", text, count=1),
                       "mismatch 1 must have exactly the keys"),
    "empty reason":   (lambda text: re.sub(r'(?s)reason     = """.*?"""', 'reason = " "', text, count=1),
                       "mismatch 1: the reason is empty"),
    "unknown figure": (lambda text: text.replace('"ed_largest"', '"ed_max"', 1),
                       "mismatch 1: figure 'ed_max' must be one of"),
    "unknown cell":   (lambda text: text.replace('"LCAFA2"', '"LCAFA9"', 1),
                       "mismatch 1: 'LCAFA9' is not a cell"),
    "equal values":   (lambda text: text.replace("enumerator = 2", "enumerator = 4", 1),
                       "mismatch 1: paper and enumerator are equal"),
    "twice":          (lambda text: text.replace('"LCAFA3"', '"LCAFA2"', 1), "mismatch 2: .* is listed twice"),
    "not an array":   (lambda text: 'mismatch = "none"\n', r"mismatch must be an array of tables"),
}


@pytest.mark.parametrize("change, message", LIST_FAULTS.values(), ids=LIST_FAULTS.keys())
def test_garbled_list(tmp_path, change, message):
    path = edited(tmp_path, MISMATCH_PATH, change)
    with pytest.raises(MetricsError, match=f"^{re.escape(str(path))}: .*{message}"):
        load_mismatches(path)


def test_list_missing(tmp_path):
    with pytest.raises(MetricsError, match="list of mismatches not found"):
        load_mismatches(tmp_path / "paper_mismatches.toml")


# ---- report and command line ------------------------------------------------

def test_report_current():
    text = report(enumerate_cells(), load_paper(), load_mismatches())
    assert REPORT_PATH.read_text() == text, \
        "doc/paper_comparison.rst is stale, rebuild it with python3 -m rosum.metrics --report doc/paper_comparison.rst"


def test_table(capsys):
    assert metrics.main([]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["cell", "ER(Sum)", "ER(Cout)", "wrong", "bits", "RED", "largest", "ED", "mean", "ED"]
    assert rows[1:] == [["LCAFA1", "0", "2/8", "2", "2/16", "2", "0.500"],
                        ["LCAFA2", "2/8", "2/8", "4", "4/16", "2", "0.750"],
                        ["LCAFA3", "2/8", "2/8", "4", "4/16", "2", "0.750"],
                        ["LCAFA4", "0", "2/8", "2", "2/16", "2", "0.500"],
                        ["FA", "0", "0", "0", "0", "0", "0.000"]]


def test_report_written(tmp_path):
    target = tmp_path / "comparison.rst"
    assert metrics.main(["--report", str(target)]) == 0
    text = target.read_text()
    assert f".. Generated by python3 -m rosum.metrics --report {target}." in text.replace("\n   ", " ")
    assert text.count("ED as largest by equation 1") == 6


def test_report_refused(tmp_path, capsys):
    paper = edited(tmp_path, PAPER_PATH, in_row("LCAFA1", "ed      = 2", "ed      = 1"))
    target = tmp_path / "comparison.rst"
    assert metrics.main(["--report", str(target), "--paper", str(paper)]) == 1
    assert "error: mismatches with the paper differ" in capsys.readouterr().err
    assert not target.exists()
