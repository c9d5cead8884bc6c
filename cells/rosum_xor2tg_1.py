# ----------------------------------------------------------------------------
# rosum_xor2tg_1.py   transmission-gate XOR2 stick description
# ----------------------------------------------------------------------------

# Columns (tracks 1 to 8 run from the VSS side; 2 and 7 are the free runs
# over the device rows, 4 and 5 the middle channel)
#
#   0 VSS   1 A   2 An   3 TG1   4 X | 5 VSS   6 B   7 Bn | 8 X   9 TG2  10 Ab  11 An  12 VSS
#
# TG1 passes An while B is high and TG2 passes Ab while B is low. The B
# inverter sits between the two gates, so B and Bn reach each gate without
# crossing, and the two halves of X join over the NMOS row on track 2.

CELL = {
    "name": "rosum_xor2tg_1",
    "pins": {"A": "input", "B": "input", "X": "output"},

    "nmos": "VSS A An B  X | VSS B Bn | X Bn Ab An VSS",
    "pmos": "VDD A An Bn X | VDD B Bn | X B  Ab An VDD",

    # widths in um
    "widths": {"n": 0.74, "p": 0.96, "n:6": 0.42, "p:6": 0.64},

    # room for the B pin and the Bn contacts between the islands
    "space": {5: 0.60, 8: 0.12},
    "shift": 0.39,

    "metal1": [
        # output halves joined on the NMOS run
        ("X", [(4, 3), (4, 2), (8, 2), (8, 3)]),
        ("X", [(8, 3), (8, 6)]),

        # An to the Ab inverter over the PMOS run
        ("An", [(2, 3), (2, 7), (11.5, 7), (11.5, 4)]),

        ("Ab", [(10, 3), (10, 6)]),

        # Bn out to both transmission gates
        ("Bn", [(7, 3), (7, 6)]),
        ("Bn", [(7, 5), (4.9, 5)]),
        ("Bn", [(7, 3), (7.3, 3), (7.3, 4)], 0.26),

        # pins
        ("A", [(0.3, 3.5), (0.3, 5.5)], 0.23),
        ("B", [(4.45, 3.5), (4.45, 5.5)], 0.23),
        ("X", [(4, 3), (4, 6)], 0.23),
    ],

    "poly": [
        ("B", [(6, 4), (3, 4)]),
        ("B", [(6, 5), (9, 5)]),
        ("Bn", [(4.9, 5), (3, 5)]),
        ("Bn", [(7.3, 4), (9, 4)]),
    ],

    "contacts": [
        ("A", (0.3, 4)),
        ("B", (4.45, 4)),
        ("Bn", (4.9, 5)),
        ("Bn", (7.3, 4)),
        ("An", (11.5, 4)),
    ],

    "labels": {"A": (0.3, 4.5), "B": (4.45, 4.5), "X": (4, 4.5)},
}
