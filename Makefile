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

.PHONY: all setup layouts netlists checks pytest signoff test pending bode mc500 crossings startup_mc tc_study clean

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

# 500 mismatch samples at tt and ss, against the prediction of the sens
# bench at the same corners; rewrites the mc500 section of doc/schematic.rst
MC500_RUN := build/mc500
JOBS      ?= $(shell nproc)

mc500: netlists
	rm -rf $(MC500_RUN)
	for corner in tt ss; do \
	    signoff sim signoff/bandgap.toml mc --corner $$corner --samples 500 --schematic \
	        --out $(MC500_RUN)/mc_$$corner -j $(JOBS) || exit 1; \
	    signoff sim signoff/bandgap.toml sens --corner $$corner --at temp=-40,27,125 --schematic \
	        --out $(MC500_RUN)/sens_$$corner -j $(JOBS) || exit 1; \
	done
	$(PYTHON) -m yucca.characterise mc500 $(MC500_RUN) --samples 500 --doc doc/schematic.rst \
	    --commit "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# The corner crossings of signoff/crossings.toml on the shortest bench of
# each part, and tc where the passives move; build/crossings/summary.txt
# holds every figure and row line that signoff sim printed
CROSS_RUN := build/crossings

crossings: netlists
	rm -rf $(CROSS_RUN)
	mkdir -p $(CROSS_RUN)
	for case in x_slow_cold:-40 x_fast_hot_low:125 x_ss_low_passives:-40,27,125 \
	            x_ff_high_passives:-40,27,125; do \
	    corner=$${case%%:*}; temps=$${case#*:}; \
	    for bench in iq amp loop startup shifter vccd_loss; do \
	        signoff sim signoff/crossings.toml $$bench --corner $$corner --at temp=$$temps --schematic \
	            --out $(CROSS_RUN)/$$corner/$$bench -j $(JOBS) | tee -a $(CROSS_RUN)/summary.txt; \
	    done; \
	    signoff sim signoff/crossings.toml tc --corner $$corner --schematic \
	        --out $(CROSS_RUN)/$$corner/tc -j $(JOBS) | tee -a $(CROSS_RUN)/summary.txt; \
	done
	signoff sim signoff/crossings.toml shifter --corner x_shifter_fs --at temp=-40 --schematic \
	    --out $(CROSS_RUN)/x_shifter_fs/shifter -j $(JOBS) | tee -a $(CROSS_RUN)/summary.txt

# The start-up with 40 mismatch samples at ss and fs, -40 C (finding R1)
STARTUP_MC_RUN := build/startup_mc

startup_mc: netlists
	rm -rf $(STARTUP_MC_RUN)
	for corner in ss fs; do \
	    signoff sim signoff/bandgap.toml startup --corner $$corner --at temp=-40 --samples 40 --schematic \
	        --out $(STARTUP_MC_RUN)/$$corner -j $(JOBS) || exit 1; \
	done

# Both tc benches beside every point of their grid solved alone from
# nothing, and with their tolerances tightened by ten, at every corner on
# both model sets; build/tc_study/summary.txt holds every figure printed
# and the sweep against the point-by-point solve at each corner
TC_RUN := build/tc_study

tc_study: netlists
	rm -rf $(TC_RUN)
	mkdir -p $(TC_RUN)
	for bench in tc tc_tight tc_points tc_resistor_tc tc_resistor_tc_tight tc_resistor_tc_points; do \
	    signoff sim signoff/tc_study.toml $$bench --schematic --out $(TC_RUN)/$$bench -j $(JOBS) \
	        | tee -a $(TC_RUN)/summary.txt || exit 1; \
	done
	status=0; \
	for corner in tt ss ff sf fs; do \
	    for bench in tc tc_resistor_tc; do \
	        echo "== $$bench against $${bench}_points at $$corner" | tee -a $(TC_RUN)/summary.txt; \
	        $(PYTHON) -m yucca.characterise tcpoints $(TC_RUN)/$$bench/spec/$$bench/$$corner/tc_points.txt \
	            $(TC_RUN)/$${bench}_points/spec/$${bench}_points/$$corner/tc_points.txt \
	            2>&1 | tee -a $(TC_RUN)/summary.txt; \
	        test $${PIPESTATUS[0]} -eq 0 || status=1; \
	    done; \
	done; \
	exit $$status

clean:
	rm -rf build
