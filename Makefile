# tafcyc build and runs
.SECONDEXPANSION:
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/tafcyc.toml
# signoff counts one job a run, while adc_levels runs two ngspice at once; 16 jobs start every
# long run at once and keep the cores busy to the end.
JOBS ?= 16

.PHONY: all levels test check comp-offset-slow comp-memory comp-kick tapsel-bubbles clkgen-corners crossings supply-crossings plots clean

all: build/sequencer.vvp build/python-packages build/gds/resamp.gds

build/python-packages: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# The layout script takes its devices and nets from the schematic
build/gds/resamp.gds: layout/resamp.py cells/resamp.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resamp.py

build/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Sixteen levels at typical, codes printed
# The rows are judged by make check; here only the codes are printed, so the 12.5 MS/s row is not
# judged at 10 MS/s.
levels: all
	@rm -rf build/levels
	@echo "Converting sixteen levels at tt, 10 MS/s (about 10 minutes); log in build/levels.log"
	@signoff sim $(CONFIG) adc_levels --corner tt --at fclk=40e6 --out build/levels -j 1 \
	    > build/levels.log 2>&1 || true
	@$(PYTHON) -m tafcyc.adc_levels table build/levels/spec/adc_levels \
	    || { echo "No codes: the run failed, see build/levels.log" >&2; exit 1; }

# Runs outside CI, recorded in doc/runs/
comp-offset-slow: all
	signoff sim $(CONFIG) comp_offset --corner slow --out build/comp_offset_slow13 -j 2

tapsel-bubbles: all
	$(PYTHON) -m tafcyc.tapsel_bubbles

comp-memory: all
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) comp_memory --corner $$corner --out build/comp_memory_$$corner -j 1 || exit 1; \
	done

comp-kick: all
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) comp_kick --corner $$corner --out build/comp_kick_$$corner -j 1 || exit 1; \
	done

clkgen-corners: all
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) clkgen_timing --corner $$corner --out build/clkgen_$$corner -j 1 || exit 1; \
	done

# Each block's shortest bench once at the crossings beyond the three corners, recorded in
# doc/runs/crossings.rst. A failed run is kept in its log and listed, never dropped.
CROSSINGS = slow_hot fast_hot_low fast_cold slow_bcs fast_wcs
CROSSING_BENCHES = sh_step sh_loop sh_cm_loop resamp_cm_loop comp_offset bias_startup clkgen_timing
CROSSING_LOGS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log)) \
	build/crossings/slow_bcs/resamp_trim.log build/crossings/fast_wcs/resamp_trim.log

# The residue gain at every supply and temperature crossing of the three processes, and the whole
# converter at fast and hot at 1.08 V with inputs near full scale (about 5 CPU-hours)
SUPPLY_CROSSINGS = typical_low_cold typical_low_hot typical_high_cold typical_high_hot slow_hot \
	slow_high_cold slow_high_hot fast_low_cold fast_hot_low fast_cold
SUPPLY_LOGS = $(foreach corner,$(SUPPLY_CROSSINGS),build/crossings/$(corner)/resamp_trim.log) \
	build/crossings/fast_hot_low/adc_levels.log build/crossings/fast_hot_low/adc_edges.log \
	build/crossings/tt/adc_edges.log

# The converter runs with the trim code that resamp_trim chose at the same corner.
build/crossings/fast_hot_low/adc_levels.log build/crossings/fast_hot_low/adc_edges.log \
build/crossings/tt/adc_edges.log: build/crossings/%.log: build/crossings/$$(dir %)resamp_trim.log
	@code=$$(grep -o 'code=[0-9]*' $< | head -n 1 | cut -d= -f2); \
	test -n "$$code" || { echo "$<: no trim code" > $@; exit 0; }; \
	signoff sim signoff/crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	    --at trim=$$code --out build/crossings/$* -j 1 > $@ 2>&1 || true

supply-crossings: all $(SUPPLY_LOGS)
	@for log in $(SUPPLY_LOGS); do \
	    grep -q '^row ' $$log && grep '^row ' $$log | sed "s#^#$$log: #" || echo "$$log: no row, see the log"; \
	done

crossings: all $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do \
	    grep -q '^row ' $$log && grep '^row ' $$log | sed "s#^#$$log: #" || echo "$$log: no row, see the log"; \
	done

build/crossings/%.log:
	@mkdir -p $(dir $@)
	-signoff sim signoff/crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	    --out build/crossings/$* -j 1 > $@ 2>&1

# Datasheet plots in doc/ from fresh runs, one simulation at a time (about 35 minutes): the sixteen
# levels at tt, the trim sweep at every corner and the model at slow. A missed row still leaves its
# figures, so signoff's status is ignored here; tafcyc.plots fails on a run that left none.
PLOT_RUNS = build/plots/levels_tt build/plots/trim_tt build/plots/trim_slow build/plots/trim_fast \
	build/plots/sndr_slow

plots: all
	rm -rf build/plots
	-signoff sim $(CONFIG) adc_levels --corner tt --at fclk=40e6 --out build/plots/levels_tt -j 1
	-for corner in tt slow fast; do \
	    signoff sim $(CONFIG) resamp_trim --corner $$corner --out build/plots/trim_$$corner -j 1; \
	done
	-signoff sim $(CONFIG) model_sndr --corner slow --out build/plots/sndr_slow -j 1
	$(PYTHON) -m tafcyc.plots $(PLOT_RUNS) --out doc

test: all
	$(PYTHON) -m pytest -q tests

# Everything CI runs: tests, then every configuration in signoff/ side by side, then the open items
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test
	@mkdir -p build/check
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
