# ============================================================================
# crossings.mk    shortest benches at the crossings of the ranges
# ============================================================================

CROSSINGS_JOBS ?= 2
CROSSINGS_RUN  := $(SIGNOFF) run crossings/crossings.toml -j $(CROSSINGS_JOBS)

.PHONY: crossings

# The datasheet section is written even when a row is missed, and the target
# then fails with the sign-off's status.
crossings: build
	$(PYTHON) -m catchpulse.crossings blocks
	@mkdir -p build/crossings
	@revision=$$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown); \
	$(CROSSINGS_RUN) 2>&1 | tee build/crossings/run.log; \
	status=$${PIPESTATUS[0]}; \
	$(PYTHON) -m catchpulse.crossings report --revision "$$revision" \
	  --command "make crossings" --run "$(CROSSINGS_RUN)"; \
	report=$$?; \
	[ $$status -eq 0 ] && [ $$report -eq 0 ]
