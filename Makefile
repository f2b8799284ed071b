# haclna build and sign-off

PYTHON ?= python3
WORKERS ?= 4

.PHONY: all gmid test signoff clean

all: gmid

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: haclna/gmid.py haclna/kit.py
	$(PYTHON) -m haclna.gmid --out build/gmid --workers $(WORKERS)

# drawn core
.PHONY: layout layout-plot

layout: build/gds/haclna_core.gds

build/gds/haclna_core.gds: haclna/layout.py haclna/pcells.py $(wildcard spice/*.spice)
	$(PYTHON) -m haclna.layout --out $@ --pcells build/pcells

layout-plot: doc/layout.png

doc/layout.png: build/gds/haclna_core.gds haclna/layoutplot.py
	$(PYTHON) -m haclna.layoutplot $< $@

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/haclna.toml

clean:
	rm -rf build
