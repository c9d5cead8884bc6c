# ----------------------------------------------------------------------------
# area_misses.toml   cell areas over their sign-off limits, with reasons
# ----------------------------------------------------------------------------
# row and limit are those of the [[spec]] row in signoff/rosum.toml. sites and
# area are read from lef/CELL.lef and are left out for a cell with no layout.

[[miss]]
row    = "rosum_xor2tg_1_area"
cell   = "rosum_xor2tg_1"
sites  = 10
area   = 18.144
limit  = 16.3296
reason = """Drawn in 10 sites against the 9 of the first review. An crosses the \
channel over the A gate, so the A pin bar must stand between the shared supply \
of the An and A inverters and the An output, and the Metal2 track nearest that \
gap puts the right edge 0.15 um past nine sites."""

[[miss]]
row    = "rosum_xnor2tg_1_area"
cell   = "rosum_xnor2tg_1"
sites  = 11
area   = 19.9584
limit  = 16.3296
reason = """Drawn in 11 sites against the 9 of the plan, one more than \
rosum_xor2tg_1. The Ab inverter stands beside the gates behind a diffusion \
break, so that Ab rises to the top lane from its own strap and An reaches \
TG2 in poly under it, and the A pin bar needs a Metal2 track clear of the \
supply and An contacts beside it."""

[[miss]]
row    = "rosum_maj3_1_area"
cell   = "rosum_maj3_1"
sites  = 28
area   = 50.8032
limit  = 18.144
reason = """Drawn in 28 sites against the target of 10, as the left part of \
rosum_fa_1 (the XNOR, the two-finger output inverter, the COUT pair and one X \
inverter) and a C inverter, 22 transistors. The static mirror majority of 12 \
transistors was not drawn: in every gate order with a single output node, \
its A and B gates stand on both sides of that node."""

[[miss]]
row    = "rosum_ha_1_area"
cell   = "rosum_ha_1"
sites  = 16
area   = 29.0304
limit  = 23.5872
reason = """Drawn in 16 sites against the target of 13, the XNOR of \
rosum_lcafa1_1 between the COUT and SUM inverters, 14 transistors. The \
COUT inverter stands behind a diffusion break, because its supply column \
differs from the NAND output beside it, and the COUT, A, B and SUM pin bars \
each need a Metal2 track clear of the contacts beside them."""

[[miss]]
row    = "rosum_lcafa3_1_area"
cell   = "rosum_lcafa3_1"
sites  = 22
area   = 39.9168
limit  = 23.5872
reason = """Drawn in 22 sites against the target of 13, as the layout of \
rosum_lcafa4_1 with VDD in place of XN as the data of the C-high gate, 22 \
transistors. It keeps the XNOR and its X inverter, both transmission gates, \
the C inverter and the Cn2 and COUT inverters that DR-8 asks for. No \
narrower arrangement has been tried yet."""

[[miss]]
row    = "rosum_lcafa2_1_area"
cell   = "rosum_lcafa2_1"
sites  = 20
area   = 36.288
limit  = 25.4016
reason = """Drawn in 20 sites against the target of 14, with 27 columns in \
five strips and four diffusion breaks. The B inverter, the XNOR, the C \
inverters and the COUT inverter each end in a supply or an output strap, the \
Cn2 inverter that gives COUT a stage of its own (DR-8) takes 2 sites, and \
the pin bars of A and C and the step of C between the transmission gates \
take extra space on Metal2 tracks. No narrower arrangement has been tried \
yet."""

[[miss]]
row    = "rosum_fa_1_area"
cell   = "rosum_fa_1"
sites  = 36
area   = 65.3184
limit  = 32.6592
reason = """Drawn in 36 sites against the target of 18, with 32 transistors \
(the COUT inverter as two fingers). The XNOR and the SUM inverter stand at \
the two ends so that no wire crosses them, and every stage between them is \
small enough for poly to pass above and below it. The four gaps where \
wires change lanes are 2.5 um wider than plain diffusion breaks, about 5 \
sites, and the pin bars of C and COUT beside supply straps take about 1 \
site more. No narrower arrangement has been tried yet."""
