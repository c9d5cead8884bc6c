# ----------------------------------------------------------------------------
# rosum_fingers_case.py   an inverter of two fingers and a transmission gate
#                         of two fingers, a test case
# ----------------------------------------------------------------------------

# The inverter is twice sg13g2_inv_1: NMOS 1.48 um and PMOS 2.24 um, each as
# two fingers about the shared Y diffusion. The transmission gate passes Y to
# Z while C is high, its NMOS steered by C and its PMOS by Cn. The case is
# drawn for its devices and poly alone, so Y is left unjoined in Metal1.

CELL = {
    "name": "rosum_fingers_case",
    "pins": {"A": "input", "C": "input", "Cn": "input", "Z": "output"},

    "nmos": "VSS A*2 Y | Y C*2 Z",
    "pmos": "VDD A*2 Y | Y Cn*2 Z",

    "widths": {"n": 0.74, "p": 1.12, "n:1": 1.48, "p:1": 2.24, "n:6": 1.48, "p:6": 2.24},

    "metal1": [],
    "contacts": [],
}
