# zaptrace-cap: build, one bench, sign-off and tests

PYTHON ?= python3
BENCH ?= frame
CORNER ?= tt
CONFIG ?= signoff/zaptrace.toml

.PHONY: all tables sizing bench signoff test clean

all: cosim

include mk/logic.mk

tables: build/gmid/tt/sg13_hv_nmos.csv

build/gmid/tt/sg13_hv_nmos.csv: zaptrace/gmid.py
	$(PYTHON) -m zaptrace.gmid build --out build/gmid/tt --corner tt

sizing: tables
	$(PYTHON) -m zaptrace.sizing_ota
	$(PYTHON) -m zaptrace.sizing_comp
	$(PYTHON) -m zaptrace.sizing_xfer

bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

test: cosim
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# the README's test command: Python tests, then sign-off on every configuration in signoff/
.PHONY: check
check: all tables
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "== signoff run $$config"; signoff run $$config; \
	done
