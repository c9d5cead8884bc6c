# ----------------------------------------------------------------------------
# test_char.py   measurement code of the ngspice characteriser
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rosum.char import libread
from rosum.char.corners import load_corners
from rosum.char.libread import LibertyError
from rosum.char.logic import (CharError, Expression, cell_logic, load_library, verilog_condition,
                              when_text)
from rosum.char.measure import MeasureError, crossing, measure_edge, measure_silent, read_wave
from rosum.char.netlist import check_ports, subckt_ports
from rosum.char.run import probe_tasks
from rosum.char.second import DELAY_LIMIT, RATIO_LIMIT, Row, compare, kit_delays

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
VDD = 1.2
PS = 1e-12


def edited(tmp_path, source, change):
    """A copy of a case file with change applied to its list of lines."""
    lines = change((CASES / source).read_text().splitlines())
    path = tmp_path / source
    path.write_text("\n".join(lines) + "\n")
    return path


def replace(old, new):
    def change(lines):
        text = "\n".join(lines)
        assert text.count(old) == 1, f"{old!r} is not once in the case"
        return text.replace(old, new).splitlines()
    return change


# ---- threshold crossings ----------------------------------------------------

TIMES = [0.0, 100 * PS, 200 * PS, 300 * PS]
LEVELS = [0.5, 0.2, 0.8]


def ramp_to(final, rising):
    """Held at the far rail, then a step to final between 100 and 200 ps."""
    start = 0.0 if rising else VDD
    return [start, start, final, final]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("fraction", LEVELS)
def test_crossing_just_past(fraction, rising):
    level = fraction * VDD
    final = level + 1e-6 if rising else level - 1e-6
    values = ramp_to(final, rising)
    expected = 100 * PS * (1 + (level - values[0]) / (final - values[0]))
    assert crossing(TIMES, values, level, rising) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("fraction", LEVELS)
def test_crossing_just_short(fraction, rising):
    level = fraction * VDD
    final = level - 1e-6 if rising else level + 1e-6
    with pytest.raises(MeasureError, match="never stays past"):
        crossing(TIMES, ramp_to(final, rising), level, rising)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_crossing_after_glitch(rising):
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    values = [start, end, start, end]
    assert crossing(TIMES, values, 0.5 * VDD, rising) == pytest.approx(250 * PS, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_crossing_starts_past(rising):
    values = [0.6 * VDD, 0.8 * VDD, VDD, VDD] if rising else [0.4 * VDD, 0.2 * VDD, 0.0, 0.0]
    with pytest.raises(MeasureError, match="starts past"):
        crossing(TIMES, values, 0.5 * VDD, rising)


# ---- one edge by hand -------------------------------------------------------
# The input ramps from 0 to 100 ps and the output from 50 to 250 ps. The
# supply draws CURRENT above its leakage from 50 to 250 ps, and the input
# source a triangle of current that carries INPUT_CHARGE.

LEAKAGE = 1e-9
CURRENT = 1e-4
LOAD = 10e-15
INPUT_CHARGE = 2e-15 * VDD

# time in ps, then input, output, supply and input current as shares of their full value
EDGE = [
    (0,   0.0, 0.0,  0, 0),
    (50,  0.5, 0.0,  0, 1),
    (50,  0.5, 0.0,  1, 1),
    (100, 1.0, 0.25, 1, 0),
    (150, 1.0, 0.5,  1, 0),
    (250, 1.0, 1.0,  1, 0),
    (250, 1.0, 1.0,  0, 0),
    (400, 1.0, 1.0,  0, 0),
]
EDGES = [(True, True), (True, False), (False, True), (False, False)]
EDGE_IDS = ["in rise out rise", "in rise out fall", "in fall out rise", "in fall out fall"]


def edge_wave(input_rising, output_rising, rows=EDGE, swing=1.0):
    wave = {"time": [], "v(a)": [], "v(x)": [], "i(vvdd)": [], "i(va)": []}
    peak = 2 * INPUT_CHARGE / (100 * PS)
    for time, vin, vout, supply, charging in rows:
        vout *= swing
        wave["time"].append(time * PS)
        wave["v(a)"].append(VDD * (vin if input_rising else 1 - vin))
        wave["v(x)"].append(VDD * (vout if output_rising else 1 - vout))
        # branch currents of ngspice sources are negative while they deliver
        wave["i(vvdd)"].append(-(LEAKAGE + CURRENT * supply))
        wave["i(va)"].append(-peak * charging if input_rising else peak * charging)
    return wave


# pytest.approx holds an absolute tolerance of 1e-12 unless told otherwise,
# which would pass any energy or charge here
def close(expected):
    return pytest.approx(expected, rel=1e-9, abs=0)


def measure(wave, input_rising, output_rising):
    return measure_edge(wave, "a", "x", "vvdd", VDD, input_rising, output_rising, LOAD)


@pytest.mark.parametrize("input_rising, output_rising", EDGES, ids=EDGE_IDS)
def test_edge_timing(input_rising, output_rising):
    edge = measure(edge_wave(input_rising, output_rising), input_rising, output_rising)
    assert edge.delay == pytest.approx(100 * PS, abs=1e-15)
    assert edge.transition == pytest.approx(120 * PS, abs=1e-15)


# Energy above leakage is VDD * CURRENT * 200 ps = 24 fJ, less C * VDD^2 =
# 14.4 fJ when the supply charges the load.
@pytest.mark.parametrize("input_rising, output_rising", EDGES, ids=EDGE_IDS)
def test_edge_energy(input_rising, output_rising):
    edge = measure(edge_wave(input_rising, output_rising), input_rising, output_rising)
    expected = 24e-15 - (14.4e-15 if output_rising else 0.0)
    assert edge.energy > 0
    assert edge.energy == close(expected)
    assert edge.leakage == close(VDD * LEAKAGE)


@pytest.mark.parametrize("input_rising, output_rising", EDGES, ids=EDGE_IDS)
def test_edge_input_charge(input_rising, output_rising):
    edge = measure(edge_wave(input_rising, output_rising), input_rising, output_rising)
    sign = 1 if input_rising else -1
    assert sign * edge.charge / VDD == close(2e-15)


# The run stops once the output passes 99 % of VDD, so the supply has charged
# the load by C * VDD * 0.995 VDD here, not C * VDD^2. At 0.3 pF the 1 %
# difference is 4.3 fJ, more than the kit's whole rise_power of sg13g2_inv_1.
def test_edge_energy_partial_swing():
    swing = 0.995
    edge = measure(edge_wave(True, True, swing=swing), True, True)
    internal = VDD * CURRENT * 200 * PS - LOAD * VDD * swing * VDD
    assert edge.energy == close(internal)


# A second output y switches on the same edge, rising with 5 fF: its C * VDD^2 of
# 7.2 fJ comes off too, and the 24 - 14.4 - 7.2 = 2.4 fJ left is booked half on each.
def test_edge_shared_with_another_output():
    wave = edge_wave(True, True)
    wave["v(y)"] = list(wave["v(x)"])
    edge = measure_edge(wave, "a", "x", "vvdd", VDD, True, True, LOAD, [("y", 5e-15, True)])
    assert edge.energy == close((24e-15 - 14.4e-15 - 7.2e-15) / 2)


def test_edge_shared_output_cut_short():
    wave = edge_wave(True, True)
    wave["v(y)"] = [0.0] * (len(wave["time"]) - 1) + [0.5 * VDD]
    with pytest.raises(MeasureError, match="^y ends at 0.6 V, short of 1.188 V"):
        measure_edge(wave, "a", "x", "vvdd", VDD, True, True, LOAD, [("y", 5e-15, True)])


def test_silent_edge():
    wave = edge_wave(True, True)
    wave["v(x)"] = [0.0] * len(wave["time"])
    edge = measure_silent(wave, "a", ["x"], "vvdd", VDD, True)
    assert (edge.delay, edge.transition) == (None, None)
    assert edge.energy == close(24e-15)


@pytest.mark.parametrize("final", [0.1 * VDD + 1e-6, 0.1 * VDD - 1e-6])
def test_silent_edge_output_moves(final):
    wave = edge_wave(True, True)
    wave["v(x)"] = [0.0] * (len(wave["time"]) - 1) + [final]
    if final > 0.1 * VDD:
        with pytest.raises(MeasureError, match="should switch no output"):
            measure_silent(wave, "a", ["x"], "vvdd", VDD, True)
    else:
        measure_silent(wave, "a", ["x"], "vvdd", VDD, True)


@pytest.mark.parametrize("input_rising, output_rising", EDGES, ids=EDGE_IDS)
def test_edge_cut_short(input_rising, output_rising):
    wave = edge_wave(input_rising, output_rising, EDGE[:5])
    settled = 0.99 * VDD if output_rising else 0.01 * VDD
    with pytest.raises(MeasureError, match=re.escape(f"x ends at 0.6 V, short of {settled:.4g} V: ") + ".*step limit"):
        measure(wave, input_rising, output_rising)


@pytest.mark.parametrize("swing, settled", [(0.99 - 1e-6, False), (0.99 + 1e-6, True)])
def test_edge_settled_level(swing, settled):
    wave = edge_wave(True, True, swing=swing)
    if settled:
        measure(wave, True, True)
    else:
        with pytest.raises(MeasureError, match="step limit"):
            measure(wave, True, True)


@pytest.mark.parametrize("input_rising, output_rising", EDGES, ids=EDGE_IDS)
def test_edge_input_off_rail(input_rising, output_rising):
    wave = edge_wave(input_rising, output_rising)
    wave["v(a)"][-1] = 0.99 * VDD if input_rising else 0.01 * VDD
    with pytest.raises(MeasureError, match="^a ends at .* not at its rail"):
        measure(wave, input_rising, output_rising)


# ---- extracted netlists -----------------------------------------------------

NETLIST = "rosum_inv_case.spice"
CELL = "rosum_inv_case"


def test_netlist_ports():
    ports = subckt_ports(CASES / NETLIST, CELL)
    assert ports == ["A", "Y", "VDD", "VSS"]
    check_ports(CASES / NETLIST, CELL, ports, ["vss", "vdd", "y", "a"])


def test_netlist_missing(tmp_path):
    with pytest.raises(CharError, match=f"^{CELL}: extracted netlist .* is missing"):
        subckt_ports(tmp_path / NETLIST, CELL)


def without(prefix):
    return lambda lines: [line for line in lines if not line.startswith(prefix)]


GARBLED_NETLISTS = {
    "other cell":    (replace(f".subckt {CELL} ", ".subckt rosum_buf_case "), f"no subcircuit {CELL}"),
    "no ends":       (without(".ends"), f"subcircuit {CELL} has no .ends"),
    "no transistor": (without("X"), f"subcircuit {CELL} holds no transistor"),
    "twice":         (lambda lines: lines + lines[3:], f"subcircuit {CELL} is defined twice"),
}


@pytest.mark.parametrize("change, message", GARBLED_NETLISTS.values(), ids=GARBLED_NETLISTS.keys())
def test_netlist_garbled(tmp_path, change, message):
    path = edited(tmp_path, NETLIST, change)
    with pytest.raises(CharError, match=f"^{re.escape(str(path))}: {message}$"):
        subckt_ports(path, CELL)


def test_netlist_open_before_other(tmp_path):
    other = [".subckt rosum_buf_case P", "X0 P P P P sg13_lv_nmos w=0.74u l=0.13u", ".ends rosum_buf_case"]
    path = edited(tmp_path, NETLIST, lambda lines: without(".ends")(without("X")(lines)) + other)
    with pytest.raises(CharError, match=f"subcircuit {CELL} has no .ends"):
        subckt_ports(path, CELL)


def test_ports_differ():
    with pytest.raises(CharError, match=f"{CELL} has ports A Y VDD VSS, the library gives A X VDD VSS$"):
        check_ports(CASES / NETLIST, CELL, ["A", "Y", "VDD", "VSS"], ["A", "X", "VDD", "VSS"])


# ---- wrdata files -----------------------------------------------------------

WAVE = "wave_case.txt"
COLUMNS = ["v(a)", "v(x)", "i(vvdd)", "i(va)"]


def test_wave_read():
    wave = read_wave(CASES / WAVE, COLUMNS)
    assert list(wave) == ["time", *COLUMNS]
    assert wave["time"] == [0.0, 50e-12, 100e-12, 250e-12]
    assert wave["v(x)"][-1] == 0.01


def test_wave_missing(tmp_path):
    with pytest.raises(MeasureError, match="point_00.txt: missing"):
        read_wave(tmp_path / "point_00.txt", COLUMNS)


def test_wave_empty(tmp_path):
    (tmp_path / "point_00.txt").write_text("")
    with pytest.raises(MeasureError, match="point_00.txt: empty$"):
        read_wave(tmp_path / "point_00.txt", COLUMNS)


def swap(first, second):
    def change(lines):
        lines[first], lines[second] = lines[second], lines[first]
        return lines
    return change


GARBLED_WAVES = {
    "header":      (replace("i(va)", "i(vb)"),
                    re.escape("columns time v(a) v(x) i(vvdd) i(vb), expected time v(a) v(x) i(vvdd) i(va)")),
    "not numeric": (replace("6.00000000e-01  1.19", "6.0000000oe-01  1.19"), "line 3 is not numeric"),
    "not finite":  (replace("1.19000000e+00", "nan"), "line 3 holds a value that is not finite"),
    "truncated":   (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:4])],
                    "line 5 has 4 values, expected 5"),
    "backwards":   (swap(2, 3), "line 4: time runs backwards"),
    "two points":  (lambda lines: lines[:3], "only 2 time points"),
}


@pytest.mark.parametrize("change, message", GARBLED_WAVES.values(), ids=GARBLED_WAVES.keys())
def test_wave_garbled(tmp_path, change, message):
    path = edited(tmp_path, WAVE, change)
    with pytest.raises(MeasureError, match=f"^{re.escape(str(path))}: {message}"):
        read_wave(path, COLUMNS)


# ---- Liberty ----------------------------------------------------------------

LIBERTY = (CASES / "kit_case.lib").read_text()


def test_liberty_read():
    library = libread.parse(LIBERTY, "kit_case.lib")
    pin = library.child("cell", "sg13g2_xor2_1").child("pin", "X")
    timings = pin.children("timing")
    assert [timing.attributes["when"] for timing in timings] == ["!B", "B"]
    cell_fall = timings[0].child("cell_fall", "delay_2x2")
    assert libread.entry(cell_fall, "kit_case.lib", 0.0966, 0.0234) == 0.1179


def test_liberty_truncated():
    with pytest.raises(LibertyError, match="^kit_case.lib: line end: ends too early$"):
        libread.parse(LIBERTY[:LIBERTY.index("cell_fall")], "kit_case.lib")


# a brace that closes the library early leaves the last one of the file over
STRAY = {
    "brace": ('time_unit : "1ns";', 'time_unit : "1ns"; }', 58, "unexpected '}'"),
    "word":  ('direction : "output";', 'stray direction : "output";', 10, "expected ':' or '\\(' after stray"),
    "comma": ('timing_sense : positive', ', timing_sense : positive', 14, "expected word, found ','"),
}


@pytest.mark.parametrize("old, new, line, message", STRAY.values(), ids=STRAY.keys())
def test_liberty_stray(old, new, line, message):
    text = LIBERTY.replace(old, new, 1)
    with pytest.raises(LibertyError, match=f"^kit_case.lib: line {line}: {message}$"):
        libread.parse(text, "kit_case.lib")


def test_liberty_open_comment():
    with pytest.raises(LibertyError, match="comment is not closed"):
        libread.parse(LIBERTY + "/* cut short", "kit_case.lib")


# ---- corners and library ----------------------------------------------------

def test_corners():
    corners = load_corners(CASES / "corners_case.toml", ["slow_1p08V_125C"])
    assert [(corner.name, corner.models, corner.vdd, corner.temp) for corner in corners] \
        == [("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]


def test_corners_none(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match=r"limits.toml: no \[\[corner\]\] entries$"):
        load_corners(path)


def test_corner_twice(tmp_path):
    path = tmp_path / "limits.toml"
    text = (CASES / "corners_case.toml").read_text()
    path.write_text(text + text[text.index("[[corner]]"):])
    with pytest.raises(CharError, match="corner typ_1p20V_25C is given twice$"):
        load_corners(path)


def test_corner_table_not_array(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[corner]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharError, match=r"corners must be \[\[corner\]\] tables$"):
        load_corners(path)


def test_corner_unknown():
    with pytest.raises(CharError, match="corners_case.toml: no corner fast_1p32V_m40C$"):
        load_corners(CASES / "corners_case.toml", ["typ_1p20V_25C", "fast_1p32V_m40C"])


def test_function_names_no_input():
    with pytest.raises(CharError, match="rosum_xor2_case: function of X names C, not an input$"):
        load_library(CASES / "library_unknown_pin.toml")


# ---- cell logic -------------------------------------------------------------

@pytest.mark.parametrize("text, tree", [
    ("!A & B", "(!A&B)"),
    ("A & B | C", "((A&B)|C)"),
    ("A | B & C", "(A|(B&C))"),
    ("A ^ B & C", "(A^(B&C))"),
    ("A & B ^ C", "((A&B)^C)"),
    ("A | B ^ C", "(A|(B^C))"),
    ("A ^ B | C & !D", "((A^B)|(C&!D))"),
    ("!(A | B) ^ C", "(!(A|B)^C)"),
    ("A ^ B ^ C", "((A^B)^C)"),
])
def test_precedence(text, tree):
    assert Expression(text).liberty() == tree


def test_precedence_value():
    assert Expression("A | B & C").value({"A": 1, "B": 0, "C": 0})
    assert not Expression("!A ^ B").value({"A": 1, "B": 0})


@pytest.mark.parametrize("text, message", [("A &", "ends too early"), ("A B", "unexpected 'B'"),
                                           ("A + B", "unexpected '\\+'"), ("& A", "unexpected '&'")])
def test_expression_malformed(text, message):
    with pytest.raises(CharError, match=f"^function {re.escape(repr(text))}: {message}"):
        Expression(text)


def groups_of(function, inputs=("A", "B")):
    cell = cell_logic("rosum_case_1", list(inputs), {"X": function}, [*inputs, "X", "VDD", "VSS"])
    return [(group.pin, group.output, group.sense, group.states) for group in cell.groups]


def test_xor_groups():
    assert groups_of("A ^ B") == [
        ("A", "X", "positive_unate", [{"B": 0}]),
        ("A", "X", "negative_unate", [{"B": 1}]),
        ("B", "X", "positive_unate", [{"A": 0}]),
        ("B", "X", "negative_unate", [{"A": 1}]),
    ]


def test_xor3_groups():
    groups = groups_of("A ^ B ^ C", ("A", "B", "C"))
    assert groups[:2] == [
        ("A", "X", "positive_unate", [{"B": 0, "C": 0}, {"B": 1, "C": 1}]),
        ("A", "X", "negative_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 0}]),
    ]


def test_edge_switches_nothing():
    cell = cell_logic("rosum_case_1", ["A", "B"], {"X": "A & B"}, ["A", "B", "X", "VDD", "VSS"])
    assert cell.silent == [("A", {"B": 0}), ("B", {"A": 0})]
    assert [(group.pin, group.states) for group in cell.groups] == [("A", [{"B": 1}]), ("B", [{"A": 1}])]


def test_edge_switches_two_outputs():
    cell = cell_logic("rosum_case_2", ["A"], {"X": "A", "Y": "!A"}, ["A", "X", "Y", "VDD", "VSS"])
    assert [(group.output, group.sense) for group in cell.groups] == \
        [("X", "positive_unate"), ("Y", "negative_unate")]
    assert cell.switching("A", {}) == [("X", "positive_unate"), ("Y", "negative_unate")]
    assert cell.silent == []


# ---- groups by switching outputs --------------------------------------------
# A group's energy is shared by the outputs that switch in the run of one of its
# states, so a group never mixes states that switch different sets of outputs.

def two_output_groups(outputs, inputs=("A", "B")):
    cell = cell_logic("rosum_case_2", list(inputs), outputs, [*inputs, *outputs, "VDD", "VSS"])
    return cell, [(group.pin, group.output, group.sense, group.states) for group in cell.groups]


# LCAFA2 without ?:, C to COUT switches SUM as well when A is 0
def test_lcafa_carry_split():
    _, groups = two_output_groups({"SUM": "C & !B | !C & (A ^ B)", "COUT": "C"}, ("A", "B", "C"))
    assert [group for group in groups if group[0] == "C"] == [
        ("C", "SUM", "positive_unate", [{"A": 0, "B": 0}]),
        ("C", "COUT", "positive_unate", [{"A": 0, "B": 0}, {"A": 0, "B": 1}]),
        ("C", "SUM", "negative_unate", [{"A": 0, "B": 1}]),
        ("C", "COUT", "positive_unate", [{"A": 1, "B": 0}, {"A": 1, "B": 1}]),
    ]
    assert ("B", "SUM", "negative_unate", [{"A": 0, "C": 1}, {"A": 1, "C": 0}, {"A": 1, "C": 1}]) in groups


# A switches Y alone in one state of B and X with Y in the other, in both orders
@pytest.mark.parametrize("function, expected", [
    ("!A & B", [("A", "Y", "negative_unate", [{"B": 0}]),
                ("A", "X", "negative_unate", [{"B": 1}]),
                ("A", "Y", "negative_unate", [{"B": 1}]),
                ("B", "X", "positive_unate", [{"A": 0}])]),
    ("!A & !B", [("A", "X", "negative_unate", [{"B": 0}]),
                 ("A", "Y", "negative_unate", [{"B": 0}]),
                 ("A", "Y", "negative_unate", [{"B": 1}]),
                 ("B", "X", "negative_unate", [{"A": 0}])]),
], ids=["one output first", "two outputs first"])
def test_shared_output_split(function, expected):
    cell, groups = two_output_groups({"X": function, "Y": "!A"})
    assert groups == expected
    assert cell.silent == [("B", {"A": 1})]


# in a full adder the sense alone already parts the states by switching outputs
def test_full_adder_not_split():
    _, groups = two_output_groups({"SUM": "A ^ B ^ C", "COUT": "A & B | C & (A ^ B)"}, ("A", "B", "C"))
    assert len(groups) == 9
    assert groups[:3] == [
        ("A", "SUM", "positive_unate", [{"B": 0, "C": 0}, {"B": 1, "C": 1}]),
        ("A", "SUM", "negative_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 0}]),
        ("A", "COUT", "positive_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 0}]),
    ]
    assert all(len(group[3]) == 2 for group in groups)


def test_split_groups_probed_apart():
    cell, _ = two_output_groups({"X": "!A & B", "Y": "!A"})
    corner = load_corners(CASES / "corners_case.toml", ["typ_1p20V_25C"])[0]
    tasks = probe_tasks(cell, corner, Path("rosum_case_2.spice"), cell.ports, Path("probes"))
    assert [(task.name, task.others) for task in tasks] == [
        ("probe_A_nB_Y", []),
        ("probe_A_B_X", [("Y", "negative_unate")]),
        ("probe_A_B_Y", [("X", "negative_unate")]),
        ("probe_B_nA_X", []),
    ]


ONE = [{"B": 0}]
TWO = [{"B": 0, "C": 0}, {"B": 1, "C": 1}]


def test_when_one_state():
    assert when_text(ONE) == "!B"
    assert verilog_condition(ONE) == "B == 1'b0"
    assert when_text([{}]) == ""


def test_when_two_states():
    assert when_text(TWO) == "(!B&!C)|(B&C)"
    assert verilog_condition(TWO) == "(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)"


@pytest.mark.parametrize("states", [ONE, TWO, [{"B": 1, "C": 0}]], ids=["one", "two", "two inputs"])
def test_when_read_back(states):
    inputs = set(states[0])
    read = libread.when_states(when_text(states), inputs, "when")
    assert read == {frozenset(state.items()) for state in states}


def test_when_unknown_input():
    with pytest.raises(LibertyError, match="^when: cannot read when '!B&D'"):
        libread.when_states("!B&D", {"B", "C"}, "when")


# ---- against the kit --------------------------------------------------------
# the datasheet delays of sg13g2_inv_1 at 1.2 V, 25 C, whose rise is 8 % over its fall

KIT_RISE = 0.127379
KIT_FALL = 0.11785


def row(rise, fall, kit_rise=KIT_RISE, kit_fall=KIT_FALL):
    return Row("sg13g2_inv_1", "A", "Y", [{}], rise, fall, kit_rise, kit_fall)


@pytest.mark.parametrize("factor", [1 + DELAY_LIMIT - 1e-3, 1 - DELAY_LIMIT + 1e-3], ids=["larger", "smaller"])
def test_delay_inside(factor):
    assert compare([row(KIT_RISE * factor, KIT_FALL * factor)]) == []


@pytest.mark.parametrize("factor", [1 + DELAY_LIMIT + 1e-3, 1 - DELAY_LIMIT - 1e-3, 2.0, 0.5],
                         ids=["larger", "smaller", "double", "half"])
def test_delay_past(factor):
    problems = compare([row(KIT_RISE * factor, KIT_FALL * factor)])
    assert len(problems) == 2
    assert problems[0].startswith("sg13g2_inv_1 A->Y: rise delay")
    assert problems[1].startswith("sg13g2_inv_1 A->Y: fall delay")
    assert all(problem.endswith(f"past {100 * DELAY_LIMIT:.0f} %") for problem in problems)


def test_rise_fall_swapped():
    assert KIT_RISE / KIT_FALL == pytest.approx(1.08, abs=0.005)
    problems = compare([row(KIT_FALL, KIT_RISE)])
    assert len(problems) == 1
    assert "rise over fall" in problems[0] and problems[0].endswith(f"past {100 * RATIO_LIMIT:.0f} %")


@pytest.mark.parametrize("factor, failing", [(1 + RATIO_LIMIT - 1e-3, False), (1 + RATIO_LIMIT + 1e-3, True)])
def test_ratio_limit(factor, failing):
    problems = compare([row(KIT_RISE * factor, KIT_FALL)])
    assert len(problems) == (1 if failing else 0)
    assert all("rise over fall" in problem for problem in problems)


def test_no_kit_value():
    assert compare([row(KIT_RISE, KIT_FALL, kit_fall=None)]) == ["sg13g2_inv_1 A->Y: no kit delay"]


def test_kit_delays():
    library = libread.parse(LIBERTY, "kit_case.lib")
    rows = [Row("sg13g2_xor2_1", "A", "X", [{"B": 1}], 0.13, 0.12)]
    kit_delays(library, rows, "kit_case.lib")
    assert (rows[0].kit_rise, rows[0].kit_fall) == (0.1350, 0.1250)


def test_label_two_states():
    states = [{"B": 0}, {"B": 1}]
    label = Row("sg13g2_xor2_1", "A", "X", states, 0.1, 0.1).label
    assert libread.when_states(label.split(" when ")[1], {"B"}, "label") \
        == {frozenset(state.items()) for state in states}
