# ----------------------------------------------------------------------------
# test_char_run.py   characteriser runs on kit cells at one grid point
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rosum.char import libread
from rosum.char.characterise import characterise
from rosum.char.corners import DATASHEET, load_corners
from rosum.char.liberty import write_liberty
from rosum.char.logic import cell_logic

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
GRID = ([DATASHEET[0]], [DATASHEET[1]])


@pytest.fixture(scope="module")
def corner():
    return load_corners(ROOT / "signoff" / "rosum.limits.toml", ["typ_1p20V_25C"])[0]


def run(cells, netlists, corner, folder):
    for path in netlists.values():
        assert path.is_file(), f"{path} is missing: run `make kit`"
    return characterise(cells, [corner], netlists, folder, 4, GRID)


# ---- edges that switch no output --------------------------------------------

@pytest.fixture(scope="module")
def and2(corner, tmp_path_factory):
    cell = cell_logic("sg13g2_and2_1", ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"])
    netlists = {cell.name: EXTRACTED / "sg13g2_and2_1.spice"}
    return run([cell], netlists, corner, tmp_path_factory.mktemp("and2"))[(cell.name, corner.name)]


def test_silent_states_get_input_energy(and2):
    assert [(entry["pin"], entry["state"]) for entry in and2.silent] == [("A", {"B": 0}), ("B", {"A": 0})]
    switching = max(abs(arc.tables[edge]["energy"][0][0]) for arc in and2.arcs for edge in ("rise", "fall"))
    for entry in and2.silent:
        for edge in ("rise", "fall"):
            assert len(entry[edge]) == 1
            assert abs(entry[edge][0]) < switching


def test_silent_energy_in_liberty(and2, corner, tmp_path):
    # a one-point run fills a single column, so the row is widened to the grid for the writer
    for entry in and2.silent:
        for edge in ("rise", "fall"):
            entry[edge] = entry[edge] * 7
    for arc in and2.arcs:
        for tables in arc.tables.values():
            for kind in tables:
                tables[kind] = [row * 7 for row in tables[kind]] * 7
    path = tmp_path / "and2.lib"
    write_liberty(path, corner, [and2], {"sg13g2_and2_1": 1.0})
    pin = libread.read(path).child("cell", "sg13g2_and2_1").child("pin", "A")
    groups = pin.children("internal_power")
    assert [group.attributes["when"] for group in groups] == ["!B"]
    assert {child.kind for child in groups[0].groups} == {"rise_power", "fall_power"}


# ---- one edge that switches two outputs -------------------------------------

@pytest.fixture(scope="module")
def pair(corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    netlist = folder / "rosum_case_pair.spice"
    netlist.write_text("\n".join([
        "* two kit inverters in series, so that an edge of A switches Y and Z",
        f".include {EXTRACTED / 'sg13g2_inv_1.spice'}",
        ".subckt rosum_case_pair A Y Z VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        "X2 Z Y VDD VSS sg13g2_inv_1",
        ".ends rosum_case_pair",
        "",
    ]))
    cell = cell_logic("rosum_case_pair", ["A"], {"Y": "!A", "Z": "A"}, ["A", "Y", "Z", "VDD", "VSS"])
    single = cell_logic("sg13g2_inv_1", ["A"], {"Y": "!A"}, ["A", "Y", "VDD", "VSS"])
    results = run([cell, single], {cell.name: netlist, single.name: EXTRACTED / "sg13g2_inv_1.spice"},
                  corner, folder)
    return results[(cell.name, corner.name)], results[(single.name, corner.name)]


def test_shared_event_has_both_groups(pair):
    result, _ = pair
    assert sorted((arc.output, arc.sense) for arc in result.arcs) == \
        [("Y", "negative_unate"), ("Z", "positive_unate")]
    assert result.silent == []


def test_shared_event_energy_is_booked(pair):
    # A rising is one event in which Y falls and Z rises; each group books half of it
    result, _ = pair
    arcs = {arc.output: arc for arc in result.arcs}
    for output, edge in (("Y", "fall"), ("Z", "rise"), ("Y", "rise"), ("Z", "fall")):
        assert arcs[output].tables[edge]["energy"][0][0] > 0
