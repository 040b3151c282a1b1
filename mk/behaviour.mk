# ============================================================================
# behaviour.mk    channel behaviour outside the specification rows
# ============================================================================

BEHAVIOUR_JOBS ?= 2
BEHAVIOUR_OUT  := build/behaviour
BEHAVIOUR_SIM  := $(SIGNOFF) sim signoff/catchpulse.toml

.PHONY: behaviour

# Every bench of the plan is run even when one fails, and the report then
# fails on the missing records. The revision is taken before the runs, because
# a commit can land during the 20 minutes that they take on two cores.
behaviour: build
	@mkdir -p $(BEHAVIOUR_OUT)
	@$(PYTHON) -m catchpulse.behaviour plan > $(BEHAVIOUR_OUT)/plan.txt
	@revision=$$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown); \
	status=0; \
	while read bench corners leakages; do \
	  echo "== $$bench at $$corners, ileak=$$leakages"; \
	  $(BEHAVIOUR_SIM) $$bench --corner $$corners --samples 0 --at ileak=$$leakages \
	    -j $(BEHAVIOUR_JOBS) --out $(BEHAVIOUR_OUT)/$$bench > $(BEHAVIOUR_OUT)/$$bench.log 2>&1 \
	    || { tail -n 20 $(BEHAVIOUR_OUT)/$$bench.log; status=1; }; \
	done < $(BEHAVIOUR_OUT)/plan.txt; \
	$(PYTHON) -m catchpulse.behaviour report --revision "$$revision" --command "make behaviour"; \
	report=$$?; \
	[ $$status -eq 0 ] && [ $$report -eq 0 ]
