# ============================================================================
# Makefile    catchpulse build, tests and sign-off
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH         := $(CURDIR)/.venv/bin:$(PATH)

include $(wildcard mk/*.mk)

.PHONY: setup build test unit signoff channel schedule pending

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

setup: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------------

# Views that the sign-off reads and the repository does not hold are made
# here. A fragment that adds one lists it as a prerequisite (build: layout).
build: setup

# ----------------------------------------------------------------------------
# Generated benches
# ----------------------------------------------------------------------------

schedule: setup
	$(PYTHON) -m catchpulse.schedule
	$(PYTHON) -m catchpulse.pixel sequence

# ----------------------------------------------------------------------------
# Main job: the whole channel at typical
# ----------------------------------------------------------------------------

channel: build
	$(SIGNOFF) sim signoff/catchpulse.toml channel --corner tt
	$(SIGNOFF) sim signoff/catchpulse.toml pulse --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The unit tests keep one core busy for about six minutes, so they run beside
# the sign-off and their log is printed once both have finished.
test: build
	@mkdir -p build
	@( start=$$(date +%s); $(PYTHON) -m pytest -q tests; code=$$?; \
	   echo "unit tests took $$(( $$(date +%s) - start )) s"; exit $$code ) > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== unit tests"; cat build/unit.log; \
	echo "== unit tests exited with $$unit_status, the sign-off with $$status"; \
	[ $$status -eq 0 ] && [ $$unit_status -eq 0 ]

unit: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The channel's configuration runs on every core, and the drawn blocks' own
# configurations run one after another beside it on two more, since the
# channel's last runs (the pixel bench at five corners) leave cores free for
# about 50 minutes (the run of .ci/run on c3f5575). The channel's log is
# printed as it runs, the blocks' logs once both lanes are done.
MAIN_CONFIG   := signoff/catchpulse.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: build pending
	@mkdir -p build
	@summary() { echo "== $$1: $$(tail -n 1 build/signoff-$$1.log) in $$(( $$(date +%s) - $$2 )) s"; }; \
	blocks() { \
	  code=0; \
	  for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); start=$$(date +%s); \
	    $(SIGNOFF) run $$config -j 2 > build/signoff-$$name.log 2>&1 || code=1; \
	    summary $$name $$start >> build/signoff-$$name.log; \
	  done; \
	  return $$code; }; \
	blocks & lane=$$!; \
	name=$$(basename $(MAIN_CONFIG) .toml); start=$$(date +%s); \
	$(SIGNOFF) run $(MAIN_CONFIG) 2>&1 | tee build/signoff-$$name.log; status=$${PIPESTATUS[0]}; \
	summary $$name $$start; \
	wait $$lane || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status
