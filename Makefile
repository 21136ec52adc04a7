# ---------------------------------------------------------------------------
# Makefile   Build, benches and tests of ingotbias
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ingotbias.toml
CORNER  ?= ss_m20
CORNERS := tt_27 ss_m20 ff_85 ff_m20 ss_85

# The kit's ngspice start-up file picks its models by PDK.
export PDK := ihp-sg13g2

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

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: seq-cosim seq-netlist model-osdi layout

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

typ: setup build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt_27

corners: setup build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner || exit 1; done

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
# CI run's folder; PYTHON needs matplotlib, which requirements.txt leaves out.
# Without a CI run here, PLOTS="temperature traps" plots the new two alone.
datasheet: layout-png
	$(SIGNOFF) sim $(CONFIG) supply --corner tt_27 --at temp=$(TEMPERATURES) -j 2 \
	    --out $(DATASHEET)/temperature
	$(SIGNOFF) sim $(CONFIG) rtn baseline --corner ss_m20 -j 2 --out $(DATASHEET)/traps
	$(PYTHON) scripts/plot_datasheet.py --spec build/signoff/ingotbias/spec \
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
