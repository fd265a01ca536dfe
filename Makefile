PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all array logic top stimulus tables test unit signoff clean

all: array logic top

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

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dac.toml

clean:
	rm -rf build
