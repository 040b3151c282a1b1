# ============================================================================
# plots.mk    datasheet curves from transistor runs
# ============================================================================

PLOTS_JOBS    ?= 2
PLOTS_RECORDS := build/plots
PLOTS_SIM     := $(SIGNOFF) sim signoff/catchpulse.toml
PLOTS_AT      := --samples 0 --at ileak=0 -j $(PLOTS_JOBS)

.PHONY: plots

# The revision is taken before the runs, so the figures name the sources that
# were simulated.
plots: build layout-plot
	@mkdir -p $(PLOTS_RECORDS)
	@revision=$$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown); \
	for run in "shapes curve_shape --corner tt,ss_hot,ss_cold,ff_cold,ff_hot" \
	           "typical curve_charge trim_curve --corner tt"; do \
	  set -- $$run; name=$$1; shift; \
	  echo "== $(PLOTS_SIM) $$* $(PLOTS_AT) --out $(PLOTS_RECORDS)/$$name"; \
	  $(PLOTS_SIM) $$* $(PLOTS_AT) --out $(PLOTS_RECORDS)/$$name > $(PLOTS_RECORDS)/$$name.log 2>&1 \
	    || { cat $(PLOTS_RECORDS)/$$name.log; exit 1; }; \
	done; \
	$(PYTHON) -m catchpulse.plots --records $(PLOTS_RECORDS) --revision "$$revision" --command "make plots"
