# ----------------------------------------------------------------------------
# test_area.py   cell areas from LEF against the sign-off limits
# ----------------------------------------------------------------------------

import re

import pytest

from rosum import area
from rosum.area import MISSES_PATH, NO_LAYOUT, AreaError, check, compare, load_misses

# 9, 10 and 14 sites of 0.48 by 3.78 um
SMALL, MIDDLE, LARGE = 16.3296, 18.144, 25.4016


def write_lef(folder, cell, size="4.800 BY 3.780 ;"):
    path = folder / f"{cell}.lef"
    path.write_text(f"VERSION 5.7 ;\n\nMACRO {cell}\n  CLASS CORE ;\n  SIZE {size}\n"
                    f"  SITE CoreSite ;\nEND {cell}\n\nEND LIBRARY\n")
    return path


def write_config(folder, rows):
    """A sign-off TOML with one area row per (cell, max)."""
    path = folder / "signoff.toml"
    path.write_text("".join(f'[[spec]]\nname = "{cell}_area"\nfigure = "{cell}.area_um2"\nmax = {limit}\n\n'
                            for cell, limit in rows))
    return path


# ---- committed layouts ------------------------------------------------------

def test_listed_misses():
    compare(check(), load_misses())


LIST_CASES = {
    "one too few":  (lambda text: text[:text.rindex("[[miss]]")],
                     ["found but not listed: rosum_fa_1_area (rosum_fa_1): 36 sites, 65.3184 um2 "
                      "against 32.6592 um2"]),
    "wrong sites":  (lambda text: text.replace("sites  = 10", "sites  = 9"),
                     ["found but not listed: rosum_xor2tg_1_area (rosum_xor2tg_1): 10 sites, 18.1440 um2 "
                      "against 16.3296 um2",
                      "listed but not found: rosum_xor2tg_1_area (rosum_xor2tg_1): 9 sites, 18.1440 um2 "
                      "against 16.3296 um2"]),
}


@pytest.mark.parametrize("change, lines", LIST_CASES.values(), ids=LIST_CASES.keys())
def test_list_differs(tmp_path, change, lines):
    path = tmp_path / MISSES_PATH.name
    path.write_text(change(MISSES_PATH.read_text()))
    with pytest.raises(AreaError) as error:
        compare(check(), load_misses(path), path)
    message = str(error.value).splitlines()
    assert message[0] == f"area misses differ from {path}:"
    assert [line.strip() for line in message[1:]] == lines


# ---- limits -----------------------------------------------------------------
# The cell is 10 sites wide; the second limit is that of a cell 0.005 um
# narrower, so the cell is one grid step too wide.

@pytest.mark.parametrize("limit, met", [(MIDDLE, True), (round(4.795 * 3.78, 4), False)],
                         ids=["at the limit", "one grid step over"])
def test_limit(tmp_path, limit, met):
    write_lef(tmp_path, "cell")
    [result] = check(write_config(tmp_path, [("cell", limit)]), tmp_path)
    assert (result.area, result.sites, result.met) == (MIDDLE, 10, met)


# Each limit fits its own cell only, so a swap of cells or limits is a miss.
@pytest.mark.parametrize("rows", [[("small", SMALL), ("large", LARGE)], [("large", LARGE), ("small", SMALL)]],
                         ids=["small first", "large first"])
def test_each_row_its_own(tmp_path, rows):
    write_lef(tmp_path, "small", "4.320 BY 3.780 ;")
    write_lef(tmp_path, "large", "6.720 BY 3.780 ;")
    results = check(write_config(tmp_path, rows), tmp_path)
    assert [(result.row, result.sites, result.area, result.limit, result.met) for result in results] == \
        [(f"{cell}_area", {"small": 9, "large": 14}[cell], limit, limit, True) for cell, limit in rows]
    swapped = check(write_config(tmp_path, [("small", LARGE), ("large", SMALL)]), tmp_path)
    assert [result.met for result in swapped] == [True, False]


def test_no_layout(tmp_path):
    [result] = check(write_config(tmp_path, [("cell", SMALL)]), tmp_path)
    assert (result.area, result.sites, result.met, result.reason) == (None, None, False, NO_LAYOUT)


# ---- unreadable input -------------------------------------------------------

FAULTS = {
    "no max":       ("config", lambda text: text.replace("max = 18.144\n", ""), "no max"),
    "no macro":     ("lef", lambda text: text.replace("cell", "other"), "no MACRO cell"),
    "no size":      ("lef", lambda text: text.replace("  SIZE 4.800 BY 3.780 ;\n", ""), "has no SIZE"),
    "garbled size": ("lef", lambda text: text.replace("BY 3.780", "3.780"), "garbled SIZE line"),
    "off the grid": ("lef", lambda text: text.replace("4.800", "4.805"), "not a whole number of 0.48 um sites"),
    "wrong height": ("lef", lambda text: text.replace("3.780", "3.920"), "3.920 um high, not 3.78"),
}


@pytest.mark.parametrize("target, change, message", FAULTS.values(), ids=FAULTS.keys())
def test_fault(tmp_path, target, change, message):
    paths = {"lef": write_lef(tmp_path, "cell"), "config": write_config(tmp_path, [("cell", MIDDLE)])}
    paths[target].write_text(change(paths[target].read_text()))
    with pytest.raises(AreaError, match=f"^{re.escape(str(paths[target]))}: .*{message}"):
        check(paths["config"], tmp_path)


def test_config_missing(tmp_path):
    with pytest.raises(AreaError, match="signoff.toml: sign-off configuration not found"):
        check(tmp_path / "signoff.toml", tmp_path)


# ---- command line -----------------------------------------------------------

def test_command_line(tmp_path, capsys):
    assert area.main([]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [row[:6] for row in rows] == [
        ["rosum_xor2tg_1_area", "rosum_xor2tg_1", "10", "18.1440", "16.3296", "missed"],
        ["rosum_xnor2tg_1_area", "rosum_xnor2tg_1", "11", "19.9584", "16.3296", "missed"],
        ["rosum_maj3_1_area", "rosum_maj3_1", "28", "50.8032", "18.1440", "missed"],
        ["rosum_ha_1_area", "rosum_ha_1", "16", "29.0304", "23.5872", "missed"],
        ["rosum_lcafa3_1_area", "rosum_lcafa3_1", "22", "39.9168", "23.5872", "missed"],
        ["rosum_lcafa2_1_area", "rosum_lcafa2_1", "20", "36.2880", "25.4016", "missed"],
        ["rosum_fa_1_area", "rosum_fa_1", "36", "65.3184", "32.6592", "missed"],
        ["rosum_fa_2_area", "rosum_fa_2", "37", "67.1328", "70.7616", "met"]]
    assert area.main(["--config", str(tmp_path / "signoff.toml")]) == 1
    assert "sign-off configuration not found" in capsys.readouterr().err
    assert area.main(["--lef", str(tmp_path / "lef")]) == 1
    assert "LEF folder not found" in capsys.readouterr().err
