# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the allcells block
# ----------------------------------------------------------------------------
# ROSUM_ROOT and ROSUM_CELLS come from the project's Makefile.

export DESIGN_NAME     = allcells
export DESIGN_NICKNAME = allcells
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROSUM_ROOT)/blocks/allcells/allcells.v
export SDC_FILE      = $(ROSUM_ROOT)/blocks/allcells/allcells.sdc

# ---- rosum views ------------------------------------------------------------
# The platform never reads ADDITIONAL_LIBS, so the Liberty goes in by corner.

export ADDITIONAL_LEFS      = $(foreach cell,$(ROSUM_CELLS),$(ROSUM_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(ROSUM_CELLS),$(ROSUM_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(ROSUM_ROOT)/build/lib/rosum_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROSUM_ROOT)/build/lib/rosum_slow_1p08V_125C.lib

# the explicit instances stay, and neither ABC nor the resizer adds or swaps one
export DONT_USE_CELLS += $(ROSUM_CELLS)

# ---- floorplan and routing --------------------------------------------------

export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20.16 22.68 129.6 128.52
export PLACE_DENSITY = 0.30

export MAKE_TRACKS = $(ROSUM_ROOT)/blocks/allcells/make_tracks.tcl

# decap cells break M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
