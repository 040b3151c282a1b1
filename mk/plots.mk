# ============================================================================
# plots.mk    datasheet curves from transistor runs
# ============================================================================

PLOTS_JOBS    ?= 2
PLOTS_RECORDS := build/plots
PLOTS_SIM     := $(SIGNOFF) sim signoff/catchpulse.toml
PLOTS_SAMPLES ?= 30

.PHONY: plots

# Each run is a folder name and the arguments of signoff sim. The revision is
# taken before the runs, so the figures name the sources that were simulated.
# The threshold run over the mismatch samples takes most of the time.
plots: build layout-plot
	@mkdir -p $(PLOTS_RECORDS)
	@revision=$$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown); \
	for run in "shapes curve_shape --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --at ileak=0" \
	           "typical curve_charge trim_curve --corner tt --samples 0 --at ileak=0" \
	           "model model --corner tt --samples 0" \
	           "detector model_detector --corner tt --samples 0" \
	           "noise noise --corner tt --samples 0 --at ileak=1e-9,3e-9,1e-8" \
	           "threshold threshold --corner tt --samples $(PLOTS_SAMPLES)"; do \
	  set -- $$run; name=$$1; shift; \
	  echo "== $(PLOTS_SIM) $$* -j $(PLOTS_JOBS) --out $(PLOTS_RECORDS)/$$name"; \
	  $(PLOTS_SIM) $$* -j $(PLOTS_JOBS) --out $(PLOTS_RECORDS)/$$name > $(PLOTS_RECORDS)/$$name.log 2>&1 \
	    || { cat $(PLOTS_RECORDS)/$$name.log; exit 1; }; \
	done; \
	$(PYTHON) -m catchpulse.plots --records $(PLOTS_RECORDS) --revision "$$revision" --command "make plots"
