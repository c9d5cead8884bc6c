# ----------------------------------------------------------------------------
# rosum_maj3_1.py   majority cell stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 M   1 B   2 M   3 A   4 VSS   5 A   6 r   7 B   8 XN | 9 r  10 M  11 XN
#  | 12 VSS  13 Y  14 X  15 Y  16 VSS | 17 Cn  18 TG  19 Y  20 TG  21 M
#  | 22 P  23 XN  24 VSS | 25 Cn  26 C  27 VSS
#
# The left part of rosum_fa_1 up to its first X inverter, with the COUT
# inverter as the output, and a C inverter that sends Cn along the top lane
# to the pair from a contact in the gap beside it.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49
LOW = 0.31

CELL = {
    "name": "rosum_maj3_1",
    "pins": {"A": "input", "B": "input", "C": "input", "X": "output"},

    "nmos": "M B s A VSS A r B VSS | r M XN | VSS Y X Y VSS | Cn P Y XN M | P XN VSS | Cn C VSS",
    "pmos": "VDD B M A VDD A q B XN | VDD M XN | VDD Y X Y VDD | Cn XN Y P M | P XN VDD | Cn C VDD",

    "widths": {"n": 0.55, "p": 0.84,
               "n:13": 0.37, "p:13": 0.56, "n:15": 0.37, "p:15": 0.56,
               "n:23": 0.42, "p:23": 0.64, "n:10": 0.74},
    "place": {"n": "channel", "p": "channel",
              "n:1": "rail", "n:3": "rail", "n:5": "rail", "n:7": "rail", "n:10": "rail",
              "p:26": "rail"},

    "fill": {"n:0": "1", "p:2": "1 high", "n:6": "1", "n:9": "1", "p:8": "1 high",
             "n:11": "1", "p:11": "1 high",
             "n:17": "1 high", "p:17": "1 low", "p:19": "1 low"},

    "space": {1: 0.395, 2: 0.16, 3: 0.29, 4: 0.16, 6: 0.2, 11: 0.135,
              12: 0.56, 17: 1.26, 22: 0.35, 25: 0.5, 26: 0.14, 27: 0.17, 19: 0.055, 20: 0.055},
    "shift": 0.26,

    "metal1": [
        # XNOR
        ("M", [(0, 0.75), (0, T0), (5, T0), (5, T1), (10, T1)]),
        ("M", [(2, 2.75), (2, T0)]),
        ("r", [(6, 0.75), (6, T0), (9, T0), (9, 0.75)]),
        ("XN", [(8, 2.75), (8, T2), (11, T2)]),
        ("XN", [(11, 0.85), (11, 2.75)]),
        ("XN", [(11, 2.40), ((11, 0.45), 2.40)]),

        # Y: bottom lane from the pair to the output inverter gate
        ("Y", [(19, 2.2), (19, "bottom"), ((16, 0.65), "bottom"), ((16, 0.65), 1.68), ((15, 0.18), 1.68)]),

        # M: up from the bottom poly lane, over the pair on the top lane
        ("M", [((16, 1.0), 0.87), ((16, 1.0), "top"), (21, "top"), (21, 1.1)]),

        # Cn: into the pair from the poly lane, and from the C inverter to its lane
        ("Cn", [((16, 1.4), 2.45), (17, 2.45)]),
        ("Cn", [(17, 1.3), (17, 2.45)]),
        ("Cn", [(25, 1.1), (25, 2.6)]),
        ("Cn", [(25, 2.6), ((25, -0.4), 2.6)]),

        # P to its stubs
        ("P", [(22, 1.10), ((22, -0.42), 1.10), ((22, -0.42), 2.00), (22, 2.00)]),
        ("P", [(22, 1.1), (22, 2.5)]),

        # pins
        ("B", [(1, 1.64), (1, 2.14)], 0.21),
        ("A", [(3, 1.64), (3, 2.14)], 0.21),
        ("X", [(14, 1.10), (14, 2.55)], 0.23),
        ("C", [(26, 1.45), (26, 2.15)], 0.21),
    ],

    "poly": [
        ("B", [(1, 3.0), (1, LANE), (7, LANE), (7, 3.0)]),
        ("A", [(3, 1.68), (5, 1.68)]),

        # XN: up in the first gap, over the output inverter, then one zigzag through the pair
        ("XN", [((11, 0.45), 2.40), ((11, 0.45), LANE), ((16, 0.38), LANE), ((16, 0.38), "poly_high"),
                (19, "poly_high"), (19, "poly_low"), (23, "poly_low")]),

        # M: from the OAI gate down to the bottom lane and under the output inverter
        ("M", [(10, "poly_low"), ((11, 0.45), "poly_low"), ((11, 0.45), LOW), ((16, 1.0), LOW),
               ((16, 1.0), 1.0)]),

        # Y fingers
        ("Y", [(13, "poly_low"), (15, "poly_low")]),
        ("Y", [(15, 1.68), ((15, 0.18), 1.68)]),

        # Cn along the top from beside the C inverter into the first gap
        ("Cn", [((25, -0.4), 2.6), ((25, -0.4), LANE), ((16, 1.4), LANE), ((16, 1.4), 2.45)]),

        # P: stub to the near PMOS gate, bottom lane to the far NMOS gate
        ("P", [((22, -0.42), 2.00), ((22, -0.42), "poly_high"), (20, "poly_high")]),
        ("P", [((22, -0.42), 1.10), ((22, -0.42), LOW), (18, LOW), (18, 0.75)]),
    ],

    "contacts": [
        ("B", (1, 1.825)),
        ("A", (3, 1.68)),
        ("M", (10, T1)),
        ("XN", ((11, 0.45), 2.40)),
        ("M", ((16, 1.0), 1.0)),
        ("Y", ((15, 0.18), 1.68)),
        ("Cn", ((16, 1.4), 2.45)),
        ("Cn", ((25, -0.4), 2.6)),
        ("P", ((22, -0.42), 2.00)),
        ("P", ((22, -0.42), 1.10)),
        ("C", (26, 1.80)),
    ],

    "labels": {"A": (3, 1.9), "B": (1, 1.9), "C": (26, 1.8), "X": (14, 1.7)},
}
