# ============================================================================
# layout.mk    drawn core, its GDS and its plot
# ============================================================================

PYTHON     ?= .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-plot

layout: setup
	$(PYTHON) layout/core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds doc/core_layout.png

build: layout
