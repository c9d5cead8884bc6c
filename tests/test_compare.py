# ----------------------------------------------------------------------------
# test_compare.py   two cells side by side with the kit mapping
# ----------------------------------------------------------------------------

import os
import re
import shutil
from pathlib import Path

import pytest

from rosum import compare
from rosum.char import libread
from rosum.char.corners import DATASHEET
from rosum.compare import CORNERS, KIT_CELL, KIT_PINS, ROWS, CompareError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TYPICAL = ROOT / "lib" / "rosum_typ_1p20V_25C.lib"

# rosum_lcafa1_1 is not drawn yet, and rosum_lcafa2_1 has the same pins
PAIR = ("rosum_lcafa2_1", "rosum_lcafa4_1")


def one_cell_liberty(folder, groups):
    """A Liberty whose SUM has one timing group from A per (cell_rise, cell_fall) in ns."""
    def scalar(kind, value):
        return (f'{kind} (scalar) {{ index_1 ("{DATASHEET[0]}"); index_2 ("{DATASHEET[1]}"); '
                f'values ("{value}"); }}')

    timings = "".join(f'timing () {{ related_pin : "A"; {scalar("cell_rise", rise)} '
                      f'{scalar("cell_fall", fall)} }}\n' for rise, fall in groups)
    path = folder / "worst_case.lib"
    path.write_text('library (worst_case) {\n'
                    '  time_unit : "1ns"; leakage_power_unit : "1pW"; voltage_unit : "1V";\n'
                    '  capacitive_load_unit (1,pf);\n'
                    '  cell (rosum_case) {\n'
                    '    pin (A) { direction : input; }\n'
                    f'    pin (SUM) {{ direction : output;\n{timings}    }}\n'
                    '  }\n'
                    '}\n')
    return path


# ---- worst delay ------------------------------------------------------------

@pytest.mark.parametrize("groups", [[(0.12, 0.31)], [(0.31, 0.12)],
                                    [(0.12, 0.15), (0.2, 0.31)], [(0.2, 0.31), (0.12, 0.15)]],
                         ids=["fall larger", "rise larger", "second group larger", "first group larger"])
def test_worst_delay(tmp_path, groups):
    path = one_cell_liberty(tmp_path, groups)
    cell = compare.read_liberty(path).child("cell", "rosum_case")
    assert compare.worst_delay(cell, "A", "SUM", path) == 0.31


# ---- OpenSTA against the kit's table ----------------------------------------
# C drives one sg13g2_xnor2_1 straight at the datasheet slew and load, so the
# path is the worst of that pin's cell_rise and cell_fall entries.

@pytest.mark.parametrize("corner", CORNERS)
def test_mapping_c_to_sum_is_the_kit_entry(corner):
    path = KIT / "lib" / f"sg13g2_stdcell_{corner}.lib"
    pin = KIT_PINS["C"][1]
    output = libread.read(path).child("cell", KIT_CELL).child("pin", "Y")
    entries = [libread.entry(table, f"{path} {pin}", *DATASHEET)
               for timing in output.children("timing") if timing.attributes["related_pin"] == pin
               for table in timing.groups if table.kind in ("cell_rise", "cell_fall")]
    assert len(entries) >= 2
    assert compare.sta_delays(path)["C"] == pytest.approx(max(entries), abs=1e-4)


# ---- read failures ----------------------------------------------------------

def test_missing_liberty(tmp_path, capsys):
    for folder in ("lef", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    status = compare.main([*PAIR, "--report", str(tmp_path / "pair.rst"), "--root", str(tmp_path)])
    assert status == 1
    assert f"{tmp_path / 'lib' / TYPICAL.name}: Liberty file not found" in capsys.readouterr().err
    assert not (tmp_path / "pair.rst").exists()


def test_cell_absent_from_liberty():
    with pytest.raises(CompareError, match=f"^{re.escape(str(TYPICAL))}: no cell rosum_absent_1$"):
        compare.liberty_figures(TYPICAL, ["rosum_absent_1"])


def test_missing_lef(tmp_path):
    path = tmp_path / "rosum_lcafa4_1.lef"
    with pytest.raises(CompareError, match=f"^{re.escape(str(path))}: LEF not found$"):
        compare.lef_sites(path, "rosum_lcafa4_1")


def test_garbled_size(tmp_path):
    path = tmp_path / "rosum_lcafa4_1.lef"
    text = (ROOT / "lef" / path.name).read_text()
    assert "SIZE 10.560 BY" in text
    path.write_text(text.replace("SIZE 10.560 BY", "SIZE 10.56O BY"))
    with pytest.raises(CompareError, match=f"^{re.escape(str(path))}: MACRO rosum_lcafa4_1 has a garbled SIZE"):
        compare.lef_sites(path, "rosum_lcafa4_1")


# ---- committed pair ---------------------------------------------------------

def test_report_of_the_committed_pair(tmp_path):
    target = tmp_path / "pair.rst"
    assert compare.main([*PAIR, "--report", str(target), "--run", "a test run"]) == 0
    text = target.read_text()
    assert all(name in text for name in PAIR)
    assert "a test run" in text
    for _, label in ROWS:
        assert text.count(f"   * - {label}\n") >= len(CORNERS)
