# ----------------------------------------------------------------------------
# test_states.py   covered side states against their Liberty tables
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from rosum.benches import states_rows
from rosum.char import libread, states
from rosum.char.characterise import characterise
from rosum.char.corners import load_corners
from rosum.char.logic import load_library
from rosum.char.netlist import subckt_ports
from rosum.char.states import (RUN_LOADS, SLEW, Run, StatesError, covered_groups, deck, group_name, judge,
                               liberty_tables, read_results, runs_of, simulate)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = CASES / "library_states_case.toml"
LIBERTY = CASES / "states_case.lib"
SMALL, ROW, LARGE = RUN_LOADS


def cell(name="rosum_case_mux"):
    return load_library(LIBRARY, [name])[0]


def state(**values):
    return frozenset(values.items())


# ---- groups, runs and rows --------------------------------------------------

def test_covered_groups():
    groups = covered_groups(cell())
    assert [(group.pin, group.states) for group in groups] == [
        ("A", [{"B": 0, "S": 0}, {"B": 1, "S": 0}]),
        ("B", [{"A": 0, "S": 1}, {"A": 1, "S": 1}]),
    ]
    assert group_name(groups[0], "fall") == "x_a_b0s0_b1s0_fall"


def test_no_covered_groups():
    assert covered_groups(cell("rosum_case_and2")) == []


def test_runs_once_each():
    runs = runs_of(cell())
    assert len(runs) == 2 * 2 * 2 * 3
    assert len(set(runs)) == len(runs)
    assert {run.load for run in runs} == {0.001, 0.0234, 0.3}


def test_rows_of_case_cells():
    text = states_rows([cell(), cell("rosum_case_and2")])
    assert text.count("[[bench]]") == 1
    assert 'command = "python3 -m rosum.char.states rosum_case_mux"' in text
    assert text.count("[[spec]]") == 2 * 2 * 2
    assert 'name   = "states_rosum_case_mux_x_a_b0s0_b1s0_fall_delay"' in text


# the two groups whose merged tables were optimistic at the slowest input edge
def test_rows_of_library():
    text = states_rows(load_library(ROOT / "cells" / "library.toml"))
    assert 'figure = "states_rosum_lcafa1_1.sum_b_a0c0_a1c1_fall_delay"' in text
    assert 'figure = "states_rosum_maj3_1.x_a_b0c1_b1c0_fall_transition"' in text


def test_deck_ramp_and_loads():
    runs = [Run("A", "X", (("B", 1), ("S", 0)), True, True, LARGE)]
    text = deck(cell(), ["A", "B", "S", "X", "VDD", "VSS"], runs, Path("h.spice"), Path("n.spice"), 1.2)
    # 2.5074 ns from 20 % to 80 % is a ramp of 4.179 ns from rail to rail
    assert "alter @va[pwl] = [ 0 0 2e-10 0 4.379e-09 1.2 ]" in text
    assert "alter @vb[pwl] = [ 0 1.2 1e-09 1.2 ]" in text
    assert "alter @vs[pwl] = [ 0 0 1e-09 0 ]" in text
    assert "alter cx = 3e-13" in text
    assert "targ v(x) val=0.6 rise=last" in text
    assert "let settled_0 = final_0 gt 1.188" in text


# ---- judging ----------------------------------------------------------------

B0, B1 = state(B=0, S=0), state(B=1, S=0)


def merged(delay, transition, loads=(SMALL,)):
    return [({B0, B1}, {load: (delay, transition) for load in loads})]


def sims(first, second, loads=(SMALL,)):
    return {**{(B0, load): first for load in loads}, **{(B1, load): second for load in loads}}


@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_table_of_slowest_state(order):
    slow, fast = (0.5, 0.2), (0.3, 0.1)
    simulated = sims(slow, fast) if order == "slow first" else sims(fast, slow)
    assert judge(merged(0.5, 0.2), simulated, "case") == (0, 0)
    delay, transition = judge(merged(0.3, 0.1), simulated, "case")
    assert delay > 1 and transition > 1


# rosum_lcafa1_1, B falling to SUM at 2.5074 ns, typical corner, committed Liberty of 3b5f91a
def test_fast_state_table_fails():
    at_row = {(state(A=0, C=0), ROW): (0.6446, 0.1), (state(A=1, C=1), ROW): (0.4915, 0.1)}
    delay, _ = judge([({state(A=0, C=0), state(A=1, C=1)}, {ROW: (0.4918, 0.1)})], at_row, "case")
    assert delay == pytest.approx((0.6446 - 0.4918) / (0.05 * 0.4918))
    at_small = {(state(A=0, C=0), SMALL): (0.5049, 0.0992), (state(A=1, C=1), SMALL): (0.4, 0.0403)}
    _, transition = judge([({state(A=0, C=0), state(A=1, C=1)}, {SMALL: (0.4232, 0.0403)})], at_small, "case")
    assert transition > 10


# the allowance is 5 % of the smaller figure, so a table below the state may lie 5 % under its own value
@pytest.mark.parametrize("table, passes", [(1.0495, True), (1.0505, False), (1 / 1.0495, True), (1 / 1.0505, False)])
def test_delay_limit(table, passes):
    simulated = sims((1.0, 0.2), (0.5, 0.2))
    delay, _ = judge(merged(table, 0.2), simulated, "case")
    assert (delay <= 1) == passes


# below 40 ps the 2 ps floor sets the allowance
@pytest.mark.parametrize("offset, passes", [(0.00199, True), (0.00201, False)])
def test_delay_floor(offset, passes):
    simulated = sims((0.02, 0.02), (0.01, 0.02))
    delay, transition = judge(merged(0.02 + offset, 0.02), simulated, "case")
    assert (delay <= 1) == passes
    assert transition == 0


@pytest.mark.parametrize("share, passes", [(0.0495, True), (0.0505, False)])
def test_transition_limit(share, passes):
    simulated = sims((1.0, 0.4), (0.5, 0.1))
    _, transition = judge(merged(1.0, 0.4 * (1 + share)), simulated, "case")
    assert (transition <= 1) == passes


# two states within the delay allowance of each other: either transition will do
@pytest.mark.parametrize("order", ["slow first", "slow second"])
@pytest.mark.parametrize("table", [0.2, 0.3])
def test_transition_of_near_state(order, table):
    slow, near = (0.500, 0.2), (0.490, 0.3)
    simulated = sims(slow, near) if order == "slow first" else sims(near, slow)
    assert judge(merged(0.5, table), simulated, "case")[1] == 0


# rosum_maj3_1, A falling to X at 2.5074 ns and 23.4 fF: 613.8 ps lies 5.2 % under 645.8 ps
@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_states_just_apart(order):
    slow, fast = (0.6458, 0.0967), (0.6138, 0.0875)
    simulated = sims(slow, fast) if order == "slow first" else sims(fast, slow)
    delay, transition = judge(merged(0.6137, 0.0873), simulated, "case")
    assert delay > 1
    assert transition == pytest.approx((0.0967 - 0.0873) / (0.05 * 0.0873))


# a state outside the allowance lends the table no transition
@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_transition_of_fast_state_fails(order):
    slow, fast = (0.5, 0.2), (0.3, 0.3)
    simulated = sims(slow, fast) if order == "slow first" else sims(fast, slow)
    assert judge(merged(0.5, 0.3), simulated, "case")[1] == pytest.approx(10)


@pytest.mark.parametrize("order", ["worst first", "worst second"])
def test_worst_over_loads(order):
    loads = (SMALL, LARGE) if order == "worst first" else (LARGE, SMALL)
    simulated = {(B0, SMALL): (0.5, 0.2), (B1, SMALL): (0.5, 0.2), (B0, LARGE): (2.0, 1.0), (B1, LARGE): (2.0, 1.0)}
    tables = [({B0, B1}, {loads[0]: (0.5, 0.2) if loads[0] == SMALL else (2.2, 1.0),
                         loads[1]: (0.5, 0.2) if loads[1] == SMALL else (2.2, 1.0)})]
    assert judge(tables, simulated, "case")[0] == pytest.approx(2.0)


def test_state_not_simulated():
    tables = [({B0, B1, state(B=1, S=1)}, {SMALL: (0.5, 0.2)})]
    with pytest.raises(StatesError, match="covers B = 1, S = 1, which was not simulated"):
        judge(tables, sims((0.5, 0.2), (0.5, 0.2)), "case")


# ---- Liberty ----------------------------------------------------------------

@pytest.fixture
def liberty_text():
    return LIBERTY.read_text()


def tables_of(text, tmp_path, pin="A", edge="rise"):
    path = tmp_path / "case.lib"
    path.write_text(text)
    mux = cell()
    group = next(group for group in covered_groups(mux) if group.pin == pin)
    return liberty_tables(libread.read(path), mux, group, edge, "case.lib")


def test_merged_group(liberty_text, tmp_path):
    found = tables_of(liberty_text, tmp_path)
    assert found == [({B0, B1}, {load: (0.5, 0.2) for load in RUN_LOADS})]
    assert tables_of(liberty_text, tmp_path, edge="fall") == [({B0, B1}, {load: (0.4, 0.1) for load in RUN_LOADS})]


def test_group_per_state(liberty_text, tmp_path):
    found = tables_of(liberty_text, tmp_path, pin="B")
    assert [covered for covered, _ in found] == [{state(A=0, S=1)}, {state(A=1, S=1)}]
    assert [entries[LARGE] for _, entries in found] == [(0.3, 0.15), (0.35, 0.16)]


def test_state_without_group(liberty_text, tmp_path):
    text = liberty_text.replace('when : "A&S";', 'when : "A&!S";')
    with pytest.raises(StatesError, match="no timing group of rosum_case_mux B to X covers A = 1, S = 1"):
        tables_of(text, tmp_path, pin="B")


def test_unconditional_group_covers_every_state(liberty_text, tmp_path):
    text = liberty_text.replace('        when : "(!B&!S)|(B&!S)";\n', "")
    found = tables_of(text, tmp_path)
    assert found[0][0] == {state(B=b, S=s) for b in (0, 1) for s in (0, 1)}
    with pytest.raises(StatesError, match="which was not simulated"):
        judge(found, sims((0.5, 0.2), (0.5, 0.2), RUN_LOADS), "case")


def test_wrong_sense(liberty_text, tmp_path):
    text = liberty_text.replace('related_pin : "A";\n        timing_sense : positive_unate;',
                                'related_pin : "A";\n        timing_sense : negative_unate;')
    with pytest.raises(StatesError, match="timing_sense negative_unate where the function gives positive_unate"):
        tables_of(text, tmp_path)


def test_missing_table(liberty_text, tmp_path):
    start = liberty_text.index("        rise_transition")
    end = liberty_text.index("        }\n", start) + len("        }\n")
    with pytest.raises(StatesError, match="0 rise_transition tables"):
        tables_of(liberty_text[:start] + liberty_text[end:], tmp_path)


def test_slew_off_index(liberty_text, tmp_path):
    text = liberty_text.replace("2.5074", "2.5")
    with pytest.raises(libread.LibertyError, match="slew 2.5074 is not on the table's index"):
        tables_of(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("cell (rosum_case_mux)", "cell (rosum_case_other)", "no cell rosum_case_mux"),
    ("pin (X)", "pin (Y)", "rosum_case_mux has no pin X"),
])
def test_missing_cell_or_pin(liberty_text, tmp_path, old, new, message):
    with pytest.raises(StatesError, match=message):
        tables_of(liberty_text.replace(old, new), tmp_path)


def test_garbled_liberty(liberty_text, tmp_path):
    with pytest.raises(libread.LibertyError):
        tables_of(liberty_text[:len(liberty_text) // 2], tmp_path)


# ---- results ------------------------------------------------------------------

RUNS = [Run("A", "X", (("B", 0), ("S", 0)), True, True, SMALL),
        Run("A", "X", (("B", 0), ("S", 0)), False, False, SMALL)]


def test_results():
    text = "noise\nRESULT 1 3e-10 5e-11 1e-4 1\nRESULT 0 2e-10 4e-11 1.199 1\n"
    assert read_results(text, RUNS, 1.2) == {RUNS[0]: (pytest.approx(0.2), pytest.approx(0.04)),
                                             RUNS[1]: (pytest.approx(0.3), pytest.approx(0.05))}


GOOD = "RESULT 0 2e-10 4e-11 1.199 1\n"


@pytest.mark.parametrize("text, message", [
    (GOOD, "no result"),
    (GOOD + "RESULT 1 d1 5e-11 0 1\n", "cannot read"),
    (GOOD + "RESULT 1 3e-10 5e-11 1\n", "cannot read"),
    (GOOD + GOOD + "RESULT 1 3e-10 5e-11 0 1\n", "unexpected"),
    (GOOD + "RESULT 2 3e-10 5e-11 0 1\n", "unexpected"),
    ("RESULT 0 2e-10 4e-11 1.1 0\nRESULT 1 3e-10 5e-11 0 1\n", "ends at 1.1 V, short of 1.188 V"),
    (GOOD + "RESULT 1 3e-10 5e-11 0.02 0\n", "ends at 0.02 V, short of 0.012 V"),
    ("RESULT 0 -2e-10 4e-11 1.199 1\nRESULT 1 3e-10 5e-11 0 1\n", "delay"),
])
def test_results_refused(text, message):
    with pytest.raises(StatesError, match=message):
        read_results(text, RUNS, 1.2)


# ---- command ------------------------------------------------------------------

@pytest.fixture
def environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
              "SIGNOFF_VDD": "1.2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def command(*words):
    return states.main(["--root", str(ROOT), "--library", str(LIBRARY), "--lib", str(LIBERTY), *words])


def test_command_needs_environment(environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert command("rosum_case_mux") == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_command_wrong_supply(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert command("rosum_case_mux") == 1
    assert "SIGNOFF_VDD is 1.08, corner typ_1p20V_25C has 1.2" in capsys.readouterr().err


def test_command_unknown_corner(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert command("rosum_case_mux") == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_command_missing_liberty(environment, capsys):
    assert states.main(["--root", str(ROOT), "--library", str(LIBRARY), "--lib", str(CASES / "none_{corner}.lib"),
                        "rosum_case_mux"]) == 1
    assert "none_typ_1p20V_25C.lib: cannot be read" in capsys.readouterr().err


def test_command_cell_without_covered_groups(environment, capsys):
    assert command("rosum_case_and2") == 1
    assert "no timing group covers more than one side state" in capsys.readouterr().err


def test_command_missing_netlist(environment, capsys):
    assert command("rosum_case_mux") == 1
    assert "extracted netlist" in capsys.readouterr().err


# ---- a real run against the characteriser -----------------------------------
# The bench and the characteriser measure the same states with code of their
# own, so each is a second simulation of the other at the slowest input edge.

@pytest.fixture(scope="module")
def mux2_runs(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / "sg13g2_mux2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run `make kit`"
    folder = tmp_path_factory.mktemp("mux2")
    corner = load_corners(ROOT / "signoff" / "rosum.limits.toml", ["typ_1p20V_25C"])[0]
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* typ_1p20V_25C",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        "",
    ]))
    mux2 = cell("sg13g2_mux2_1")
    ports = subckt_ports(netlist, mux2.name)
    bench = simulate(mux2, ports, runs_of(mux2), header, netlist, corner.vdd, folder / "bench")
    result = characterise([mux2], [corner], {mux2.name: netlist}, folder / "char", 4, ((SLEW,), RUN_LOADS))
    return mux2, bench, result[(mux2.name, corner.name)]


def test_bench_against_characteriser(mux2_runs):
    mux2, bench, result = mux2_runs
    compared = 0
    for arc in result.arcs:
        side = tuple(sorted(arc.states[0].items()))
        for edge in ("rise", "fall"):
            for column, load in enumerate(RUN_LOADS):
                run = next((run for run in bench if run.pin == arc.pin and tuple(sorted(run.side)) == side
                            and run.output_rising == (edge == "rise") and run.load == load), None)
                if run is None:
                    continue
                delay, transition = bench[run]
                assert arc.tables[edge]["delay"][0][column] == pytest.approx(delay, rel=0.01)
                assert arc.tables[edge]["transition"][0][column] == pytest.approx(transition, rel=0.01)
                compared += 1
    assert compared == 4 * 2 * 3


def test_one_group_per_state_passes(mux2_runs):
    mux2, bench, result = mux2_runs
    for group in covered_groups(mux2):
        for edge in ("rise", "fall"):
            tables = []
            for arc in result.arcs:
                if arc.pin == group.pin and arc.states[0] in group.states:
                    entries = {load: (arc.tables[edge]["delay"][0][column], arc.tables[edge]["transition"][0][column])
                               for column, load in enumerate(RUN_LOADS)}
                    tables.append(({frozenset(arc.states[0].items())}, entries))
            simulated = {(frozenset(run.side), run.load): value for run, value in bench.items()
                         if run.pin == group.pin and run.output_rising == (edge == "rise")}
            assert all(figure < 1 for figure in judge(tables, simulated, "mux2"))


def test_one_arc_per_state(mux2_runs):
    mux2, _, result = mux2_runs
    assert [(arc.pin, arc.states) for arc in result.arcs] == \
        [(group.pin, [side]) for group in mux2.groups for side in group.states]
    assert len(result.arcs) == 6
