# ----------------------------------------------------------------------------
# test_benches.py   swing deck and its specification rows
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from rosum import benches
from rosum.char.logic import CharError, cell_logic, load_library

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "cells" / "library.toml"
CONFIG = ROOT / "signoff" / "rosum.toml"


def test_gray_order_visits_every_vector_once():
    for count in (1, 2, 3):
        order = benches.gray(count)
        assert sorted(order) == list(range(2 ** count))
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_samples_follow_the_function():
    cell = cell_logic("rosum_case_and", ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"])
    deck = benches.swing_deck([cell])
    # vectors 00, 01, 11, 10: only the third is high
    assert ".meas tran rosum_case_and_x_low param='max(max(rosum_case_and_x_0,rosum_case_and_x_1)," \
           "rosum_case_and_x_3)/vdd'" in deck
    assert ".meas tran rosum_case_and_x_high param='rosum_case_and_x_2/vdd'" in deck
    times = [float(time) for time in re.findall(r"find v\(rosum_case_and_x\) at=([0-9.]+)n", deck)]
    assert times == [2.0, 4.0, 6.0, 8.0]
    # each sample lies 2 ns after the edge that set its vector, before the next edge starts
    assert "vb b 0 pwl(0n {0} 2n {0} 2.161n {vdd} 6n {vdd} 6.161n {0})" in deck


def test_constant_output_is_refused():
    cell = cell_logic("rosum_case_const", ["A"], {"X": "A | !A"}, ["A", "X", "VDD", "VSS"])
    with pytest.raises(CharError, match="does not take both levels"):
        benches.swing_deck([cell])


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "swing.sp").read_text() == benches.swing_deck(load_library(LIBRARY))


def test_every_output_has_both_rows():
    rows = {row["figure"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    for cell in load_library(LIBRARY):
        for output in cell.outputs:
            net = f"{cell.name}_{output}".lower()
            assert rows[f"swing.{net}_low"]["max"] == 0.05
            assert rows[f"swing.{net}_high"]["min"] == 0.95
