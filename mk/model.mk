# ============================================================================
# model.mk    model records and datasheet tables
# ============================================================================

MODEL_RECORDS := build/model-records
MODEL_CORNER  ?= tt

.PHONY: model-records

# The model bench runs once at the corner, and the model then writes the
# efficiency, ENC and time-over-threshold records from its parameter file.
model-records: build
	@mkdir -p $(MODEL_RECORDS)
	$(SIGNOFF) sim signoff/catchpulse.toml model --corner $(MODEL_CORNER) --samples 0 -j 1 \
	  --out $(MODEL_RECORDS)/run > $(MODEL_RECORDS)/run.log 2>&1 || { cat $(MODEL_RECORDS)/run.log; exit 1; }
	$(PYTHON) -m catchpulse.model $(MODEL_RECORDS)/run/spec/model/$(MODEL_CORNER)/model_parameters.json $(MODEL_RECORDS)

# ----------------------------------------------------------------------------
# Datasheet tables from the last sign-off
# ----------------------------------------------------------------------------

.PHONY: datasheet

datasheet: setup
	$(PYTHON) -m catchpulse.datasheet build/signoff \
	  --revision $$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown)
