SIGNOFF ?= signoff
CONFIG  := signoff/groft.toml

.PHONY: all cosim test test-rtl gating-cost cosim-check twin-10mhz loop-sweep signoff clean

all: cosim

# LOOP LOGIC
COSIM_DIR := build/cosim
LOOP_RTL  := rtl/groft_loop.sv rtl/groft_loop_cosim.sv

TWIN_RTL  := model/gating_twin.sv model/gating_twin_cosim.sv

cosim: $(COSIM_DIR)/groft_loop_cosim.so $(COSIM_DIR)/gating_twin_cosim.so

# vlnggen names the library after its first .v argument and reports a failed
# build only in its log, so the library is removed first and looked for after.
# Each library is built in a folder of its own. ngspice loads every d_cosim
# library with RTLD_GLOBAL, so a second Verilator library would call the first
# one's code. Each is therefore linked again to export Cosim_setup alone.
$(COSIM_DIR)/%_cosim.so: tools/cosim_exports.map
	rm -rf $(COSIM_DIR)/$* $@
	mkdir -p $(COSIM_DIR)/$*
	cp $(filter %_cosim.sv,$^) $(COSIM_DIR)/$*/$*_cosim.v
	cd $(COSIM_DIR)/$* && ngspice vlnggen -- --top-module $*_cosim $*_cosim.v $(addprefix ../../../,$(filter %.sv,$(filter-out %_cosim.sv,$^))) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	@test -f $(COSIM_DIR)/$*/$*_cosim.so || (tail -20 $(COSIM_DIR)/$*/vlnggen.log; echo "cosim: $@ was not built"; false)
	cd $(COSIM_DIR)/$*/$*_cosim_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
		-pthread -lpthread -Wl,--version-script=$(CURDIR)/tools/cosim_exports.map -o $(CURDIR)/$@

$(COSIM_DIR)/groft_loop_cosim.so: $(LOOP_RTL)
$(COSIM_DIR)/gating_twin_cosim.so: $(TWIN_RTL)

test-rtl:
	tclsh tests/rtl/run.tcl

# Development runs, outside CI: the cost of gating at 84 MHz, and the logic
# driving gating through d_cosim
gating-cost:
	$(SIGNOFF) sim benches/dev/gating.toml gating --corner slow_cold

cosim-check: cosim
	$(SIGNOFF) sim benches/dev/gating.toml cosim_gating --corner tt

# Whole-loop runs outside CI, recorded in doc/twin.md: the 10 MHz loop with
# gating as transistors and as its twin at tt, and three more input
# frequencies in both forms at slow_cold, side by side (make -j6 loop-sweep).
SWEEP := $(foreach f,9p5 10p5 10p8,$(foreach form,transistors twin,loop_$(f)mhz_$(form)))

twin-10mhz: cosim
	$(SIGNOFF) sim benches/dev/twin.toml twin_10mhz --corner tt

loop-sweep: $(addprefix build/sweep/,$(addsuffix .log,$(SWEEP)))
	@grep -H "carry_events\|mean_code\|code_error\|first_packet" $^

build/sweep/%.log: cosim
	mkdir -p build/sweep
	$(SIGNOFF) sim benches/dev/twin.toml $* --corner slow_cold > $@.part 2>&1 || (tail -5 $@.part; false)
	grep -h "carry_events\|mean_code\|code_error\|first_packet" build/signoff/twin.sim.$*/spec/$*/slow_cold/command.log >> $@.part
	mv $@.part $@

# TESTS
# the measurement code and the logic, summed up in one closing line
test:
	tclsh tests/run.tcl

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
