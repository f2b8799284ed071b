# haclna build and sign-off

PYTHON ?= python3
WORKERS ?= 4

.PHONY: all gmid test signoff clean

all: gmid

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: haclna/gmid.py haclna/kit.py
	$(PYTHON) -m haclna.gmid --out build/gmid --workers $(WORKERS)

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/haclna.toml

clean:
	rm -rf build
