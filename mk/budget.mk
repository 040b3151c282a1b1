# ============================================================================
# budget.mk    extraction budget of the drawn core
# ============================================================================

CORE_CONFIG    ?= signoff/core.toml
CORE_EXTRACTED ?= build/extracted/core.spice
CORE_TAIL      ?= xfeedback_tail

.PHONY: budget

budget: build
	$(SIGNOFF) extract $(CORE_CONFIG) core
	$(PYTHON) -m catchpulse.extraction $(CORE_EXTRACTED) --cell core --tail $(CORE_TAIL)
