# Layout of yelenv_core

CORE_GDS := build/gds/yelenv_core.gds
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: gds layout-png

gds: $(CORE_GDS)

$(CORE_GDS): layout/yelenv_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/yelenv_core.py $@

# Needs KLayout's Python, which CI does not install
layout-png: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(CORE_GDS) doc/yelenv_core_layout.png
