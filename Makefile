# haclna build and sign-off

PYTHON ?= python3
WORKERS ?= 4

.PHONY: all gmid test rules signoff crossings clean

all: gmid layout model view

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: haclna/gmid.py haclna/kit.py
	$(PYTHON) -m haclna.gmid --out build/gmid --workers $(WORKERS)

# behavioural model, compiled for ngspice
.PHONY: model

model: build/model/haclna.osdi

build/model/haclna.osdi: model/haclna.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn core
.PHONY: layout layout-plot

layout: build/gds/haclna_core.gds

build/gds/haclna_core.gds: $(wildcard haclna/layout/*.py) haclna/pcells.py $(wildcard spice/*.spice)
	$(PYTHON) -m haclna.layout --out $@ --pcells build/pcells

# merged view of the extraction, the netlist that every row simulates
.PHONY: view

CORE_SCHEMATIC = spice/haclna_core.spice spice/lna_input.spice spice/lna_gain.spice spice/lna_bias.spice spice/lna_range.spice

# Clear the view variable so that signoff writes Magic's own netlist, not the view.
view: build/view/haclna_core.spice

build/view/haclna_core.spice: build/gds/haclna_core.gds haclna/view.py haclna/layout/parts.py $(CORE_SCHEMATIC)
	signoff extract -D view= --out build/signoff/extract --to build/extracted signoff/haclna.toml haclna_core
	$(PYTHON) -m haclna.view build/extracted/haclna_core.spice --schematic $(CORE_SCHEMATIC) --top haclna_core --out $@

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
CROSSINGS = ss_m40C_1v32 ff_125C_0v9 ss_125C_0v9_rbcs ff_m40C_1v32_rwcs ss_m40C_0v9_pbcs

crossings:
	mkdir -p build
	: > build/crossings.log
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/haclna.toml input_block gain_block bias_block noise_shares --schematic --corner $$corner \
	    --samples 0 -j 1 --out build/signoff/crossings.$$corner \
	    >> build/crossings.log 2>&1 || { cat build/crossings.log; exit 1; }; \
	done
	cat build/crossings.log

# operating point of the extracted core at the 48 combinations of process, supply, temperature
# and passives, outside CI; OP_JOBS runs at once
.PHONY: op-sweep

OP_JOBS ?= 2

op-sweep: build/view/haclna_core.spice
	$(PYTHON) -m haclna.opsweep --netlist build/view/haclna_core.spice --out build/opsweep --jobs $(OP_JOBS)

# curves and S-parameters of the extracted core, outside CI
.PHONY: plots touchstone

# The gain, step, noise and S11 plots show the typical corner and the worst corner of
# their figure over the configuration's corners, as the last sign-off run found them
# (doc/datasheet.rst); the p1db and stability plots show their worst corner alone.
# The second step (step2=) is drawn at the first step's corners unless it is listed.
WORST = gain=ss_m40C_0v9_pbcs step=ss_m40C_0v9,ff_m40C_1v32 nf=ss_125C_0v9 s11=ss_m40C_0v9 p1db=ff_125C_0v9 stability=ff_m40C_1v32
SPEC_CORNERS = tt_27C_1v2 ss_125C_0v9 ss_m40C_0v9 ff_m40C_1v32
empty :=
space := $(empty) $(empty)
comma := ,
commas = $(subst $(space),$(comma),$(strip $(1)))
worst_of = $(subst $(comma),$(space),$(patsubst $(1)=%,%,$(filter $(1)=%,$(WORST))))
CURVE_CORNERS = $(sort tt_27C_1v2 $(foreach figure,gain step step2 nf s11,$(call worst_of,$(figure))))

plots: build/view/haclna_core.spice
	signoff sim signoff/haclna.toml curves --corner $(call commas,$(CURVE_CORNERS)) --samples 0 -j 3 --out build/signoff/plots.curves
	signoff sim signoff/haclna.toml p1db --corner $(call worst_of,p1db) --samples 0 -j 1 --out build/signoff/plots.p1db
	signoff sim signoff/haclna.toml stability --corner $(call worst_of,stability) --samples 0 -j 1 --out build/signoff/plots.stability
	rm -rf build/signoff/plots.transients && mkdir -p build/signoff/plots.transients/spec
	cp -r build/signoff/plots.p1db/spec/p1db build/signoff/plots.stability/spec/stability build/signoff/plots.transients/spec/
	$(PYTHON) -m haclna.plots --curves build/signoff/plots.curves --transients build/signoff/plots.transients --out doc $(WORST)

touchstone: build/view/haclna_core.spice
	signoff sim signoff/haclna.toml sparams --corner $(call commas,$(SPEC_CORNERS) $(CROSSINGS)) -j 3 --out build/signoff/touchstone
	$(PYTHON) -m haclna.touchstone build/signoff/touchstone build/touchstone $(SPEC_CORNERS) $(CROSSINGS)

clean:
	rm -rf build
