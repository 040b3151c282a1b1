# ============================================================================
# layout.mk    drawn blocks, their GDS and their plots
# ============================================================================

PYTHON     ?= .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
BLOCKS     := $(sort $(basename $(notdir $(filter-out layout/sky130.py layout/plot.py,$(wildcard layout/*.py)))))

.PHONY: layout layout-plot

layout: setup
	@for block in $(BLOCKS); do echo "$(PYTHON) layout/$$block.py"; $(PYTHON) layout/$$block.py || exit 1; done

layout-plot: layout
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON_EXE) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png"; \
	  $(PYTHON_EXE) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

build: layout
