# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of rosum
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/rosum.toml

.PHONY: all test clean

# ---- views ------------------------------------------------------------------

all:
	$(PYTHON) -m rosum.layout
	signoff extract $(CONFIG)

# ---- tests and sign-off -----------------------------------------------------
# Both steps run even when the first fails, and the pending list is printed
# before the exit status of either is passed on.

test: all
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "---- signoff/pending"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no rows)"; fi; \
	exit $$status

clean:
	rm -rf build
