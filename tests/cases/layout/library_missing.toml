# ----------------------------------------------------------------------------
# library_missing.toml   library naming a cell without a description
# ----------------------------------------------------------------------------

[cell.rosum_nocell_1]
description = "cell with no stick description"
inputs      = ["A"]
outputs     = { X = "A" }
ports       = "A X VDD VSS"
