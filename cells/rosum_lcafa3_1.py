# ----------------------------------------------------------------------------
# rosum_lcafa3_1.py   LCAFA3 approximate full adder stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 COUT   1 Cn2   2 VSS | 3 Cn2   4 C   5 VSS   6 C   7 Cn | 8 VDD  9 TG1
#  10 SUM   11 TG2   12 X   13 XN   14 VSS | 15 XN  16 M   17 r | 18 XN  19 B
#  20 r   21 A   22 VSS   23 A   24 M   25 B   26 M
#
# The layout of rosum_lcafa4_1 with VDD in place of XN as the data of TG1,
# so that SUM = C ? 1 : X = (A ^ B) | C. The NMOS of TG1 takes VDD from a
# strap up to the PMOS supply column, and XN goes only from the XNOR to the
# X inverter's gate, through the channel. COUT has its own C inverter, Cn2,
# so that nothing it drives touches SUM (DR-8): the Cn inverter steers the
# gates only. The two C inverters share their supply, with C joined in poly
# along the lower lane, and Cn2 reaches the COUT inverter's gate over the
# supply behind the diffusion break. The XNOR keeps its NMOS against the
# rail for three channel tracks, and B joins its two gates in poly along
# the top of the cell.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49

CELL = {
    "name": "rosum_lcafa3_1",
    "pins": {"A": "input", "B": "input", "C": "input", "SUM": "output", "COUT": "output"},

    "nmos": "COUT Cn2 VSS | Cn2 C VSS C Cn | VDD C  SUM Cn X XN VSS | XN M r | VSS B r A VSS A s B M",
    "pmos": "COUT Cn2 VDD | Cn2 C VDD C Cn | VDD Cn SUM C  X XN VDD | XN M VDD | XN B q A VDD A M B VDD",

    "widths": {"n": 0.55, "p": 0.84,
               "n:1": 0.74, "p:1": 1.12,
               "n:9": 0.74, "p:9": 1.12, "n:11": 0.74, "p:11": 1.12,
               "n:13": 0.74, "p:13": 1.12},
    "place": {"n": "rail", "p": "channel", "p:4": "rail", "p:6": "rail",
              "n:1": "channel", "n:9": "channel", "n:11": "channel", "n:13": "channel"},

    "fill": {"n:7": "1", "p:7": "1", "n:8": "high side", "n:10": "high",
             "p:10": "low side", "n:12": "1 high", "p:12": "1 low side", "n:15": "1", "p:15": "1 high",
             "n:17": "1", "p:18": "1 high", "n:20": "1", "p:24": "1 high", "n:26": "1"},

    "space": {6: 0.2, 7: 0.105, 10: 0.095, 11: 0.055, 13: 0.135, 14: 0.085, 16: 0.135, 21: 0.2,
              23: 0.325, 24: 0.12, 25: 0.36,
              26: 0.11},
    "shift": 0.42,

    "metal1": [
        # Cn2: its inverter to the COUT inverter's gate
        ("Cn2", [(3, 0.75), (3, 2.88)]),
        ("Cn2", [(3, 1.78), ((1, 0.18), 1.78)]),
        ("Cn2", [((1, 0.18), 1.73), ((1, 0.18), 1.83)]),

        # Cn: bottom lane to TG2
        ("Cn", [(7, "bottom"), (7, 2.88)]),
        ("Cn", [(7, "bottom"), (11, "bottom")]),

        # VDD: the NMOS of TG1 up to the PMOS supply column
        ("VDD", [(8, 1.12), (8, 2.75)]),

        # XN: the XNOR to the X inverter gate
        ("XN", [(13, "t4"), (15, "t4")]),
        ("XN", [(15, 0.75), (15, 2.75)]),
        ("XN", [(18, 2.75), (18, T2), (15, T2)]),
        ("X", [(12, 1.12), (12, 2.55)]),

        # XNOR
        ("M", [(26, 0.75), (26, T0), (21, T0), (21, T1), (16, T1)]),
        ("M", [(24, 2.75), (24, T0)]),
        ("r", [(17, 0.75), (17, T0), (20, T0), (20, 0.75)]),

        # pins
        ("COUT", [(0, 0.90), (0, 2.88)], 0.23),
        ("C", [(6, 0.80), (6, 1.385)], 0.21),
        ("SUM", [(10, 0.90), (10, 2.88)], 0.23),
        ("A", [(23, 1.64), (23, 2.14)], 0.21),
        ("B", [(25, 1.64), (25, 2.14)], 0.21),
    ],

    "poly": [
        ("C", [(4, "poly_low"), (10, "poly_low"), (10, "poly_high"), (11, "poly_high")]),
        ("Cn", [((7, 0.06), "poly_high"), (9, "poly_high")]),
        ("A", [(21, 1.68), (23, 1.68)]),
        ("B", [(19, 3.0), (19, LANE), (25, LANE), (25, 3.0)]),
    ],

    "contacts": [
        ("Cn", ((7, 0.06), "t5")),
        ("Cn", (11, 0.48)),
        ("Cn2", ((1, 0.18), 1.78)),
        ("C", (6, 1.36)),
        ("XN", (13, "t4")),
        ("M", (16, T1)),
        ("A", (23, 1.68)),
        ("B", (25, 1.825)),
    ],

    "labels": {"A": (23, 1.9), "B": (25, 1.9), "C": (6, 1.0), "SUM": (10, 1.7),
               "COUT": (0, 1.7)},
}
