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
from stand_ins import pair_netlist, widen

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
    widen(and2)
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
    netlist = pair_netlist(folder)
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
