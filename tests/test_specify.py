# ----------------------------------------------------------------------------
# test_specify.py   specify delays against the typical Liberty
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rosum.char import libread, specify
from rosum.char.logic import CharError

ROOT = Path(__file__).resolve().parents[1]
VERILOG = ROOT / "verilog" / "rosum.v"
LIBERTY = ROOT / "lib" / "rosum_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "rosum_slow_1p08V_125C.lib"
PATH_LINE = re.compile(r"^(\s*if \((?P<condition>[^)]*)\) \(A => X\) = )\((?P<rise>[^,]+), (?P<fall>[^)]+)\);$",
                       re.MULTILINE)


@pytest.fixture(scope="module")
def library():
    return libread.read(LIBERTY)


@pytest.fixture(scope="module")
def text():
    return VERILOG.read_text()


# ---- committed views --------------------------------------------------------

def test_committed_views_agree(text, library):
    assert specify.check(text, library) == []


def test_every_group_has_its_path(text, library):
    groups = sum(len(pin.children("timing")) for cell in library.children("cell")
                 for pin in cell.children("pin"))
    assert groups > 0
    assert len(specify.specify_paths(text, "rosum.v")) == groups


def test_slow_liberty_is_not_the_source(text):
    assert specify.check(text, libread.read(SLOW))


# ---- planted faults ---------------------------------------------------------

def test_swapped_pair_fails(text, library):
    match = PATH_LINE.search(text)
    assert match and match.group("rise") != match.group("fall")
    swapped = text.replace(match.group(0),
                           f"{match.group(1)}({match.group('fall')}, {match.group('rise')});", 1)
    problems = specify.check(swapped, library)
    assert len(problems) == 1 and "specify gives" in problems[0]


def first_two(text):
    """The first two A => X paths, two side states of one arc of rosum_maj3_1."""
    matches = list(PATH_LINE.finditer(text))
    assert len(matches) >= 2
    return matches[0].group(0), matches[1].group(0)


def test_wrong_state_fails(text, library):
    first, second = first_two(text)
    condition_first = PATH_LINE.match(first).group("condition")
    condition_second = PATH_LINE.match(second).group("condition")
    exchanged = (text.replace(first, "FIRST").replace(second, "SECOND")
                 .replace("FIRST", first.replace(condition_first, condition_second))
                 .replace("SECOND", second.replace(condition_second, condition_first)))
    problems = specify.check(exchanged, library)
    assert len(problems) == 2


def test_state_given_twice_fails(text, library):
    first, second = first_two(text)
    condition_first = PATH_LINE.match(first).group("condition")
    condition_second = PATH_LINE.match(second).group("condition")
    with pytest.raises(CharError, match="second path"):
        specify.check(text.replace(first, first.replace(condition_first, condition_second)), library)


def test_missing_path_fails(text, library):
    first = PATH_LINE.search(text).group(0)
    problems = specify.check(text.replace(first + "\n", ""), library)
    assert len(problems) == 1 and "no specify path" in problems[0]


def test_extra_path_fails(text, library):
    first = PATH_LINE.search(text).group(0)
    problems = specify.check(text.replace(first, first + "\n        (A => X) = (0.1, 0.1);"), library)
    assert len(problems) == 1 and "no timing group" in problems[0]


def test_garbled_liberty_fails(text):
    source = LIBERTY.read_text()
    with pytest.raises(libread.LibertyError):
        specify.check(text, libread.parse(source[:len(source) // 2], "truncated"))
    with pytest.raises(libread.LibertyError):
        specify.check(text, libread.parse(source.replace("cell_fall (", "cell_fall ((", 1), "garbled"))


def test_garbled_verilog_fails(library, text):
    first = PATH_LINE.search(text).group(0)
    with pytest.raises(CharError, match="cannot read specify line"):
        specify.check(text.replace(first, first.replace("=>", "->")), library)
    with pytest.raises(CharError, match="not closed"):
        specify.check(text[:text.index("endspecify")], library)


def test_off_grid_datasheet_point_fails(text):
    source = LIBERTY.read_text().replace("0.0966, ", "0.0967, ")
    with pytest.raises(libread.LibertyError, match="not on the table's index"):
        specify.check(text, libread.parse(source, "moved index"))
