# ---------------------------------------------------------------------------
# model.mk   Build and bench of the Verilog-A model
# ---------------------------------------------------------------------------

OPENVAF ?= openvaf
SIGNOFF ?= signoff
CONFIG  ?= signoff/ingotbias.toml
CORNER  ?= ss_m20

MODEL_BUILD := build/model
MODEL_VA    := model/ib_model.va
MODEL_OSDI  := $(MODEL_BUILD)/ib_model.osdi

.PHONY: model-osdi model

model-osdi: $(MODEL_OSDI)

# ---------------------------------------------------------------------------
# OpenVAF build
# ---------------------------------------------------------------------------

# For simulations outside the bench, which compiles its own copy per run.
$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(@D)
	$(OPENVAF) $(MODEL_VA) -o $@

# ---------------------------------------------------------------------------
# Model bench at one corner
# ---------------------------------------------------------------------------

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
