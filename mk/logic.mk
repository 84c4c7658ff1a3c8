# Sequencer: d_cosim library, reset test, bench around the model, flow and cosimulation smoke test

PDK_ROOT ?= /opt/pdk

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/zt_sequencer.so
COSIM_RTL := rtl/zt_sequencer_cosim.sv rtl/zt_sequencer.sv
COSIM_SMOKE_DIR := build/cosim_smoke

.PHONY: cosim seq-reset seq-bench seq-flow cosim-smoke

cosim: $(COSIM_LIB)

# vlnggen always exits 0 and names its output after a .v source, of which we have none, so it
# writes ".so". We check for that file and rename it. The compiler flags are cleared so that
# nothing from the caller's environment (such as -march=native) reaches the library.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	    ngspice -b vlnggen -- --top-module zt_sequencer_cosim $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -s $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; rm -f $@; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/vlnggen/.so $@

seq-reset:
	sh benches/seq_reset.sh

seq-bench:
	sh benches/seq_bench.sh

seq-flow:
	sh flow/seq_flow.sh

# ngspice does not expand $ROOT, so the smoke test runs on copies with the project's path written in.
cosim-smoke: $(COSIM_LIB)
	rm -rf $(COSIM_SMOKE_DIR)
	mkdir -p $(COSIM_SMOKE_DIR)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	    'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi' \
	    'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi' > $(COSIM_SMOKE_DIR)/.spiceinit
	sed 's|$$ROOT|$(CURDIR)|g' benches/digital.inc > $(COSIM_SMOKE_DIR)/digital.inc
	sed 's|$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > $(COSIM_SMOKE_DIR)/cosim_smoke.sp
	cd $(COSIM_SMOKE_DIR) && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || { cat cosim_smoke.log; exit 1; }
	@sed -n '/^skew_ns/,/^failures/p' $(COSIM_SMOKE_DIR)/cosim_smoke.log
	@! grep -q '^Error' $(COSIM_SMOKE_DIR)/cosim_smoke.log || { echo "cosim smoke test: ngspice reported an error"; exit 1; }
	@grep -q '^failures = 0$$' $(COSIM_SMOKE_DIR)/cosim_smoke.log || { echo "cosim smoke test failed"; exit 1; }
