# gm/ID tables from the kit's models

PYTHON ?= .venv/bin/python3
GMID_DEVICES := nfet pfet
GMID_CORNERS := tt ss ff
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)_$(corner).csv))

.PHONY: tables
tables: $(GMID_TABLES)

build/gmid/nfet_%.csv: yelenv/gmid.py
	$(PYTHON) -m yelenv.gmid extract nfet $* --out $@

build/gmid/pfet_%.csv: yelenv/gmid.py
	$(PYTHON) -m yelenv.gmid extract pfet $* --out $@
