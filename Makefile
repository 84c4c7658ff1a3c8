# zaptrace-cap: build, one bench, sign-off and tests

PYTHON ?= python3
BENCH ?= frame
CORNER ?= tt
CONFIG ?= signoff/zaptrace.toml

.PHONY: all tables sizing bench signoff test clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/model.mk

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
check: setup all tables
	@echo "== open items (signoff/pending)"; cat signoff/pending
	$(PYTHON) -m pytest -q tests
	@# The configurations run side by side, each in its own folder, so that the interference
	@# row's long run does not wait for the rows of the main one (doc/ci_time.rst).
	@mkdir -p build/check; runs=""; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/check/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	failed=0; \
	for run in $$runs; do \
	    if wait $${run%%:*}; then code=0; else code=$$?; failed=1; fi; \
	    echo "== signoff run signoff/$${run#*:}.toml (exit $$code)"; cat build/check/$${run#*:}.log; \
	done; \
	exit $$failed

# the main job: the whole converter at the typical corner, printing M for the default sensor
.PHONY: demo setup
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

demo: setup cosim
	signoff sim $(CONFIG) frame --corner tt
