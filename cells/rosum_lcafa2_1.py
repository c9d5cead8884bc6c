# ----------------------------------------------------------------------------
# rosum_lcafa2_1.py   LCAFA2 approximate full adder stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 VSS   1 B   2 Bn | 3 M   4 Bn   5 M   6 A   7 VSS   8 A   9 r   10 Bn
#  11 X | 12 r   13 M   14 X   15 TG1   16 SUM   17 TG2   18 Bn | 19 Cn
#  20 C   21 VSS   22 C   23 Cn2 | 24 VSS   25 Cn2   26 COUT
#
# Bn runs in poly along the top of the cell, from a contact beside the B
# inverter to a contact beside the C-high gate, and joins the two Bn gates of
# the XNOR on its way. The XNOR keeps its NMOS against the rail, which leaves
# three Metal1 tracks in the channel for M, r and X and room for the A bar.
# The C inverter beside the gates drives them as in rosum_xor2tg_1: C in poly
# with a step at SUM, Cn in poly to TG2 and along the bottom lane to TG1.
# COUT has its own C inverter, Cn2, so that nothing it drives touches SUM
# (DR-8). It shares its supply with the Cn inverter, C joins the two gates
# in poly along the lower lane, and Cn2 reaches the COUT inverter's gate over
# the supply behind the diffusion break.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49

CELL = {
    "name": "rosum_lcafa2_1",
    "pins": {"A": "input", "B": "input", "C": "input", "SUM": "output", "COUT": "output"},

    "nmos": "VSS B Bn | M Bn s A VSS A r Bn VSS | r M X Cn SUM C  Bn | Cn C VSS C Cn2 | VSS Cn2 COUT",
    "pmos": "VDD B Bn | VDD Bn M A VDD A q Bn X | VDD M X C  SUM Cn Bn | Cn C VDD C Cn2 | VDD Cn2 COUT",

    "widths": {"n": 0.55, "p": 0.84,
               "n:15": 0.74, "n:17": 0.74, "p:15": 1.00, "p:17": 1.00,
               "n:25": 0.74, "p:25": 1.12, "p:1": 0.70},
    "place": {"n": "rail", "p": "channel", "p:20": "rail", "p:22": "rail",
              "n:15": "channel", "n:17": "channel", "n:25": "channel"},

    "fill": {"n:2": "1", "p:2": "1", "n:3": "1", "p:5": "1 high", "n:9": "1", "n:12": "1",
             "p:11": "1 high", "n:14": "1", "p:14": "1 high", "n:16": "high",
             "n:18": "1 high", "p:18": "1", "n:19": "1", "p:19": "1"},

    "shift": 0.26,
    "space": {2: 0.11, 6: 0.245, 7: 0.11, 9: 0.2, 14: 0.135, 15: 0.055, 16: 0.055, 17: 0.055,
              20: 0.08, 21: 0.2},

    "metal1": [
        # Bn: B inverter to the poly lane, lane to the C-high gate
        ("Bn", [(2, 0.75), (2, 3.30)]),
        ("Bn", [(18, 1.29), (18, 3.30), ((18, 0.14), 3.30)]),

        # XNOR
        ("M", [(3, 0.75), (3, T0), (8, T0), (8, T1), (13, T1)]),
        ("M", [(5, 2.75), (5, T0)]),
        ("r", [(9, 0.75), (9, T0), (12, T0), (12, 0.75)]),
        ("X", [(11, 2.75), (11, T2), (14, T2)]),
        ("X", [(14, 0.85), (14, 2.75)]),

        # C inverter output: bottom lane to TG1
        ("Cn", [(19, "bottom"), (19, 2.88)]),
        ("Cn", [(19, "bottom"), (15, "bottom")]),

        # Cn2: its inverter to the COUT inverter's gate
        ("Cn2", [(23, 0.75), (23, 2.88)]),
        ("Cn2", [(23, 1.78), ((25, -0.18), 1.78)]),
        ("Cn2", [((25, -0.18), 1.73), ((25, -0.18), 1.83)]),

        # pins
        ("B", [(1, 1.22), (1, 1.72)], 0.21),
        ("A", [(6, 1.64), (6, 2.14)], 0.21),
        ("C", [(20, 0.80), (20, 1.385)], 0.21),
        ("SUM", [(16, 0.90), (16, 2.88)], 0.23),
        ("COUT", [(26, 0.90), (26, 2.88)], 0.23),
    ],

    "poly": [
        ("Bn", [(2, LANE), ((18, 0.14), LANE)]),
        ("Bn", [(4, 3.0), (4, LANE)]),
        ("Bn", [(10, 3.0), (10, LANE)]),
        ("A", [(6, 1.68), (8, 1.68)]),
        ("C", [(22, "poly_low"), (16, "poly_low"), (16, "poly_high"), (15, "poly_high")]),
        ("Cn", [((19, -0.06), "poly_high"), (17, "poly_high")]),
    ],

    "contacts": [
        ("Bn", (2, 3.30)),
        ("Bn", ((18, 0.14), 3.30)),
        ("M", (13, T1)),
        ("A", (6, 1.68)),
        ("B", (1, 1.47)),
        ("C", (20, 1.36)),
        ("Cn", (15, 0.48)),
        ("Cn", ((19, -0.06), "t5")),
        ("Cn2", ((25, -0.18), 1.78)),
    ],

    "labels": {"A": (6, 1.9), "B": (1, 1.5), "C": (20, 1.0), "SUM": (16, 1.7),
               "COUT": (26, 1.7)},
}
