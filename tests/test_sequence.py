# ----------------------------------------------------------------------------
# test_sequence.py   vector-sequence energy against the Liberty sum
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rosum.char import libread
from rosum.char.characterise import characterise
from rosum.char.corners import DATASHEET, load_corners
from rosum.char.liberty import write_liberty
from rosum.char.logic import CellLogic, CharError, cell_logic
from rosum.char.sequence import (LIMIT, SPACING, book, check_wave, compare, edge_circuit, leakage, main,
                                  slot_energies, walk)
from stand_ins import pair_netlist, widen

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
LIBERTY = CASES / "sequence_case.lib"
EXTRACTED = ROOT / "build" / "extracted"
CELL = "rosum_case_and"
FJ = 1e-15


def run(capsys, *arguments):
    status = main([*arguments, "--root", str(ROOT)])
    return status, capsys.readouterr()


# ---- limit ------------------------------------------------------------------

@pytest.mark.parametrize("factor, failing", [(1 + LIMIT + 1e-3, True), (1 - LIMIT - 1e-3, True),
                                             (1 + LIMIT - 1e-3, False), (1 - LIMIT + 1e-3, False)],
                         ids=["over past", "under past", "over inside", "under inside"])
def test_limit(factor, failing):
    problems = compare(100 * FJ, 100 * FJ * factor)
    assert len(problems) == (1 if failing else 0)
    assert all(problem.endswith("past 10 %") for problem in problems)


def test_no_simulated_energy():
    assert compare(0.0, 100 * FJ) == ["ngspice energy 0 J is not positive"]


# ---- sequence ---------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_every_edge_once_each_way(count):
    codes = edge_circuit(count)
    steps = list(zip(codes, codes[1:]))
    assert codes[0] == codes[-1] == 0
    assert all(bin(old ^ new).count("1") == 1 for old, new in steps)
    assert len(steps) == len(set(steps)) == count * 2 ** count


def test_walk_without_inputs():
    with pytest.raises(CharError, match="^rosum_case_none: no inputs to walk$"):
        walk(CellLogic("rosum_case_none", [], {}, ["VDD", "VSS"]))


AND = cell_logic("rosum_case_and", ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"])


def test_one_output_walk():
    assert [(event.label, event.switched) for event in walk(AND)] == [
        ("A rise when !B", "none"),
        ("A fall when !B", "none"),
        ("B rise when !A", "none"),
        ("A rise when B", "X rise"),
        ("B fall when A", "X fall"),
        ("B rise when A", "X rise"),
        ("A fall when B", "X fall"),
        ("B fall when !A", "none"),
    ]


# LCAFA2 written without ?:
LCAFA = cell_logic("rosum_case_lcafa", ["A", "B", "C"], {"SUM": "C & !B | !C & (A ^ B)", "COUT": "C"},
                   ["A", "B", "C", "SUM", "COUT", "VDD", "VSS"])


def test_two_output_walk():
    events = walk(LCAFA)
    assert [(event.label, event.switched) for event in events] == [
        ("A rise when !B&!C", "SUM rise"),
        ("A fall when !B&!C", "SUM fall"),
        ("B rise when !A&!C", "SUM rise"),
        ("A rise when B&!C", "SUM fall"),
        ("A fall when B&!C", "SUM rise"),
        ("B fall when !A&!C", "SUM fall"),
        ("C rise when !A&!B", "SUM rise COUT rise"),
        ("A rise when !B&C", "none"),
        ("A fall when !B&C", "none"),
        ("B rise when !A&C", "SUM fall"),
        ("A rise when B&C", "none"),
        ("B fall when A&C", "SUM rise"),
        ("B rise when A&C", "SUM fall"),
        ("C fall when A&B", "COUT fall"),
        ("B fall when A&!C", "SUM rise"),
        ("C rise when A&!B", "COUT rise"),
        ("C fall when A&!B", "COUT fall"),
        ("B rise when A&!C", "SUM fall"),
        ("C rise when A&B", "COUT rise"),
        ("A fall when B&C", "none"),
        ("C fall when !A&B", "SUM rise COUT fall"),
        ("C rise when !A&B", "SUM fall COUT rise"),
        ("B fall when !A&C", "SUM rise"),
        ("C fall when !A&!B", "SUM fall COUT fall"),
    ]
    assert events[0].before == events[-1].after == {"A": 0, "B": 0, "C": 0}
    assert [event.start for event in events] == pytest.approx(
        [events[0].start + number * SPACING for number in range(24)], rel=0, abs=1e-15)


# ---- Liberty sum by hand ----------------------------------------------------
# At the datasheet point each table is read halfway along the slew and a quarter
# along the load: A to X rise is 0.5 (0.75 0.002 + 0.25 0.004) + 0.5 (0.75 0.006 +
# 0.25 0.008) = 4.5 fJ, and the input tables are the mean of their two entries.
# Each rising X adds 23.4 fF times 1.2 V squared, 33.696 fJ. The walk enters each
# of the four states twice and leaves it 2 ns later (the first and the last stay
# in all zeros add up to 2 ns), so leakage is (100 + 200 + 300 + 400) pW times 4 ns.

HAND = [-1.0, 2.0, -2.0, 4.5 + 33.696, 3.25, 5.5 + 33.696, 2.25, 3.0]


def test_sum_by_hand():
    top = libread.read(LIBERTY)
    cell = cell_logic(CELL, ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"])
    events = walk(cell)
    book(top, top.child("cell", CELL), cell, events, DATASHEET[0], {"X": DATASHEET[1]}, 1.2, LIBERTY.name)
    assert [event.booked / FJ for event in events] == pytest.approx(HAND, rel=1e-9, abs=0)
    energy = leakage(top, top.child("cell", CELL), cell, events, len(events) * SPACING, LIBERTY.name)
    assert energy / FJ == pytest.approx(0.004, rel=1e-9, abs=0)


# ---- waveform ---------------------------------------------------------------
# an inverter's two edges, Y sampled midway between them and at each edge

INVERTER = cell_logic("rosum_case_inv", ["A"], {"Y": "!A"}, ["A", "Y", "VDD", "VSS"])


def inverter_wave():
    events = walk(INVERTER)
    stop = len(events) * SPACING
    times = [0.0]
    for event in events:
        times += [event.start, event.start + SPACING / 2]
    times.append(stop)
    levels = [1.2, 1.2, 0.0, 0.0, 1.2, 1.2]
    return events, stop, {"time": times, "v(y)": levels, "i(vvdd)": [-1e-6] * len(times)}


# sample 3 is Y low after A rise, sample 5 Y high at the end
SETTLED_CASES = {
    "low past":    (3, 0.01 * 1.2 + 1e-3, r"Y is 0.013 V after A rise \(2.050 ns\), not settled low$"),
    "low inside":  (3, 0.01 * 1.2 - 1e-3, None),
    "high past":   (5, 0.99 * 1.2 - 1e-3, r"Y is 1.187 V at the end \(4.000 ns\), not settled high$"),
    "high inside": (5, 0.99 * 1.2 + 1e-3, None),
}


@pytest.mark.parametrize("sample, level, message", SETTLED_CASES.values(), ids=SETTLED_CASES.keys())
def test_wave_settled(sample, level, message):
    events, stop, wave = inverter_wave()
    wave["v(y)"][sample] = level
    if message:
        with pytest.raises(CharError, match=message):
            check_wave(wave, INVERTER, events, stop, 1.2)
    else:
        check_wave(wave, INVERTER, events, stop, 1.2)


def test_wave_cut_short():
    events, stop, wave = inverter_wave()
    wave["time"][-1] = stop - 0.1e-9
    with pytest.raises(CharError, match="ngspice stopped at 3.9e-09 s of 4e-09 s"):
        check_wave(wave, INVERTER, events, stop, 1.2)


# 1 uA from 1.2 V, split at the start of the second edge
def test_slot_energies():
    events, stop, wave = inverter_wave()
    lengths = [events[1].start, stop - events[1].start]
    expected = [1.2e-6 * length for length in lengths]
    assert slot_energies(wave, events, 1.2) == pytest.approx(expected, rel=1e-9, abs=0)


# ---- missing and garbled inputs ---------------------------------------------

def test_liberty_missing(tmp_path, capsys):
    status, output = run(capsys, CELL, "--lib", str(tmp_path / "none.lib"),
                         "--netlist", str(tmp_path / f"{CELL}.spice"))
    assert status == 1
    assert re.search(r"^error: .*none.lib: cannot be read", output.err)


GARBLED = {
    "truncated":      (lambda text: text[:text.index("pin (X)")], "line end: ends too early"),
    "silent uncovered": (lambda text: text.replace('when : "!B";', 'when : "B";'),
                         f"{CELL} A rise when !B: switches no output and no input-pin internal_power covers it"),
    "indexes swapped": (lambda text: text.replace("variable_1 : input_transition_time;\n    variable_2",
                                                  "variable_2 : input_transition_time;\n    variable_1"),
                        "template variables"),
    "other corner":   (lambda text: text.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
                       "nom_voltage is 1.08, corner typ_1p20V_25C has 1.2"),
}


@pytest.mark.parametrize("change, message", GARBLED.values(), ids=GARBLED.keys())
def test_liberty_garbled(tmp_path, capsys, change, message):
    text = LIBERTY.read_text()
    path = tmp_path / LIBERTY.name
    path.write_text(change(text))
    assert path.read_text() != text
    status, output = run(capsys, CELL, "--lib", str(path), "--netlist", str(tmp_path / f"{CELL}.spice"))
    assert status == 1
    assert message in output.err


def test_netlist_missing(tmp_path, capsys):
    status, output = run(capsys, CELL, "--lib", str(LIBERTY), "--netlist", str(tmp_path / f"{CELL}.spice"))
    assert status == 1
    assert f"error: {CELL}: extracted netlist" in output.err and "is missing" in output.err


def test_cell_absent(tmp_path, capsys):
    status, output = run(capsys, "rosum_case_absent", "--lib", str(LIBERTY),
                         "--netlist", str(EXTRACTED / "sg13g2_and2_1.spice"))
    assert status == 1
    assert output.err == "error: sequence_case.lib: no cell rosum_case_absent\n"


# ---- real runs --------------------------------------------------------------
# characterised at the datasheet point only, as in tests/test_char_run.py

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    corner = load_corners(ROOT / "signoff" / "rosum.limits.toml", ["typ_1p20V_25C"])[0]
    pair = pair_netlist(folder)

    # Y rather than A drives the AND, so that B moves the delay of Y. With A on both
    # gates the two states of A to Y tie in delay and the probes may part them anyway.
    fanout = folder / "rosum_case_fanout.spice"
    fanout.write_text("\n".join([
        "* an edge of A switches Y alone when B is low, and X with Y when B is high",
        f".include {EXTRACTED / 'sg13g2_inv_1.spice'}",
        f".include {EXTRACTED / 'sg13g2_and2_1.spice'}",
        ".subckt rosum_case_fanout A B X Y VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        "X2 X Y B VDD VSS sg13g2_and2_1",
        ".ends rosum_case_fanout",
        "",
    ]))
    cells = [cell_logic("sg13g2_and2_1", ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"]),
             cell_logic("rosum_case_pair", ["A"], {"Y": "!A", "Z": "A"}, ["A", "Y", "Z", "VDD", "VSS"]),
             cell_logic("rosum_case_fanout", ["A", "B"], {"X": "!A & B", "Y": "!A"},
                        ["A", "B", "X", "Y", "VDD", "VSS"])]
    netlists = {"sg13g2_and2_1": EXTRACTED / "sg13g2_and2_1.spice", "rosum_case_pair": pair,
                "rosum_case_fanout": fanout}
    for path in netlists.values():
        assert path.is_file(), f"{path} is missing: run `make kit`"
    results = characterise(cells, [corner], netlists, folder / "char", 4, ([DATASHEET[0]], [DATASHEET[1]]))
    for result in results.values():
        widen(result)
    write_liberty(folder / "sequence.lib", corner, list(results.values()), {name: 1.0 for name in netlists})
    return folder, netlists


REAL = {
    "sg13g2_and2_1":     "4 switch no output, 4 switch one output",
    "rosum_case_pair":   "2 switch 2 outputs at once",
    "rosum_case_fanout": "2 switch no output, 4 switch one output, 2 switch 2 outputs at once",
}


@pytest.mark.parametrize("cell, events", REAL.items(), ids=REAL.keys())
def test_real_run(characterised, capsys, cell, events):
    folder, netlists = characterised
    status, output = run(capsys, cell, "--lib", str(folder / "sequence.lib"), "--netlist", str(netlists[cell]),
                         "--work", str(folder / cell))
    print(output.out + output.err)
    assert status == 0, output.out + output.err
    assert f"events: {events}\n" in output.out
    assert "sequence energy: PASS\n" in output.out


def test_fanout_groups(characterised):
    folder, _ = characterised
    pin = libread.read(folder / "sequence.lib").child("cell", "rosum_case_fanout").child("pin", "Y")
    assert [(group.attributes["related_pin"], group.attributes["when"])
            for group in pin.children("internal_power")] == [("A", "!B"), ("A", "B")]


# Booked from one group with B high, this edge took half of the run in which X
# switches too, about two and a half times its own energy.
def test_fanout_edge_alone(characterised, capsys):
    folder, netlists = characterised
    status, output = run(capsys, "rosum_case_fanout", "--lib", str(folder / "sequence.lib"),
                         "--netlist", str(netlists["rosum_case_fanout"]), "--work", str(folder / "fanout_edge"))
    print(output.out + output.err)
    assert status == 0, output.out + output.err
    found = re.search(r"^ .* A rise when !B +Y fall +(-?\d+\.\d+) +(-?\d+\.\d+) ", output.out, re.MULTILINE)
    assert found, "no line for A rise when !B"
    simulated, booked = (float(value) * FJ for value in found.groups())
    assert compare(simulated, booked) == []


# ---- rosum_lcafa2_1 ------------------------------------------------------------
# The committed typical Liberty against the netlist that signoff extract wrote
# (DR-9 and DR-10). C rising with A and B low switches SUM and COUT at once,
# and A with C high switches nothing.

def test_lcafa2_sequence(tmp_path, capsys):
    netlist = ROOT / "build" / "extracted" / "rosum_lcafa2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run `make`"
    status, output = run(capsys, "rosum_lcafa2_1", "--lib", str(ROOT / "lib" / "rosum_typ_1p20V_25C.lib"),
                         "--netlist", str(netlist), "--work", str(tmp_path))
    print(output.out + output.err)
    assert status == 0, output.out + output.err
    assert "events: 4 switch no output, 16 switch one output, 4 switch 2 outputs at once\n" in output.out
    assert re.search(r"  7  12\.050  C rise when !A&!B        SUM rise COUT rise", output.out)
    assert "sequence energy: PASS\n" in output.out
