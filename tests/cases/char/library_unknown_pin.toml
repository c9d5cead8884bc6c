# ----------------------------------------------------------------------------
# library_unknown_pin.toml   cell function naming a pin that is not an input
# ----------------------------------------------------------------------------

[cell.rosum_xor2_case]
description = "XOR2 whose function names C"
inputs      = ["A", "B"]
outputs     = { X = "A ^ C" }
ports       = "A B X VDD VSS"
