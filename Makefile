SIGNOFF ?= signoff
CONFIG  := signoff/groft.toml

.PHONY: all cosim test test-rtl gating-cost cosim-check signoff clean

all: cosim

# LOOP LOGIC
COSIM_DIR := build/cosim
LOOP_RTL  := rtl/groft_loop.sv rtl/groft_loop_cosim.sv

cosim: $(COSIM_DIR)/groft_loop_cosim.so

# vlnggen names the library after its first .v argument and reports a failed
# build only in its log, so the library is removed first and looked for after.
$(COSIM_DIR)/groft_loop_cosim.so: $(LOOP_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/groft_loop_cosim.sv $(COSIM_DIR)/groft_loop_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module groft_loop_cosim groft_loop_cosim.v ../../rtl/groft_loop.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	@test -f $@ || (tail -20 $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; false)

test-rtl:
	tclsh tests/rtl/run.tcl

# Development runs, outside CI: the cost of gating at 84 MHz, and the logic
# driving gating through d_cosim
gating-cost:
	$(SIGNOFF) sim benches/dev/gating.toml gating --corner slow_cold

cosim-check: cosim
	$(SIGNOFF) sim benches/dev/gating.toml cosim_gating --corner tt

# TESTS
# the measurement code and the logic, summed up in one closing line
test:
	tclsh tests/run.tcl

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
