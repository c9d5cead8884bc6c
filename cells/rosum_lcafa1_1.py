# ----------------------------------------------------------------------------
# rosum_lcafa1_1.py   LCAFA1 approximate full adder stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 M   1 B   2 M   3 A   4 VSS   5 A   6 r   7 B   8 XN | 9 r  10 M  11 XN
#  | 12 VSS  13 XN  14 X | 15 Cb  16 TG1  17 SUM  18 TG2  19 Cn2  20 Cb
#  21 VSS  22 Cn  23 Cb | 24 Cn  25 C  26 VSS  27 Cn  28 COUT
#
# The XNOR of A and B is that of rosum_lcafa2_1 with B in place of Bn, and
# its output XN steers a transmission-gate XOR of C laid out as
# rosum_xor2tg_1: XN takes the place of B, and the data nodes Cb and Cn2
# come from two inverters after the C inverter. Cn reaches the Cb inverter
# in poly from a contact beside its own strap, and the COUT inverter
# through the channel.

T0, T1, T2 = 1.145, 1.485, 1.825
LANE = 3.49

CELL = {
    "name": "rosum_lcafa1_1",
    "pins": {"A": "input", "B": "input", "C": "input", "SUM": "output", "COUT": "output"},

    "nmos": ("M B s A VSS A r B VSS | r M XN | VSS XN X | Cb XN SUM X  Cn2 Cb VSS Cn Cb "
             "| Cn C VSS Cn COUT"),
    "pmos": ("VDD B M A VDD A q B XN | VDD M XN | VDD XN X | Cb X  SUM XN Cn2 Cb VDD Cn Cb "
             "| Cn C VDD Cn COUT"),

    "widths": {"n": 0.55, "p": 0.84,
               "n:16": 0.74, "p:16": 1.12, "n:18": 0.74, "p:18": 1.12,
               "n:20": 0.74, "p:20": 1.12, "n:22": 0.74, "p:22": 1.12,
               "n:27": 0.74, "p:27": 1.12},
    "place": {"n": "rail", "p": "channel", "p:13": "rail", "p:25": "rail",
              "n:16": "channel", "n:18": "channel", "n:20": "channel", "n:22": "channel",
              "n:27": "channel"},

    "fill": {"n:0": "1", "p:2": "1 high", "n:6": "1", "n:9": "1", "p:8": "1 high",
             "n:11": "1", "p:11": "1 high",
             "n:15": "1 high", "p:15": "1 low side", "n:17": "high", "p:17": "low side",
             "n:19": "1 high", "p:19": "1 low side", "n:24": "1", "p:24": "1"},

    "space": {1: 0.395, 2: 0.16, 3: 0.29, 4: 0.16, 6: 0.2, 11: 0.135, 14: 0.09, 17: 0.36, 18: 0.055,
              20: 0.135, 21: 0.085, 23: 0.11, 24: 0.05, 25: 0.15, 26: 0.16, 28: 0.035},
    "shift": 0.26,

    "metal1": [
        # XNOR
        ("M", [(0, 0.75), (0, T0), (5, T0), (5, T1), (10, T1)]),
        ("M", [(2, 2.75), (2, T0)]),
        ("r", [(6, 0.75), (6, T0), (9, T0), (9, 0.75)]),
        ("XN", [(8, 2.75), (8, T2), (11, T2)]),
        ("XN", [(11, 0.85), (11, 2.75)]),
        ("XN", [(11, 1.47), (13, 1.47)]),
        ("XN", [(13, 1.42), (13, 1.52)]),

        # X: both drains, the bottom lane and the contact under TG2
        ("X", [(14, "bottom"), (14, 2.88)]),
        ("X", [(14, "bottom"), (18, "bottom")]),

        # Cb: TG1 side up to the top lane, down over its gate, out to the Cb inverter
        ("Cb", [(15, 1.12), (15, "top"), (20, "top"), (20, "t4"), (23, "t4")]),
        ("Cb", [(23, 1.07), (23, 2.63)]),
        ("Cn2", [(19, 1.12), (19, 2.55)]),

        # Cn: strap, channel to the COUT inverter
        ("Cn", [(24, 0.75), (24, 2.88)]),
        ("Cn", [(24, 1.78), ((27, -0.1), 1.78)]),
        ("Cn", [((27, -0.1), 1.73), ((27, -0.1), 1.83)]),

        # pins
        ("B", [(1, 1.64), (1, 2.14)], 0.21),
        ("A", [(3, 1.64), (3, 2.14)], 0.21),
        ("SUM", [(17, 0.90), (17, 2.88)], 0.23),
        ("C", [(25, 0.80), (25, 1.385)], 0.21),
        ("COUT", [(28, 0.90), (28, 2.88)], 0.23),
    ],

    "poly": [
        ("B", [(1, 3.0), (1, LANE), (7, LANE), (7, 3.0)]),
        ("A", [(3, 1.68), (5, 1.68)]),
        ("XN", [(13, "poly_low"), (17, "poly_low"), (17, "poly_high"), (18, "poly_high")]),
        ("X", [((14, 0.06), "poly_high"), (16, "poly_high")]),
        ("Cn", [((24, -0.14), "poly_low"), (22, "poly_low")]),
    ],

    "contacts": [
        ("B", (1, 1.825)),
        ("A", (3, 1.68)),
        ("M", (10, T1)),
        ("XN", (13, 1.47)),
        ("X", ((14, 0.06), "t5")),
        ("X", (18, 0.48)),
        ("Cb", (20, "t4")),
        ("Cn", ((24, -0.14), "poly_low")),
        ("C", (25, 1.36)),
        ("Cn", ((27, -0.1), 1.78)),
    ],

    "labels": {"A": (3, 1.9), "B": (1, 1.9), "C": (25, 1.0), "SUM": (17, 1.7),
               "COUT": (28, 1.7)},
}
