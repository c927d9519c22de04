# Layout of yelenv_core, and its extracted netlist with parallel fingers merged

CORE_GDS := build/gds/yelenv_core.gds
CORE_EXTRACTED := build/extracted/yelenv_core.spice
CORE_REDUCED := build/extracted/yelenv_core.reduced.spice
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: gds extracted layout-png

gds: $(CORE_GDS)

$(CORE_GDS): layout/yelenv_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/yelenv_core.py $@

# signoff extract runs Magic and the LVS match, and writes the flat netlist that the
# sign-off would simulate; the reduced copy merges its fingers (yelenv.reduce_extracted),
# and signoff/yelenv.toml simulates that copy after matching it to the schematic again.
extracted: $(CORE_REDUCED)

$(CORE_EXTRACTED): $(CORE_GDS) spice/yelenv_core.spice $(wildcard spice/yelenv_*.spice) signoff/core.toml
	signoff extract signoff/core.toml yelenv_core

$(CORE_REDUCED): $(CORE_EXTRACTED) yelenv/reduce_extracted.py
	$(PYTHON) -m yelenv.reduce_extracted $< $@

# Needs KLayout's Python, which CI does not install
layout-png: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(CORE_GDS) doc/yelenv_core_layout.png
