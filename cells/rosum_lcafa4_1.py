# ----------------------------------------------------------------------------
# rosum_lcafa4_1.py   LCAFA4 approximate full adder stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 COUT   1 Cn   2 VSS   3 C   4 Cn | 5 XN   6 TG1   7 SUM   8 TG2   9 X
#  10 XN  11 VSS | 12 XN  13 M  14 r | 15 XN  16 B  17 r  18 A  19 VSS  20 A
#  21 M  22 B  23 M
#
# The C inverter stands beside the transmission gates as the B inverter of
# rosum_xor2tg_1 does, and the X inverter beside TG2 as its Ab inverter.
# XN leaves TG1 along the top lane, drops over the X inverter's gate and goes
# on through the channel to the XNOR. The XNOR keeps its NMOS against the
# rail for three channel tracks, and B joins its two gates in poly along the
# top of the cell.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49

CELL = {
    "name": "rosum_lcafa4_1",
    "pins": {"A": "input", "B": "input", "C": "input", "SUM": "output", "COUT": "output"},

    "nmos": "COUT Cn VSS C Cn | XN C  SUM Cn X XN VSS | XN M r | VSS B r A VSS A s B M",
    "pmos": "COUT Cn VDD C Cn | XN Cn SUM C  X XN VDD | XN M VDD | XN B q A VDD A M B VDD",

    "widths": {"n": 0.55, "p": 0.84,
               "n:1": 0.74, "p:1": 1.12,
               "n:6": 0.74, "p:6": 1.12, "n:8": 0.74, "p:8": 1.12,
               "n:10": 0.74, "p:10": 1.12},
    "place": {"n": "rail", "p": "channel", "p:3": "rail",
              "n:1": "channel", "n:6": "channel", "n:8": "channel", "n:10": "channel"},

    "fill": {"n:4": "1", "p:4": "1", "n:5": "1 high", "p:5": "1 low side", "n:7": "high",
             "p:7": "low side", "n:9": "1 high", "p:9": "1 low side", "n:12": "1", "p:12": "1 high",
             "n:14": "1", "p:15": "1 high", "n:17": "1", "p:21": "1 high", "n:23": "1"},

    "space": {3: 0.2, 4: 0.165, 7: 0.095, 8: 0.055, 10: 0.135, 11: 0.085, 13: 0.135, 18: 0.2,
              20: 0.325, 21: 0.12, 22: 0.36,
              23: 0.11},
    "shift": 0.42,

    "metal1": [
        # Cn: bottom lane to TG2, channel to the COUT inverter
        ("Cn", [(4, "bottom"), (4, 2.88)]),
        ("Cn", [(4, "bottom"), (8, "bottom")]),
        ("Cn", [(4, 1.78), ((1, 0.18), 1.78)]),
        ("Cn", [((1, 0.18), 1.73), ((1, 0.18), 1.83)]),

        # XN: TG1 up to the top lane, down over the X inverter gate, on to the XNOR
        ("XN", [(5, 1.12), (5, "top"), (10, "top"), (10, "t4"), (12, "t4")]),
        ("XN", [(12, 0.75), (12, 2.75)]),
        ("XN", [(15, 2.75), (15, T2), (12, T2)]),
        ("X", [(9, 1.12), (9, 2.55)]),

        # XNOR
        ("M", [(23, 0.75), (23, T0), (18, T0), (18, T1), (13, T1)]),
        ("M", [(21, 2.75), (21, T0)]),
        ("r", [(14, 0.75), (14, T0), (17, T0), (17, 0.75)]),

        # pins
        ("COUT", [(0, 0.90), (0, 2.88)], 0.23),
        ("C", [(3, 0.80), (3, 1.385)], 0.21),
        ("SUM", [(7, 0.90), (7, 2.88)], 0.23),
        ("A", [(20, 1.64), (20, 2.14)], 0.21),
        ("B", [(22, 1.64), (22, 2.14)], 0.21),
    ],

    "poly": [
        ("C", [(3, "poly_low"), (7, "poly_low"), (7, "poly_high"), (8, "poly_high")]),
        ("Cn", [((4, 0.06), "poly_high"), (6, "poly_high")]),
        ("A", [(18, 1.68), (20, 1.68)]),
        ("B", [(16, 3.0), (16, LANE), (22, LANE), (22, 3.0)]),
    ],

    "contacts": [
        ("Cn", ((4, 0.06), "t5")),
        ("Cn", (8, 0.48)),
        ("Cn", ((1, 0.18), 1.78)),
        ("C", (3, 1.36)),
        ("XN", (10, "t4")),
        ("M", (13, T1)),
        ("A", (20, 1.68)),
        ("B", (22, 1.825)),
    ],

    "labels": {"A": (20, 1.9), "B": (22, 1.9), "C": (3, 1.0), "SUM": (7, 1.7),
               "COUT": (0, 1.7)},
}
