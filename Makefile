# tafcyc build and runs
PYTHON ?= python3
CONFIG = signoff/tafcyc.toml
JOBS ?= 8

.PHONY: all levels test check comp-offset-slow comp-kick tapsel-bubbles clkgen-corners clean

all: build/sequencer.vvp build/python-packages

build/python-packages: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

build/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Sixteen levels at typical, codes printed
levels: all
	signoff sim $(CONFIG) adc_levels --corner tt --at fclk=40e6 --out build/levels -j 1

# Runs outside CI, recorded in doc/runs/
comp-offset-slow: all
	signoff sim $(CONFIG) comp_offset --corner slow --out build/comp_offset_slow13 -j 2
	signoff sim $(CONFIG) comp_offset --corner slow --at comp_index=7 --out build/comp_offset_slow7 -j 2

tapsel-bubbles: all
	$(PYTHON) -m tafcyc.tapsel_bubbles

comp-kick: all
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) comp_kick --corner $$corner --out build/comp_kick_$$corner -j 1 || exit 1; \
	done

clkgen-corners: all
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) clkgen_timing --corner $$corner --out build/clkgen_$$corner -j 1 || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests

# Everything CI runs: tests, then every configuration in signoff/, then the open items
check: test
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
