SIGNOFF ?= signoff
CONFIG  := signoff/groft.toml

.PHONY: all cosim layout layout-png test test-rtl gating-cost cosim-check twin-10mhz loop-sweep crossings start-sweep restart model-blocks snr-carrier snr-mismatch comparator-sweep plots signoff clean

all: cosim layout

# LOOP LOGIC
COSIM_DIR := build/cosim
LOOP_RTL  := rtl/groft_loop.sv rtl/groft_loop_cosim.sv

TWIN_RTL  := model/gating_twin.sv model/gating_twin_cosim.sv

COSIM_LIBS := $(COSIM_DIR)/groft_loop_cosim.so $(COSIM_DIR)/gating_twin_cosim.so

cosim: $(COSIM_LIBS)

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

# DRAWN CORE
# Magic exits with 0 after a script error, so the GDS is written under a
# temporary name and only a finished one is moved into place.
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	rm -f $@.part
	CORE_GDS=$@.part magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -f $@.part || (tail -20 build/layout/core.log; echo "layout: $@ was not written"; false)
	mv $@.part $@

# The picture of the layout in the README, committed
layout-png: build/layout/core.gds tools/layout_png.py
	python3 tools/layout_png.py $< doc/core_layout.png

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

build/sweep/%.log: $(COSIM_LIBS)
	mkdir -p build/sweep
	$(SIGNOFF) sim benches/dev/twin.toml $* --corner slow_cold > $@.part 2>&1 || (tail -5 $@.part; false)
	grep -h "carry_events\|mean_code\|code_error\|first_packet" build/signoff/twin.sim.$*/spec/$*/slow_cold/command.log >> $@.part
	mv $@.part $@

# Start and restart runs outside CI, recorded in doc/start.md: the 9 MHz loop
# with eight input phases at release (make -j8 start-sweep), and the 10 MHz
# loop losing lock at three Carry phases and restarting (make -j3 restart).
START_RUNS := $(foreach k,0 1 2 3 4 5 6 7,build/start/loop_start.phase$(k).log)
RESTART_RUNS := $(foreach k,0 1 2,build/start/loop_restart.stop$(k).log)
START_FIGURES := "loss_us\|in_at_loss\|in_after_loss\|vsum_preset\|release_mv\|vsum_m\|carry_events\|mean_code\|code_error\|first_packet"

start-sweep: $(START_RUNS)
	@grep -H $(START_FIGURES) $^

restart: $(RESTART_RUNS)
	@grep -H $(START_FIGURES) $^

build/start/%.log: $(COSIM_LIBS)
	mkdir -p build/start
	$(SIGNOFF) sim benches/dev/start.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/start/$* > $@.part 2>&1 || echo "$(subst ., at ,$*) failed, see $@" >> $@.part
	grep -h $(START_FIGURES) build/start/$*/spec/$(word 1,$(subst ., ,$*))/$(word 2,$(subst ., ,$*))/command.log >> $@.part || true
	mv $@.part $@

# Corner crossings outside CI, recorded in doc/crossings.md: each block's
# shortest bench at three corners beyond the lock's (make -j6 crossings).
# The table holds every bench's figures and rows, failures too.
CROSSING_CORNERS := ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := wake ip_pulse in_pulse comparator powerdown gating
CROSSINGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b).$(c).log))

crossings: $(CROSSINGS)
	grep -h "^row \|^[a-z_0-9]* [a-z_]*: \|^[a-z_]* at [a-z_]*: \| failed, see " $^ > build/crossings/table.txt
	cat build/crossings/table.txt

build/crossings/%.log: $(COSIM_LIBS)
	mkdir -p build/crossings
	$(SIGNOFF) sim benches/dev/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part 2>&1 \
		|| echo "$(subst ., at ,$*) failed, see $@" >> $@.part
	-grep -h "^\(edge_mean_ps\|edge_largest_ps\|glitches\|in_other_max_v\) = " build/crossings/$*/spec/*/*/command.log \
		| sed "s/^/$(subst ., at ,$*): /" >> $@.part
	mv $@.part $@

# Model runs outside CI: the model's parameters at each corner, the SNR
# against carrier at tt, and the SNR at tt with drawn comparator offsets, for
# the datasheet (recorded in doc/datasheet.md).
model-blocks: layout
	for corner in tt slow_cold fast_hot; do \
		$(SIGNOFF) sim benches/dev/model.toml model_blocks --corner $$corner --out build/model/blocks.$$corner || exit 1; \
	done

snr-carrier: layout
	$(SIGNOFF) sim benches/dev/model.toml snr_carrier --corner tt --out build/model/carrier
	grep -h "^carrier " build/model/carrier/spec/snr_carrier/tt/command.log > build/model/carrier.log
	cat build/model/carrier.log

snr-mismatch: layout
	$(SIGNOFF) sim benches/dev/model.toml snr_mismatch --corner tt --out build/model/mismatch
	grep -h "^mismatch seed " build/model/mismatch/spec/snr_mismatch/tt/command.log

# The comparators' decision delay against overdrive on the extracted core at
# tt, for the datasheet (make comparator-sweep, five runs side by side).
comparator-sweep: layout
	$(SIGNOFF) sim benches/dev/comparator.toml comparator_overdrive --corner tt \
		--at overdrive=0.3m,1m,3m,10m,30m -j 5 --out build/comparator_sweep

# The datasheet's curves from the run folders of a whole signoff run of
# groft.toml, from snr-carrier and from comparator-sweep; needs matplotlib.
RUN ?= build/signoff/groft
plots:
	python3 tools/datasheet_plots.py $(RUN) doc/plots build/model/carrier.log build/comparator_sweep

# TESTS
# the measurement code and the logic, summed up in one closing line
test:
	tclsh tests/run.tcl

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
