# ----------------------------------------------------------------------------
# rosum_fa_2.py   exact full adder of twice the drive, stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 M   1 B   2 M   3 A   4 VSS   5 A   6 r   7 B   8 XN | 9 r  10 M  11 XN
#  | 12 VSS  13 COUTN  14 COUT  15 COUTN  16 VSS | 17 Cn  18 TG  19 COUTN
#  20 TG  21 M | 22 X1  23 XN  24 VSS  25 XN  26 X2 | 27 Cn  28 TG  29 SUMN
#  30 TG  31 Cb | 32 Cb  33 Cn  34 VSS | 35 Cn  36 C  37 VSS  38 SUMN  39 SUM
#  40 SUMN  41 VSS
#
# The layout of rosum_fa_1 with output inverters of twice the drive, each a
# device of two fingers (NET*2). The SUM inverter at the right edge has
# fingers of 0.74 um and 1.12 um. The COUT inverter keeps its place, with XN
# crossing above it and M below it in poly, so its fingers are 0.70 um and
# 1.00 um, the widest whose gate ends stay Gat.b from those lanes.
#
# The XNOR of rosum_lcafa1_1 sits at the left end and the SUM inverter at the
# right, so that nothing crosses either. Every stage between them is small
# enough for poly to pass above the PMOS and below the NMOS. XN leaves the XNOR
# along the top lane and M along the bottom lane, over the COUT inverter. XN
# then runs as one zigzag through both pairs of transmission gates and the
# gates of the two X inverters. Each X inverter reaches the far gate of its
# pair along the bottom lane, and Cn runs along the top lane from the Cb
# inverter to the COUT pair. COUTN and SUMN leave their pairs along the
# bottom Metal1 lane, M and Cn reach the far data of the pairs along the top
# one.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49
LOW = 0.31

CELL = {
    "name": "rosum_fa_2",
    "pins": {"A": "input", "B": "input", "C": "input", "SUM": "output", "COUT": "output"},

    "nmos": ("M B s A VSS A r B VSS | r M XN | VSS COUTN*2 COUT | Cn X1 COUTN XN M "
             "| X1 XN VSS XN X2 | Cn XN SUMN X2 Cb | Cb Cn VSS | Cn C VSS SUMN*2 SUM"),
    "pmos": ("VDD B M A VDD A q B XN | VDD M XN | VDD COUTN*2 COUT | Cn XN COUTN X1 M "
             "| X1 XN VDD XN X2 | Cn X2 SUMN XN Cb | Cb Cn VDD | Cn C VDD SUMN*2 SUM"),

    "widths": {"n": 0.55, "p": 0.84,
               "n:13": 1.40, "p:13": 2.00,
               "n:38": 1.48, "p:38": 2.24,
               "n:23": 0.42, "p:23": 0.64, "n:25": 0.42, "p:25": 0.64, "n:10": 0.74},
    "place": {"n": "channel", "p": "channel",
              "n:1": "rail", "n:3": "rail", "n:5": "rail", "n:7": "rail", "n:10": "rail",
              "p:36": "rail"},

    "fill": {"n:0": "1", "p:2": "1 high", "n:6": "1", "n:9": "1", "p:8": "1 high",
             "n:11": "1", "p:11": "1 high",
             "n:17": "1 high", "p:17": "1 low", "p:19": "1 low",
             "n:31": "1 high", "p:31": "1 low", "p:29": "1 low", "p:32": "1 low"},

    "space": {1: 0.395, 2: 0.16, 3: 0.29, 4: 0.16, 6: 0.2, 11: 0.135,
              12: 0.56, 17: 1.26, 22: 0.35, 27: 0.35, 33: 0.135, 34: 0.085, 36: 0.315, 37: 0.11, 39: 0.085,
              19: 0.055, 20: 0.055, 29: 0.055, 30: 0.055},
    "shift": 0.26,

    "metal1": [
        # XNOR
        ("M", [(0, 0.75), (0, T0), (5, T0), (5, T1), (10, T1)]),
        ("M", [(2, 2.75), (2, T0)]),
        ("r", [(6, 0.75), (6, T0), (9, T0), (9, 0.75)]),
        ("XN", [(8, 2.75), (8, T2), (11, T2)]),
        ("XN", [(11, 0.85), (11, 2.75)]),
        ("XN", [(11, 2.40), ((11, 0.45), 2.40)]),

        # COUTN: bottom lane from the pair to the inverter gate
        ("COUTN", [(19, 2.2), (19, "bottom"), ((16, 0.65), "bottom"), ((16, 0.65), 1.68), ((15, 0.18), 1.68)]),

        # M: up from the bottom poly lane, over the pair on the top lane
        ("M", [((16, 1.0), 0.87), ((16, 1.0), "top"), (21, "top"), (21, 1.1)]),

        # Cn: into the pair from the poly lane, and the C inverter to the Cb inverter
        ("Cn", [((16, 1.4), 2.45), (17, 2.45)]),
        ("Cn", [(17, 1.3), (17, 2.45)]),
        ("Cn", [(35, 1.75), (33, 1.75)]),
        ("Cn", [(33, 1.75), (33, "top"), (27, "top"), (27, 1.1)]),
        ("Cn", [(35, 1.1), (35, 2.8)]),

        # X1 and X2 to their stubs
        ("X1", [(22, 1.10), ((22, -0.42), 1.10), ((22, -0.42), 2.00), (22, 2.00)]),
        ("X1", [(22, 1.1), (22, 2.5)]),
        ("X2", [(26, 1.10), ((26, 0.42), 1.10), ((26, 0.42), 2.00), (26, 2.00)]),
        ("X2", [(26, 1.1), (26, 2.5)]),

        # SUMN: bottom lane from the pair to the poly lane
        ("SUMN", [(29, 2.2), (29, "bottom"), ((31, 0.40), "bottom")]),

        # Cb
        ("Cb", [(32, 1.1), (32, 2.3)]),
        ("Cb", [(32, 1.75), (31, 1.75)]),
        ("Cb", [(31, 1.3), (31, 2.2)]),

        # pins
        ("B", [(1, 1.64), (1, 2.14)], 0.21),
        ("A", [(3, 1.64), (3, 2.14)], 0.21),
        ("COUT", [(14, 1.10), (14, 2.55)], 0.23),
        ("C", [(36, 1.45), (36, 2.15)], 0.21),
        ("SUM", [(39, 0.90), (39, 2.88)], 0.23),
    ],

    "poly": [
        ("B", [(1, 3.0), (1, LANE), (7, LANE), (7, 3.0)]),
        ("A", [(3, 1.68), (5, 1.68)]),

        # XN: up in the first gap, over the COUT inverter, then one zigzag through both pairs
        ("XN", [((11, 0.45), 2.40), ((11, 0.45), LANE), ((16, 0.38), LANE), ((16, 0.38), "poly_high"),
                (19, "poly_high"), (19, "poly_low"), (25, "poly_low"), (29, "poly_low"),
                (29, "poly_high"), (30, "poly_high")]),

        # M: from the OAI gate down to the bottom lane and under the COUT inverter
        ("M", [(10, "poly_low"), ((11, 0.45), "poly_low"), ((11, 0.45), LOW), ((16, 1.0), LOW),
               ((16, 1.0), 1.0)]),

        # COUTN to its contact beside the second finger
        ("COUTN", [(15, 1.68), ((15, 0.18), 1.68)]),

        # Cn along the top from the Cb inverter gate into the first gap
        ("Cn", [(33, 3.0), (33, LANE), ((16, 1.4), LANE), ((16, 1.4), 2.45)]),

        # X1: stub to the near PMOS gate, bottom lane to the far NMOS gate
        ("X1", [((22, -0.42), 2.00), ((22, -0.42), "poly_high"), (20, "poly_high")]),
        ("X1", [((22, -0.42), 1.10), ((22, -0.42), LOW), (18, LOW), (18, 0.75)]),

        # X2 likewise for the sum pair
        ("X2", [((26, 0.42), 2.00), ((26, 0.42), "poly_high"), (28, "poly_high")]),
        ("X2", [((26, 0.42), 1.10), ((26, 0.42), LOW), (30, LOW), (30, 0.75)]),

        # SUMN along the bottom to the output inverter
        ("SUMN", [((31, 0.40), "bottom"), ((31, 0.40), LOW), (38, LOW), (38, 0.60)]),
    ],

    "contacts": [
        ("B", (1, 1.825)),
        ("A", (3, 1.68)),
        ("M", (10, T1)),
        ("XN", ((11, 0.45), 2.40)),
        ("M", ((16, 1.0), 1.0)),
        ("COUTN", ((15, 0.18), 1.68)),
        ("Cn", ((16, 1.4), 2.45)),
        ("X1", ((22, -0.42), 2.00)),
        ("X1", ((22, -0.42), 1.10)),
        ("X2", ((26, 0.42), 2.00)),
        ("X2", ((26, 0.42), 1.10)),
        ("SUMN", ((31, 0.40), "bottom")),
        ("Cn", (33, 1.75)),
        ("C", (36, 1.80)),
    ],

    "labels": {"A": (3, 1.9), "B": (1, 1.9), "C": (36, 1.9), "SUM": (39, 1.7),
               "COUT": (14, 1.7)},
}
