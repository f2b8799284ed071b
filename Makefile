# haclna build and sign-off

PYTHON ?= python3
WORKERS ?= 4

.PHONY: all gmid test rules signoff crossings clean

all: gmid layout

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

rules: build/gds/haclna_core.gds
	$(PYTHON) -m haclna.rules $<

signoff: all
	signoff run signoff/haclna.toml
	signoff run signoff/haclna_core.toml

# block benches at the crossing corners, on the schematic, outside CI
CROSSINGS = ss_m40C_1v32 ff_125C_0v9 ss_125C_0v9_rbcs ff_m40C_1v32_rwcs

crossings:
	mkdir -p build
	: > build/crossings.log
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/haclna.toml input_block gain_block bias_block noise_shares --schematic --corner $$corner \
	    >> build/crossings.log 2>&1 || { cat build/crossings.log; exit 1; }; \
	done
	cat build/crossings.log

clean:
	rm -rf build
