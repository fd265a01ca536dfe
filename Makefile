PYTHON ?= python3
export TMPDIR := /tmp

# One whole-circuit ngspice run peaks at 6.1 GB, so parallel runs are limited by memory, not cores
RUN_PEAK_KB := 6500000
JOBS ?= $(shell awk -v peak=$(RUN_PEAK_KB) -v cores=$$(nproc) '/^MemAvailable/ { n = int($$2 / peak); if (n > cores) n = cores; print (n < 1) ? 1 : n }' /proc/meminfo)

MAIN_RUN := build/signoff/dac.sim

.PHONY: all build main array logic top stimulus tables test unit signoff clean

all: build main

build: array logic top

array:
	$(PYTHON) array/gen_map.py --out build/array

logic:
	mkdir -p build/logic
	yosys -c scripts/synth_logic.tcl > build/logic/synth.log
	$(PYTHON) scripts/netlist_to_spice.py

top:
	$(PYTHON) scripts/gen_top.py

stimulus:
	$(PYTHON) benches/stimulus.py

tables:
	$(PYTHON) scripts/tables.py --out build/tables

# MAIN JOB
# The whole DAC at tt: the ten-bit sequence and the 64-code staircase, with its plot
main: build
	signoff sim signoff/dac.toml whole --corner tt
	signoff sim signoff/dac.toml staircase --corner tt
	$(PYTHON) benches/post/plot_staircase.py --dir $(MAIN_RUN).staircase/spec/staircase/tt --png build/staircase_tt.png

test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/dac.toml -j $(JOBS)

clean:
	rm -rf build
