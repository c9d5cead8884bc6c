# ----------------------------------------------------------------------------
# test_simulate.py   Verilog models against the error enumerator
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from rosum import metrics, simulate

ROOT = Path(__file__).resolve().parents[1]
VERILOG = ROOT / "verilog" / "rosum.v"
CASE = ROOT / "tests" / "cases" / "verilog" / "lcafa_case.v"
LCAFA2 = metrics.enumerate_cell("LCAFA2", metrics.CELLS["LCAFA2"])


def library_cells():
    return sorted(tomllib.loads((ROOT / "cells" / "library.toml").read_text())["cell"])


# ---- drawn cells ------------------------------------------------------------

def test_drawn_cells_match_enumerator(tmp_path):
    drawn = simulate.drawn(library_cells())
    assert {"rosum_lcafa2_1", "rosum_fa_1", "rosum_fa_2"} <= set(drawn)
    for cell in drawn:
        name = simulate.adder(cell)
        enumerated = metrics.enumerate_cell(name, metrics.ADDERS[name])
        assert simulate.mismatches(VERILOG, cell, enumerated, tmp_path) == []


# A second form of the LCAFA2 sum, written apart from equations 6 and 7.
def test_lcafa2_second_form(tmp_path):
    simulated = simulate.outputs(VERILOG, "rosum_lcafa2_1", tmp_path)
    for vector, (sum_bit, carry) in enumerate(simulated):
        a, b, c = vector & 1, (vector >> 1) & 1, (vector >> 2) & 1
        assert (sum_bit, carry) == (b ^ (a | c), c), f"C B A = {c}{b}{a}"


def test_every_enumerated_cell_is_a_library_name():
    assert sorted(simulate.CELLS) == ["rosum_fa_1"] + [f"rosum_lcafa{k}_1" for k in range(1, 5)]


def test_drives_share_their_adder():
    assert simulate.adder("rosum_fa_2") == simulate.adder("rosum_fa_1") == "FA"
    assert simulate.adder("rosum_lcafa4_4") == "LCAFA4"
    assert simulate.adder("rosum_xor2tg_1") is None
    assert simulate.adder("rosum_fa_x") is None
    assert simulate.drawn(["rosum_maj3_1", "rosum_fa_2", "rosum_lcafa1_1"]) == ["rosum_fa_2", "rosum_lcafa1_1"]


# ---- the harness on stand-in models ------------------------------------------

def test_stand_in_matches(tmp_path):
    assert simulate.mismatches(CASE, "rosum_case_lcafa2", LCAFA2, tmp_path) == []


def test_wrong_model_is_caught(tmp_path):
    # with C high LCAFA2 gives !B, which differs from A ^ B wherever A is 0
    problems = simulate.mismatches(CASE, "rosum_case_lcafa2_wrong", LCAFA2, tmp_path)
    assert problems == [
        "rosum_case_lcafa2_wrong: C B A = 100 gives Sum 0, Cout 1, the enumerator 1, 1",
        "rosum_case_lcafa2_wrong: C B A = 110 gives Sum 1, Cout 1, the enumerator 0, 1",
    ]


def test_floating_output_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="vector 0 gives Sum z"):
        simulate.outputs(CASE, "rosum_case_floating", tmp_path)


def test_missing_module_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        simulate.outputs(CASE, "rosum_case_absent", tmp_path)


def test_garbled_verilog_fails(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text(CASE.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        simulate.outputs(garbled, "rosum_case_lcafa2", tmp_path)
