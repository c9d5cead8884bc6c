# ----------------------------------------------------------------------------
# rosum_xor2tg_1.py   transmission-gate XOR2 stick description
# ----------------------------------------------------------------------------

# Columns
#
#   0 VSS   1 B   2 Bn | 3 An   4 TG1   5 X   6 TG2   7 Ab   8 An   9 VSS  10 A  11 An
#
# The B inverter stands alone with its supply at the cell edge, so Bn reaches
# both transmission gates without passing a supply strap: through poly over
# the channel to the PMOS gate of TG1, and along the bottom lane to a contact
# under the NMOS gate of TG2. B runs in poly from its own gate to the NMOS of
# TG1 and steps up between the gates to the PMOS of TG2, under the X strap.
# An leaves the A inverter over the channel to the An gate and reaches TG1
# along the top lane.

CELL = {
    "name": "rosum_xor2tg_1",
    "pins": {"A": "input", "B": "input", "X": "output"},

    "nmos": "VSS B Bn | An B  X Bn Ab An VSS A An",
    "pmos": "VDD B Bn | An Bn X B  Ab An VDD A An",

    # widths in um; the B inverter only drives the two gate pairs
    "widths": {"n": 0.74, "p": 1.12, "n:1": 0.55, "p:1": 0.84},
    "place": {"n:1": "rail", "p:1": "rail"},

    # stripes clear of the bottom lane below and of the top lane above
    "fill": {"n:3": "high", "n:5": "high", "n:7": "high",
             "p:3": "low side", "p:5": "low side", "p:7": "low side"},

    # room for the B bar, the step of B between the gates, the An drop
    # over column 8 and the A bar on its Metal2 track
    "space": {2: 0.08, 5: 0.055, 6: 0.055, 8: 0.135, 9: 0.085, 10: 0.365, 11: 0.11},
    "shift": 0.26,

    "metal1": [
        # Bn: both drains, the bottom lane and the contact under TG2
        ("Bn", [(2, "bottom"), (2, 2.88)]),
        ("Bn", [(2, "bottom"), (6, "bottom")]),

        # An: TG1 side up to the top lane, down over its gate, out to the A inverter
        ("An", [(3, 1.12), (3, "top"), (8, "top"), (8, "t4"), (11, "t4")]),
        ("An", [(11, 1.07), (11, 2.63)]),

        ("Ab", [(7, 1.12), (7, 2.55)]),

        # pins
        ("B", [(1, 1.22), (1, 1.72)], 0.21),
        ("A", [(10, 0.505), (10, 1.30)], 0.21),
        ("X", [(5, 0.90), (5, 2.88)], 0.23),
    ],

    "poly": [
        ("Bn", [((2, 0.06), "poly_high"), (4, "poly_high")]),
        ("B", [(1, "poly_low"), (5, "poly_low"), (5, "poly_high"), (6, "poly_high")]),
    ],

    "contacts": [
        ("B", (1, 1.47)),
        ("Bn", ((2, 0.06), "t5")),
        ("Bn", (6, 0.48)),
        ("An", (8, "t4")),
        ("A", (10, 0.48)),
    ],

    "labels": {"A": (10, 1.0), "B": (1, 1.5), "X": (5, 1.7)},
}
