# ----------------------------------------------------------------------------
# library_states_case.toml   cells with multi-state timing groups
# ----------------------------------------------------------------------------

[cell.rosum_case_mux]
description = "two-input multiplexer, the cell of states_case.lib"
inputs      = ["A", "B", "S"]
outputs     = { X = "A & !S | B & S" }
ports       = "A B S X VDD VSS"

[cell.rosum_case_and2]
description = "AND2, whose groups each hold one side state"
inputs      = ["A", "B"]
outputs     = { X = "A & B" }
ports       = "A B X VDD VSS"

[cell.sg13g2_mux2_1]
description = "the kit multiplexer as a stand-in for a real run"
inputs      = ["A0", "A1", "S"]
outputs     = { X = "A0 & !S | A1 & S" }
ports       = "X A0 A1 S VDD VSS"
