# ----------------------------------------------------------------------------
# rosum_xnor2tg_1.py   transmission-gate XNOR2 stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 VSS   1 B   2 Bn | 3 Ab   4 TG1   5 Y   6 TG2   7 An | 8 Ab   9 An  10 VSS
#  11 A  12 An
#
# The B inverter and the transmission gates are those of rosum_xor2tg_1 with
# Ab and An exchanged, so that TG1 passes A while B is high. The A inverter
# stands at the right edge and the Ab inverter beside the gates, behind a
# break: Ab rises from its own strap to the top lane and runs over the gates
# to TG1, and An reaches TG2 in poly from the Ab gate, under the Ab strap.

CELL = {
    "name": "rosum_xnor2tg_1",
    "pins": {"A": "input", "B": "input", "Y": "output"},

    "nmos": "VSS B Bn | Ab B  Y Bn An | Ab An VSS A An",
    "pmos": "VDD B Bn | Ab Bn Y B  An | Ab An VDD A An",

    "widths": {"n": 0.74, "p": 1.12, "n:1": 0.55, "p:1": 0.84},
    "place": {"n:1": "rail", "p:1": "rail"},

    "fill": {"n:3": "high", "n:5": "high", "n:7": "high",
             "p:3": "low side", "p:5": "low side", "p:7": "low side"},

    "space": {2: 0.08, 5: 0.055, 6: 0.055, 8: 0.3, 10: 0.085, 11: 0.225, 12: 0.11},
    "shift": 0.26,

    "metal1": [
        # Bn: both drains, the bottom lane and the contact under TG2
        ("Bn", [(2, "bottom"), (2, 2.88)]),
        ("Bn", [(2, "bottom"), (6, "bottom")]),

        # Ab: up from its inverter to the top lane and over the gates to TG1
        ("Ab", [(3, 1.12), (3, "top"), (8, "top"), (8, 1.1)]),

        # An: both drains, its channel route to the Ab gate, and TG2
        ("An", [(12, 1.07), (12, 2.63)]),
        ("An", [(12, "t4"), ((9, 0.2), "t4")]),
        ("An", [(7, 1.12), (7, 2.55)]),
        ("An", [(7, "t4"), ((7, 0.26), "t4")]),

        # pins
        ("B", [(1, 1.22), (1, 1.72)], 0.21),
        ("A", [(11, 0.505), (11, 1.30)], 0.21),
        ("Y", [(5, 0.90), (5, 2.88)], 0.23),
    ],

    "poly": [
        ("Bn", [((2, 0.06), "poly_high"), (4, "poly_high")]),
        ("B", [(1, "poly_low"), (5, "poly_low"), (5, "poly_high"), (6, "poly_high")]),
        ("An", [((9, 0.2), "t4"), ((7, 0.26), "t4")]),
    ],

    "contacts": [
        ("B", (1, 1.47)),
        ("Bn", ((2, 0.06), "t5")),
        ("Bn", (6, 0.48)),
        ("An", ((9, 0.2), "t4")),
        ("An", ((7, 0.26), "t4")),
        ("A", (11, 0.48)),
    ],

    "labels": {"A": (11, 1.0), "B": (1, 1.5), "Y": (5, 1.7)},
}
