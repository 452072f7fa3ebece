# tafcyc build and runs
PYTHON ?= python3
CONFIG = signoff/tafcyc.toml
JOBS ?= 8

.PHONY: all levels test check clean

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
	signoff sim $(CONFIG) adc_levels --corner tt --out build/levels -j 1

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
