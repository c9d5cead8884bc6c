# ----------------------------------------------------------------------------
# test_datasheet.py   figures, mappings and inputs of the datasheet generator
# ----------------------------------------------------------------------------
# The kit cells' characterisation is run by `make datasheet`, and sign-off's
# rebuilt check holds the committed datasheet and plots to that run. These
# tests hold the parts that need no simulation.

import re
from pathlib import Path

import pytest

from rosum import datasheet
from rosum.char.corners import LOADS
from rosum.char.logic import cell_logic
from rosum.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "rosum_typ_1p20V_25C.lib"


# ---- a figure against the Liberty file --------------------------------------

# Read from lib/rosum_typ_1p20V_25C.lib by opening it at rosum_xor2tg_1: the
# cell_rise table of A to X when !B, row 0.0966 and column 0.0234, is
# 0.2048 ns, the largest of the cell's eight tables at that point; its last
# column, at 0.3 pF, is 1.39 ns. Pin A has capacitance 0.003437 pF, the cell
# 227.1 pW of leakage and 18.144 um2.
def test_figures_match_the_liberty_read_by_hand():
    library = datasheet.read_liberty(TYPICAL)
    figures = datasheet.liberty_figures(library, "rosum_xor2tg_1", ["A", "B"], ["X"], TYPICAL)
    assert figures.delay == pytest.approx(204.8, abs=0.05)
    assert figures.curve[LOADS.index(0.3)] >= 1390.0 - 0.05
    assert figures.capacitance["A"] == pytest.approx(3.437, abs=0.0005)
    assert figures.leakage == pytest.approx(227.1)
    assert figures.area == pytest.approx(18.144)


def test_committed_datasheet_shows_that_figure():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    assert re.search(r"\* - rosum_xor2tg_1\n     - typ_1p20V_25C\n     - 204\.8\n", text)


# ---- worst of unequal values, in both orders --------------------------------

@pytest.mark.parametrize("values", [[(1.5, "a"), (2.5, "b")], [(2.5, "b"), (1.5, "a")]])
def test_worst_takes_the_largest(values):
    assert datasheet.worst(values, "case") == (2.5, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError, match="case: nothing to take the worst of"):
        datasheet.worst([], "case")


# An inverter on A feeds a NAND with B: the path from A passes both cells and
# the path from B only the NAND, so either may be the worse.
CHAIN = datasheet.Mapping("CHAIN", ["A", "B", "Y"],
                          [("sg13g2_inv_1", {"A": "A", "Y": "n"}),
                           ("sg13g2_nand2_1", {"A": "n", "B": "B", "Y": "Y"})], {})
LOGIC = {"sg13g2_inv_1": cell_logic("sg13g2_inv_1", ["A"], {"Y": "!(A)"}, ["Y", "A", "VDD", "VSS"]),
         "sg13g2_nand2_1": cell_logic("sg13g2_nand2_1", ["A", "B"], {"Y": "!(A & B)"},
                                      ["Y", "A", "B", "VDD", "VSS"])}


@pytest.mark.parametrize("delays, expected", [
    ({("sg13g2_inv_1", "A"): 30.0, ("sg13g2_nand2_1", "A"): 40.0, ("sg13g2_nand2_1", "B"): 50.0}, 70.0),
    ({("sg13g2_inv_1", "A"): 5.0, ("sg13g2_nand2_1", "A"): 40.0, ("sg13g2_nand2_1", "B"): 50.0}, 50.0),
])
def test_worst_path_sums_cells_along_it(delays, expected):
    arrivals, drivers = datasheet.path_delays(CHAIN, LOGIC, lambda cell, pin, net: delays[(cell, pin)])
    assert arrivals == {"Y": pytest.approx(expected)}
    assert drivers["Y"] == "sg13g2_nand2_1"
    assert drivers["n"] == "sg13g2_inv_1"


def test_loop_fails():
    loop = datasheet.Mapping("LOOP", ["A", "Y"], [("sg13g2_nand2_1", {"A": "A", "B": "Y", "Y": "Y"})], {})
    with pytest.raises(DatasheetError, match="LOOP: a net is driven by nothing or by a loop"):
        datasheet.path_delays(loop, LOGIC, lambda cell, pin, net: 1.0)


# A curve over the 7 loads of the grid, 1 fF to 300 fF, read between them.
def test_at_load():
    curve = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
    assert datasheet.at_load(curve, 1.0) == pytest.approx(10.0)
    assert datasheet.at_load(curve, 23.4) == pytest.approx(20.0)
    assert datasheet.at_load(curve, 12.2) == pytest.approx(15.0)
    assert datasheet.at_load(curve, 300.0) == pytest.approx(70.0)
    # past 300 fF the last segment, 180 fF to 300 fF, goes on
    assert datasheet.at_load(curve, 420.0) == pytest.approx(80.0)
    with pytest.raises(DatasheetError, match="load 0.9 fF lies below the grid"):
        datasheet.at_load(curve, 0.9)


# ---- kit mappings against the cells' functions ------------------------------

KIT = {
    "sg13g2_xor2_1": cell_logic("sg13g2_xor2_1", ["A", "B"], {"X": datasheet.liberty_function("(A^B)")},
                                ["X", "A", "B", "VDD", "VSS"]),
    "sg13g2_xnor2_1": cell_logic("sg13g2_xnor2_1", ["A", "B"], {"Y": datasheet.liberty_function("!(A^B)")},
                                 ["Y", "A", "B", "VDD", "VSS"]),
    "sg13g2_and2_1": cell_logic("sg13g2_and2_1", ["A", "B"], {"X": datasheet.liberty_function("(A*B)")},
                                ["X", "A", "B", "VDD", "VSS"]),
}
HALF_ADDER = cell_logic("rosum_ha_1", ["A", "B"], {"SUM": "A ^ B", "COUT": "A & B"},
                        ["A", "B", "SUM", "COUT", "VDD", "VSS"])


def test_committed_mapping_computes_the_function():
    mappings = datasheet.read_mappings(ROOT / datasheet.MAPPING_PATH)
    datasheet.check_mapping(mappings["HA"], HALF_ADDER, KIT)


def test_wrong_mapping_fails(tmp_path):
    text = (ROOT / datasheet.MAPPING_PATH).read_text()
    start = text.index("module HA(")
    module = text[start:text.index("endmodule", start)]
    wrong = module.replace("sg13g2_xor2_1", "sg13g2_xnor2_1").replace(".X(SUM)", ".Y(SUM)")
    path = tmp_path / "mapping.v"
    path.write_text(text.replace(module, wrong))
    with pytest.raises(DatasheetError, match="HA: SUM differs from rosum_ha_1 at A=0 B=0"):
        datasheet.check_mapping(datasheet.read_mappings(path)["HA"], HALF_ADDER, KIT)


def test_missing_mappings_fail(tmp_path):
    with pytest.raises(DatasheetError, match="mapping.v: kit mappings not found"):
        datasheet.read_mappings(tmp_path / "mapping.v")
    (tmp_path / "mapping.v").write_text("// nothing here\n")
    with pytest.raises(DatasheetError, match="mapping.v: no module"):
        datasheet.read_mappings(tmp_path / "mapping.v")


def test_liberty_function():
    expression = cell_logic("case", ["A1", "A2", "B1"], {"Y": datasheet.liberty_function("!((A1*A2)+B1)")},
                            ["Y", "A1", "A2", "B1"]).outputs["Y"]
    assert [expression.value({"A1": a, "A2": b, "B1": c})
            for a in (0, 1) for b in (0, 1) for c in (0, 1)] == [1, 0, 1, 0, 1, 0, 0, 0]


# ---- missing and garbled inputs ---------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="rosum_typ.lib: Liberty file not found"):
        datasheet.read_liberty(tmp_path / "rosum_typ.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "rosum_typ.lib"
    text = TYPICAL.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(DatasheetError, match="rosum_typ.lib"):
        datasheet.read_liberty(path)


def test_liberty_without_the_cell_fails():
    library = datasheet.read_liberty(TYPICAL)
    with pytest.raises(DatasheetError, match="no cell rosum_absent_1"):
        datasheet.liberty_figures(library, "rosum_absent_1", ["A"], ["Y"], TYPICAL)


def test_liberty_with_a_garbled_table_fails(tmp_path):
    path = tmp_path / "rosum_typ.lib"
    text = TYPICAL.read_text()
    path.write_text(text.replace('"0.1081, 0.2048, 0.2715', '"0.1081, 0.2O48, 0.2715', 1))
    library = datasheet.read_liberty(path)
    with pytest.raises(DatasheetError, match="not a list of numbers"):
        datasheet.liberty_figures(library, "rosum_xor2tg_1", ["A", "B"], ["X"], path)


def test_lef_width():
    assert datasheet.cell_width(ROOT / "lef" / "rosum_xor2tg_1.lef", "rosum_xor2tg_1") == (10, pytest.approx(4.8))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="rosum_xor2tg_1.lef: LEF not found"):
        datasheet.cell_width(tmp_path / "rosum_xor2tg_1.lef", "rosum_xor2tg_1")


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "rosum_xor2tg_1.lef"
    text = (ROOT / "lef" / "rosum_xor2tg_1.lef").read_text()
    path.write_text(text.replace("SIZE 4.800 BY", "SIZE 4.8OO BY"))
    with pytest.raises(DatasheetError, match="garbled SIZE"):
        datasheet.cell_width(path, "rosum_xor2tg_1")


def test_every_cell_has_a_mapping():
    names = set(re.findall(r"^\[cell\.(\w+)\]", (ROOT / "cells" / "library.toml").read_text(), re.M))
    assert names == set(datasheet.MAPPINGS)
