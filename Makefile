# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of rosum
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/rosum.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1

.PHONY: all kit test clean

# ---- views ------------------------------------------------------------------

all:
	$(PYTHON) -m rosum.layout
	signoff extract $(CONFIG)
	$(PYTHON) -m rosum.char

# kit cells for the second simulation of the characteriser
kit:
	for cell in $(KIT_CELLS); do signoff extract $(CONFIG) $$cell || exit 1; done

# ---- tests and sign-off -----------------------------------------------------
# Every step runs even when one before it fails, and the pending list is printed
# before the exit status is passed on.

test: all kit
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(PYTHON) -m rosum.char.second || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "---- signoff/pending"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no rows)"; fi; \
	exit $$status

clean:
	rm -rf build
