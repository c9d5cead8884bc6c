# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of rosum
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/rosum.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_xnor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 \
             sg13g2_nor2_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_nand2b_1 sg13g2_a22oi_1 sg13g2_nand3_1
BLOCK     := build/blocks/allcells
FLOW_LOG  := $(BLOCK)/flow.txt

.PHONY: all cells block kit datasheet test clean

# ---- views ------------------------------------------------------------------

all: cells block datasheet

cells:
	$(PYTHON) -m rosum.layout
	signoff extract $(CONFIG)
	$(PYTHON) -m rosum.char
	$(PYTHON) -m rosum.benches

# ---- routed block -----------------------------------------------------------
# The block is rebuilt from scratch, because the flow does not track changes
# in the cells' LEF, GDS or Liberty.

block: cells
	$(PYTHON) -m rosum.blocks --check blocks/allcells/allcells.v
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	start=$$(date +%s); \
	$(MAKE) -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/blocks/allcells/config.mk \
	    ROSUM_ROOT=$(CURDIR) ROSUM_CELLS="$$($(PYTHON) -m rosum.blocks)" \
	    NUM_CORES=$$(nproc) > $(FLOW_LOG) 2>&1 \
	    || { tail -n 40 $(FLOW_LOG); echo "allcells: the flow failed (see $(FLOW_LOG))"; exit 1; }; \
	echo "allcells: flow took $$(( $$(date +%s) - start )) s"
	sed -n '/Cell type report/,/Total/p' $(BLOCK)/logs/ihp-sg13g2/allcells/base/6_report.log
	grep "Design area" $(BLOCK)/logs/ihp-sg13g2/allcells/base/6_report.log

# kit cells for the second simulation and the run tests of the characteriser
kit:
	for cell in $(KIT_CELLS); do signoff extract $(CONFIG) $$cell || exit 1; done

# ---- datasheet --------------------------------------------------------------
# The kit cells are characterised at the datasheet slew over the 7 loads, and
# the rosum cells read from the committed Liberty, which DATASHEET_RUN names.

DATASHEET_RUN := the characterisation run of 2026-12-20 with a timing group for each side state, whose Liberty files are committed

datasheet: kit
	$(PYTHON) -m rosum.datasheet --run "$(DATASHEET_RUN)"

# ---- tests and sign-off -----------------------------------------------------
# Every step runs even when one before it fails, and the pending list is printed
# before the exit status is passed on.

test: all kit datasheet
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(PYTHON) -m rosum.char.second || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "---- signoff/pending"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no rows)"; fi; \
	exit $$status

clean:
	rm -rf build
