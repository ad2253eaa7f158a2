# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the yucca bandgap
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PDK      ?= sky130A
export PDK

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds $(PDK))
endif

# The venv is made from Debian's interpreter, because pyenv's shims need HOME.
BASE_PYTHON ?= /usr/bin/python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
STAMP       := $(VENV)/.installed

CONFIGS := signoff/primitives.toml signoff/bandgap.toml

.PHONY: all setup layouts netlists checks pytest signoff test pending bode clean

all: signoff

# ============================================================================
# Python environment
# ============================================================================

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check --no-cache-dir -q -e '.[test]'
	touch $@

# ============================================================================
# Build
# ============================================================================

netlists: $(STAMP)
	$(PYTHON) -m yucca.build netlists
	$(PYTHON) -m yucca.render

layouts: $(STAMP)
	$(PYTHON) -m yucca.build layouts

# ============================================================================
# Checks and tests
# ============================================================================

checks: layouts
	$(PYTHON) -m yucca.checks

pytest: $(STAMP)
	$(PYTHON) -m pytest -q

# ============================================================================
# Sign-off
# ============================================================================

# Every configuration runs, and the target fails if any of them fails.
signoff: layouts netlists
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

test: pytest checks signoff

pending:
	@cat signoff/pending

# ============================================================================
# Views for the documents
# ============================================================================

# Loop gain at the corner of least phase margin, from the loop bench's data
BODE_RUN := build/bode

bode: netlists
	rm -rf $(BODE_RUN)
	signoff sim signoff/bandgap.toml loop --corner ss --at temp=-40 --schematic --out $(BODE_RUN) -j 1
	$(PYTHON) -m yucca.characterise bode $(BODE_RUN)/spec/loop/ss_temp_*/loop_probe.txt \
	    --out doc/figures/loop_bode_ss_m40c.png --title "Loop gain, ss, 3.0 V, -40 C (schematic)"

clean:
	rm -rf build
