# ============================================================================
# stability.mk    closed-loop stability bench against double injection
# ============================================================================

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff

STABILITY_COMPARE := build/stability-compare

.PHONY: stability-compare

# schematic only, because the double-injection deck instantiates csa and feedback
stability-compare: setup
	@mkdir -p $(STABILITY_COMPARE)
	@for corner in tt ff_cold; do \
	  $(SIGNOFF) sim signoff/catchpulse.toml stability stability_tian --corner $$corner --schematic \
	    --samples 0 --at ileak=0,1e-8 -j 2 --out $(STABILITY_COMPARE)/$$corner > $(STABILITY_COMPARE)-$$corner.log 2>&1 \
	    || { cat $(STABILITY_COMPARE)-$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m catchpulse.stability_compare $(STABILITY_COMPARE)/tt $(STABILITY_COMPARE)/ff_cold
