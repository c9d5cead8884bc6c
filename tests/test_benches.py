# ----------------------------------------------------------------------------
# test_benches.py   swing deck and its specification rows
# ----------------------------------------------------------------------------

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from rosum import benches
from rosum.char.corners import load_corners
from rosum.char.deck import pdk_root, spiceinit
from rosum.char.logic import CharError, cell_logic, load_library
from stand_ins import drive_netlists, own_netlist, pair_netlist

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


# ---- two-output load bench --------------------------------------------------

def pair_logic(name):
    return cell_logic(name, ["A"], {"Y": "!A", "Z": "A"}, ["A", "Y", "Z", "VDD", "VSS"])


def test_arcs_follow_the_function():
    cell = cell_logic("rosum_case_ha", ["A", "B"], {"S": "A ^ B", "C": "A & B"}, ["A", "B", "S", "C", "VDD", "VSS"])
    names = [arc.figure(cell) for arc in benches.load_arcs(cell)]
    assert names == [
        "rosum_case_ha_s_a_b0_rise", "rosum_case_ha_s_a_b0_fall", "rosum_case_ha_s_a_b1_rise",
        "rosum_case_ha_s_a_b1_fall", "rosum_case_ha_s_b_a0_rise", "rosum_case_ha_s_b_a0_fall",
        "rosum_case_ha_s_b_a1_rise", "rosum_case_ha_s_b_a1_fall",
        "rosum_case_ha_c_a_b1_rise", "rosum_case_ha_c_a_b1_fall", "rosum_case_ha_c_b_a1_rise",
        "rosum_case_ha_c_b_a1_fall"]
    # with B high, A rising makes S fall and C rise
    arc = benches.load_arcs(cell)[2]
    assert (arc.pin, arc.side, arc.input_rising, arc.output_rising) == ("A", (("B", 1),), True, False)


def test_one_output_is_refused():
    cell = cell_logic("rosum_case_inv", ["A"], {"Y": "!A"}, ["A", "Y", "VDD", "VSS"])
    with pytest.raises(CharError, match="rosum_case_inv: the load bench needs two outputs, not 1"):
        benches.load_arcs(cell)
    assert benches.two_output_cells([cell]) == []


def test_garbled_library_fails(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "library.toml").write_text('[cell.rosum_case]\ninputs = ["A"]\noutputs = { Y = "!A & " }\n'
                                                     'ports = "A Y VDD VSS"\n')
    assert benches.main(["--root", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_committed_load_views_are_current():
    pairs = benches.two_output_cells(load_library(LIBRARY))
    for cell in pairs:
        assert (ROOT / "benches" / f"loads_{cell.name}.sp").read_text() == benches.loads_deck(cell)
    assert (ROOT / "signoff" / "loads.toml").read_text() == benches.loads_rows(pairs)
    config = tomllib.loads(CONFIG.read_text())
    assert "signoff/loads.toml" in config["include"]


def test_every_arc_has_its_row():
    rows = tomllib.loads((ROOT / "signoff" / "loads.toml").read_text())
    pairs = benches.two_output_cells(load_library(LIBRARY))
    figures = {f"loads_{cell.name}.{arc.figure(cell)}" for cell in pairs for arc in benches.load_arcs(cell)}
    assert {row["figure"] for row in rows["spec"]} == figures
    assert all(row["max"] == 1 for row in rows["spec"])
    assert rows["bench"] == [{"name": f"loads_{cell.name}", "deck": f"benches/loads_{cell.name}.sp"} for cell in pairs]


# The stand-ins run in ngspice at the typical corner. In rosum_case_pair the
# inverter that drives Y also drives the inverter of Z, so the load on Y
# delays Z; in rosum_case_own each output has a stage of its own.
def run_loads(cell, netlist, folder):
    corner = load_corners(ROOT / "signoff" / "rosum.limits.toml", ["typ_1p20V_25C"])[0]
    deck = folder / "loads.sp"
    deck.write_text("\n".join([
        f"* load bench on {cell.name}",
        f".lib {pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {netlist}",
        *benches.loads_deck(cell).splitlines()[1:],
    ]))
    (folder / ".spiceinit").write_text(spiceinit())
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert process.returncode == 0, process.stdout[-2000:] + process.stderr[-2000:]
    figures = {}
    for line in process.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    names = [arc.figure(cell) for arc in benches.load_arcs(cell)]
    assert set(names) <= set(figures), f"missing figures: {sorted(set(names) - set(figures))}"
    return {name: figures[name] for name in names}


def test_shared_stage_exceeds_the_allowance(tmp_path):
    figures = run_loads(pair_logic("rosum_case_pair"), pair_netlist(tmp_path), tmp_path)
    # Z waits for the inverter that also drives Y; Y sees only the gate of the Z inverter
    assert min(figures[f"rosum_case_pair_z_a__{edge}"] for edge in ("rise", "fall")) > 5
    assert max(figures[f"rosum_case_pair_y_a__{edge}"] for edge in ("rise", "fall")) <= 1


def test_own_stages_stay_within_the_allowance(tmp_path):
    figures = run_loads(pair_logic("rosum_case_own"), own_netlist(tmp_path), tmp_path)
    assert max(figures.values()) <= 1


# ---- drive bench ------------------------------------------------------------

def inverter(name, function="!A"):
    return cell_logic(name, ["A"], {"Y": function}, ["A", "Y", "VDD", "VSS"])


def test_drive_pairs_follow_the_names():
    cells = load_library(LIBRARY)
    pairs = [(cell.name, base.name, drive) for cell, base, drive in benches.drive_pairs(cells)]
    assert ("rosum_fa_2", "rosum_fa_1", 2) in pairs
    assert all(cell.endswith(f"_{drive}") and base.endswith("_1") for cell, base, drive in pairs)
    assert benches.drive_pairs([inverter("rosum_case_inv_1")]) == []


def test_drive_without_its_first_drive_fails():
    with pytest.raises(CharError, match="rosum_case_inv_2: no rosum_case_inv_1 in the library"):
        benches.drive_pairs([inverter("rosum_case_inv_2")])


def test_drive_of_another_function_fails():
    with pytest.raises(CharError, match="rosum_case_inv_2: its pins or functions differ from rosum_case_inv_1"):
        benches.drive_pairs([inverter("rosum_case_inv_1"), inverter("rosum_case_inv_2", "A")])


def test_drive_deck_loads_each_cell_by_its_drive():
    cell, base = inverter("rosum_case_inv_4"), inverter("rosum_case_inv_1")
    deck = benches.drive_deck(cell, base, 4)
    assert "crosum_case_inv_4_y rosum_case_inv_4_y 0 93.6f" in deck
    assert "crosum_case_inv_1_y rosum_case_inv_1_y 0 23.4f" in deck
    assert ".meas tran rosum_case_inv_4_worst param='max(rosum_case_inv_4_y_a__rise,rosum_case_inv_4_y_a__fall)'" in deck
    assert ".meas tran ratio param='rosum_case_inv_4_worst/rosum_case_inv_1_worst'" in deck


def test_committed_drive_views_are_current():
    drives = benches.drive_pairs(load_library(LIBRARY))
    for cell, base, drive in drives:
        assert (ROOT / "benches" / f"drive_{cell.name}.sp").read_text() == benches.drive_deck(cell, base, drive)
    assert (ROOT / "signoff" / "drive.toml").read_text() == benches.drive_rows(drives)
    rows = tomllib.loads((ROOT / "signoff" / "drive.toml").read_text())
    assert [row["figure"] for row in rows["spec"]] == [f"drive_{cell.name}.ratio" for cell, _, _ in drives]
    assert all(row["max"] == 1.1 for row in rows["spec"])
    assert "signoff/drive.toml" in tomllib.loads(CONFIG.read_text())["include"]


# Two kit inverters in parallel at twice the load switch as fast as one at the
# row load, so the ratio stays near 1. A single inverter named as drive 2 is
# slowed by the doubled load and must exceed 1.1.
def run_drive(cell, base, netlist, folder):
    corner = load_corners(ROOT / "signoff" / "rosum.limits.toml", ["typ_1p20V_25C"])[0]
    deck = folder / "drive.sp"
    deck.write_text("\n".join([
        f"* drive bench on {cell.name}",
        f".lib {pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {netlist}",
        *benches.drive_deck(cell, base, 2).splitlines()[1:],
    ]))
    (folder / ".spiceinit").write_text(spiceinit())
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert process.returncode == 0, process.stdout[-2000:] + process.stderr[-2000:]
    match = re.search(r"^\s*ratio\s*=\s*([-+0-9.eE]+)", process.stdout, re.M)
    assert match, process.stdout[-2000:]
    return float(match.group(1))


def test_doubled_inverter_keeps_its_delay(tmp_path):
    ratio = run_drive(inverter("rosum_case_inv_2"), inverter("rosum_case_inv_1"), drive_netlists(tmp_path), tmp_path)
    assert 0.9 < ratio <= 1.1


def test_single_inverter_at_twice_the_load_exceeds_the_limit(tmp_path):
    ratio = run_drive(inverter("rosum_case_weak_2"), inverter("rosum_case_weak_1"), drive_netlists(tmp_path), tmp_path)
    assert ratio > 1.3
