# ----------------------------------------------------------------------------
# rosum_ha_1.py   half adder stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 COUT   1 M   2 VSS | 3 M   4 B   5 M   6 A   7 VSS   8 A   9 r  10 B
#  11 XN | 12 r  13 M  14 XN | 15 VSS  16 XN  17 SUM
#
# The XNOR of rosum_lcafa1_1 between two output inverters: COUT inverts M,
# the NAND output, at the left edge, and SUM inverts XN at the right edge.
# M reaches the COUT gate along the lowest channel track and steps up in the
# gap beside the XNOR.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49

CELL = {
    "name": "rosum_ha_1",
    "pins": {"A": "input", "B": "input", "SUM": "output", "COUT": "output"},

    "nmos": "COUT M VSS | M B s A VSS A r B VSS | r M XN | VSS XN SUM",
    "pmos": "COUT M VDD | VDD B M A VDD A q B XN | VDD M XN | VDD XN SUM",

    "widths": {"n": 0.55, "p": 0.84, "n:1": 0.74, "p:1": 1.12, "n:16": 0.74, "p:16": 1.12},
    "place": {"n": "rail", "p": "channel"},

    "fill": {"n:3": "1", "p:5": "1 high", "n:9": "1", "n:12": "1", "p:11": "1 high",
             "n:14": "1", "p:14": "1 high"},

    "space": {1: 0.17, 3: 0.01, 4: 0.395, 5: 0.16, 6: 0.29, 7: 0.16, 9: 0.2, 14: 0.135, 17: 0.14},
    "shift": 0.50,

    "metal1": [
        # M: the XNOR's NAND output, to the OAI and to the COUT inverter
        ("M", [(3, 0.75), (3, T0), (8, T0), (8, T1), (13, T1)]),
        ("M", [(5, 2.75), (5, T0)]),
        ("M", [(3, T0), ((2, 0.36), T0), ((2, 0.36), 1.68), (1, 1.68)]),
        ("r", [(9, 0.75), (9, T0), (12, T0), (12, 0.75)]),
        ("XN", [(11, 2.75), (11, T2), (14, T2)]),
        ("XN", [(14, 0.85), (14, 2.75)]),
        ("XN", [(14, 1.47), ((16, -0.1), 1.47)]),

        # pins
        ("COUT", [(0, 0.90), (0, 2.88)], 0.23),
        ("B", [(4, 1.64), (4, 2.14)], 0.21),
        ("A", [(6, 1.64), (6, 2.14)], 0.21),
        ("SUM", [(17, 0.90), (17, 2.88)], 0.23),
    ],

    "poly": [
        ("B", [(4, 3.0), (4, LANE), (10, LANE), (10, 3.0)]),
        ("A", [(6, 1.68), (8, 1.68)]),
        ("XN", [((16, -0.1), 1.47), (16, 1.47)]),
    ],

    "contacts": [
        ("M", (1, 1.68)),
        ("B", (4, 1.825)),
        ("A", (6, 1.68)),
        ("M", (13, T1)),
        ("XN", ((16, -0.1), 1.47)),
    ],

    "labels": {"A": (6, 1.9), "B": (4, 1.9), "SUM": (17, 1.7), "COUT": (0, 1.7)},
}
