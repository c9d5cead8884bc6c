# ----------------------------------------------------------------------------
# rosum_stack_case.py   two-input NAND with a series node, a test case
# ----------------------------------------------------------------------------

CELL = {
    "name": "rosum_stack_case",
    "pins": {"A": "input", "B": "input", "Y": "output"},

    "nmos": "VSS A m B Y",
    "pmos": "Y A VDD B Y",

    "widths": {"n": 0.74, "p": 1.12},

    "metal1": [
        ("Y", [(0, 2.5), (0, "t4"), (4, "t4"), (4, 1.0)]),
    ],
    "contacts": [],
}
