# ---------------------------------------------------------------------------
# Makefile   Build, benches and tests of ingotbias
# ---------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/ingotbias.toml
CORNER  ?= ss_m20
CORNERS := tt_27 ss_m20 ff_85 ff_m20 ss_85

# The kit's ngspice start-up file picks its models by PDK.
export PDK := ihp-sg13g2

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------
# The machine's python3 refuses pip, so the packages live in a venv in the
# clone. signoff starts the benches' post scripts as python3 from PATH, so
# the venv leads PATH in every recipe. The system interpreter is found
# before that change.
VENV          := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
PYTHON        := $(CURDIR)/$(VENV)/bin/python
PLOT_PYTHON   ?= $(PYTHON)
export PATH   := $(CURDIR)/$(VENV)/bin:$(PATH)

# KLayout's Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS    := ib_core ib_ota

.PHONY: all setup build typ corners crossings rtn baseline datasheet test ci layout layout-png

all: build

include mk/seq.mk
include mk/flow.mk
include mk/model.mk

# ---------------------------------------------------------------------------
# Set-up and build
# ---------------------------------------------------------------------------

setup: $(VENV)/requirements.stamp

# An existing venv is kept; a missing one is made by the system python3.
$(VENV)/requirements.stamp: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "setup: no python3 on PATH" >&2; exit 1; }
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: setup seq-cosim seq-netlist model-osdi layout

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# One run: the mismatch samples of the wake rows are left out.
typ: setup build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt_27 --samples 0

corners: setup build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner --samples 0 || exit 1; done

# Crossing corners outside sign-off; CI does not run this configuration.
crossings: setup build
	$(SIGNOFF) run crossings/ingotbias_crossings.toml

rtn: setup
	$(SIGNOFF) sim $(CONFIG) rtn --corner $(CORNER)

baseline: setup
	$(SIGNOFF) sim $(CONFIG) baseline --corner $(CORNER)

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

DATASHEET    := build/datasheet
TEMPERATURES := -20,0,27,50,85
PLOTS        ?= wake supply temperature traps

# Temperature and trap curves from their own runs, wake and supply from the
# CI run's folder; PLOT_PYTHON needs matplotlib, which requirements.txt
# leaves out.
# Without a CI run here, PLOTS="temperature traps" plots the new two alone.
datasheet: setup layout-png
	$(SIGNOFF) sim $(CONFIG) supply --corner tt_27 --at temp=$(TEMPERATURES) -j 2 \
	    --out $(DATASHEET)/temperature
	$(SIGNOFF) sim $(CONFIG) rtn baseline --corner ss_m20 -j 2 --out $(DATASHEET)/traps
	$(PLOT_PYTHON) scripts/plot_datasheet.py --spec build/signoff/ingotbias/spec \
	    --datasheet $(DATASHEET) --folder doc --plots $(PLOTS)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; an open item does not stop the run.
ci: test build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# Always redrawn, in under a second a block, so that a patched script
# never leaves an older GDS in place.
layout:
	@mkdir -p build/gds
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# Pictures of the drawn blocks for the datasheet
layout-png: layout
	for cell in $(LAYOUTS); do \
	    $(PYTHON_EXE) layout/render.py build/gds/$$cell.gds doc/$$cell.png 640 || exit 1; \
	done
