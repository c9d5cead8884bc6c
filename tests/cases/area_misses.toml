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
gap puts the right edge 0.15 um past nine sites (signoff/pending, \
cell:rosum_xor2tg_1:area)."""

[[miss]]
row    = "rosum_lcafa2_1_area"
cell   = "rosum_lcafa2_1"
sites  = 18
area   = 32.6592
limit  = 25.4016
reason = """Drawn in 18 sites against the target of 14, with 24 columns in \
four strips and three diffusion breaks (cells/rosum_lcafa2_1.py). The cell \
could not be drawn within 14 sites, so the width became a target that stays \
missed until a narrower layout is found (doc/design_review.rst, section 4 and \
DR-13)."""

[[miss]]
row    = "rosum_fa_1_area"
cell   = "rosum_fa_1"
limit  = 32.6592
reason = """Not drawn yet, so lef/rosum_fa_1.lef does not exist (signoff/pending, \
cell:rosum_fa_1)."""
