# ----------------------------------------------------------------------------
# stand_ins.py   kit-cell stand-ins for the characteriser run tests
# ----------------------------------------------------------------------------

from pathlib import Path

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"


def pair_netlist(folder):
    """Two kit inverters in series, so that an edge of A switches Y and Z."""
    path = folder / "rosum_case_pair.spice"
    path.write_text("\n".join([
        "* two kit inverters in series, so that an edge of A switches Y and Z",
        f".include {EXTRACTED / 'sg13g2_inv_1.spice'}",
        ".subckt rosum_case_pair A Y Z VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        "X2 Z Y VDD VSS sg13g2_inv_1",
        ".ends rosum_case_pair",
        "",
    ]))
    return path


def widen(result):
    """A one-point run fills one entry of each table, so it is copied over the writer's grid."""
    for entry in result.silent:
        for edge in ("rise", "fall"):
            entry[edge] = entry[edge] * 7
    for arc in result.arcs:
        for tables in arc.tables.values():
            for kind in tables:
                tables[kind] = [row * 7 for row in tables[kind]] * 7


def own_netlist(folder):
    """Y and Z each from a stage of their own: an inverter, and two inverters in series."""
    path = folder / "rosum_case_own.spice"
    path.write_text("\n".join([
        "* Y and Z each from a stage of their own",
        f".include {EXTRACTED / 'sg13g2_inv_1.spice'}",
        ".subckt rosum_case_own A Y Z VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        "X2 n A VDD VSS sg13g2_inv_1",
        "X3 Z n VDD VSS sg13g2_inv_1",
        ".ends rosum_case_own",
        "",
    ]))
    return path


def drive_netlists(folder):
    """An inverter of drive 1, one of drive 2 made of two in parallel, and a false
    drive 2 that is a single inverter."""
    path = folder / "rosum_case_drive.spice"
    path.write_text("\n".join([
        "* inverters of drive 1 and 2 from sg13g2_inv_1",
        f".include {EXTRACTED / 'sg13g2_inv_1.spice'}",
        ".subckt rosum_case_inv_1 A Y VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        ".ends rosum_case_inv_1",
        ".subckt rosum_case_inv_2 A Y VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        "X2 Y A VDD VSS sg13g2_inv_1",
        ".ends rosum_case_inv_2",
        ".subckt rosum_case_weak_2 A Y VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        ".ends rosum_case_weak_2",
        ".subckt rosum_case_weak_1 A Y VDD VSS",
        "X1 Y A VDD VSS sg13g2_inv_1",
        ".ends rosum_case_weak_1",
        "",
    ]))
    return path
