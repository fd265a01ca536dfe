PYTHON ?= python3
export TMPDIR := /tmp

# One whole-circuit ngspice run peaks at 6.4 GB, so parallel runs are limited by memory, not cores.
# The array's own configuration runs only DC decks of the array, which peak near 2.4 GB
RUN_PEAK_KB := 6900000
ARRAY_PEAK_KB := 2700000
jobs_for = $(shell awk -v peak=$(1) -v cores=$$(nproc) '/^MemAvailable/ { n = int($$2 / peak); if (n > cores) n = cores; print (n < 1) ? 1 : n }' /proc/meminfo)
JOBS ?= $(call jobs_for,$(RUN_PEAK_KB))
ARRAY_JOBS ?= $(call jobs_for,$(ARRAY_PEAK_KB))

MAIN_RUN := build/signoff/dac.sim

.PHONY: array-trade levers levers-settle glitch-10p cosim-compare all build main array layout layout-plot logic cosim top stimulus tables test unit signoff crossings reset-case tone-corners tone-supplies flow plots clean

all: build main

build: array layout logic cosim top

array:
	$(PYTHON) array/gen_map.py --out build/array

layout: array
	$(PYTHON) array/draw_array.py --map build/array/dac_array.map --out build/array/dac_array.gds

layout-plot: layout
	$(PYTHON) array/plot_array.py --gds build/array/dac_array.gds --png doc/dac_array.png

logic:
	mkdir -p build/logic
	yosys -c scripts/synth_logic.tcl > build/logic/synth.log
	$(PYTHON) scripts/netlist_to_spice.py

# The RTL for ngspice's d_cosim, and its subcircuit with kit-cell buffers and loads
cosim: logic
	iverilog -g2012 -o build/logic/dac_logic_cosim.vvp benches/logic/dac_logic_cosim.sv rtl/dac_logic.sv
	$(PYTHON) scripts/cosim_logic.py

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

# ROUTED LOGIC
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

# DATASHEET PLOTS
# From the runs of the last `make signoff`: the 511 to 512 step, the staircase, the model's INL, DNL and
# 10 MHz spectrum at tt, and the routed logic
SIGNOFF_SPEC ?= build/signoff/dac/spec
SPEC_DIR = $(abspath $(SIGNOFF_SPEC))

plots:
	cd benches/post && $(PYTHON) plot_settle.py --dir $(SPEC_DIR)/settle/tt --png $(CURDIR)/doc/settle_tt.png
	cd benches/post && $(PYTHON) plot_staircase.py --dir $(SPEC_DIR)/staircase/tt --png $(CURDIR)/doc/staircase_tt.png
	$(PYTHON) model/plot_model.py --dir $(SPEC_DIR)/model/tt/model --out doc
	$(PYTHON) flow/plot_layout.py --work $(SPEC_DIR)/flow/tt --png doc/dac_logic.png

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at the crossings of the ranges that the locked corners leave out: process and
# passives at low supply, then IREF at the ends of its range. The bias and fullscale runs peak near 2.3 GB and
# a settle run near 6.5 GB, so two at a time at most
CROSSINGS := ss_cold_rlow,ss_hot_rlow,ff_hot_1v62,ff_hot_1v62_rhigh
CROSSED_PROCESS := sf_cold_1v62_rhigh,sf_hot_1v62_rhigh,fs_cold_1v62_rhigh,fs_hot_1v62_rhigh,sf_cold_1v62_rlow,sf_hot_1v62_rlow,fs_cold_1v62_rlow,fs_hot_1v62_rlow
IREF_CROSSINGS := ss_cold_iref_high,ss_hot_iref_high,sf_hot_1v62_rhigh_iref_high,ff_hot_iref_low,ff_hot_iref_high
CROSSING_BENCHES := bias fullscale crossing startup
SETTLE_CROSSINGS := $(CROSSINGS)
IREF_BENCHES := bias fullscale crossing startup
CROSSING_FIGURES := bias.vcas_v,bias.vbn_v,fullscale.outp_ratio,fullscale.outn_ratio
CROSSING_JOBS ?= 2

crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS),$(CROSSED_PROCESS) -j $(CROSSING_JOBS) --out build/crossings; \
	status=$$?; \
	signoff sim benches/crossings.toml settle --corner $(SETTLE_CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings_settle || status=1; \
	signoff sim benches/crossings.toml $(IREF_BENCHES) --corner $(IREF_CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings_iref || status=1; \
	table="$(PYTHON) scripts/crossings_table.py"; \
	{ $$table --spec build/crossings/spec --corners $(CROSSINGS) --figures $(CROSSING_FIGURES) && echo && \
	  $$table --spec build/crossings/spec --corners $(CROSSED_PROCESS) --figures $(CROSSING_FIGURES) && echo && \
	  $$table --spec build/crossings_settle/spec --corners $(SETTLE_CROSSINGS) && echo && \
	  $$table --spec build/crossings_iref/spec --corners $(IREF_CROSSINGS) --figures $(CROSSING_FIGURES),bias.iref_ua; \
	} > build/crossings/table.md || status=1; \
	cat build/crossings/table.md; exit $$status

# ARRAY TRADE OUTSIDE CI
# The model bench on every trial of scripts/array_trials.json at the four corners and at ss_hot with IREF 10 %
# high. Each trial takes about 6 minutes with three runs at once, each run peaking near 2.6 GB
TRADE_DIR := build/trade

array-trade: layout top
	$(PYTHON) scripts/array_trade.py all --trials scripts/array_trials.json --map build/array/dac_array.map --out $(TRADE_DIR) -j 3

# TONE OUTSIDE CI
# The tone row runs at tt in CI. Each of these runs takes about 25 CPU minutes and 6.5 GB
TONE_CORNERS := ss_cold,ss_hot,ff_hot

tone-corners: build
	signoff sim signoff/dac.toml tone --corner $(TONE_CORNERS) -j $(JOBS) --out build/tone_corners; \
	status=$$?; \
	cat build/tone_corners/spec/table.md; exit $$status

# The tone at tt with 1 nH and 0.5 ohm in series with each supply pin
tone-supplies: build
	mkdir -p build/tone_supplies
	sed 's#benches/dut.inc#benches/package.inc#' benches/tone.sp > build/tone_supplies/tone.sp
	grep -q benches/package.inc build/tone_supplies/tone.sp
	signoff sim benches/supplies.toml tone_supplies --corner tt --out build/tone_supplies/run; \
	status=$$?; \
	cat build/tone_supplies/run/spec/table.md; exit $$status

# SOLVER LEVERS OUTSIDE CI
# The tone deck at ss_cold, cut after 24 periods of its record, with the CI settings (KLU, reltol 1e-3, tran 1n)
# and with Sparse 1.3, reltol 1e-4 and tran 100p; each clock period's integral is compared. Two whole-circuit
# runs, one after the other
LEVER_CORNER := ss_cold
LEVER_DIR := build/levers
TONE_CUT_LAST_WORD := 31
TONE_CUT_STOP := 365.5n

levers: build
	mkdir -p $(LEVER_DIR)
	awk -F, -v last=$(TONE_CUT_LAST_WORD) -v stop=$(TONE_CUT_STOP) \
	  '/^# stop_ns/ { sub(/n$$/, "", stop); print "# stop_ns = " stop; next } /^[0-9]/ && $$1 > last { next } { print }' \
	  benches/stim/tone.codes > $(LEVER_DIR)/tone_cut.codes
	sed -e 's/^tran 1n 765.5n$$/tran 1n $(TONE_CUT_STOP)/' benches/tone.sp > $(LEVER_DIR)/tone_cut.sp
	sed -e '/^\* SOLVER$$/d' -e '/^\.option klu reltol=1e-3$$/d' -e 's/^tran 1n 765.5n$$/tran 100p $(TONE_CUT_STOP)/' \
	  benches/tone.sp > $(LEVER_DIR)/tone_cut_ref.sp
	grep -q "^tran 1n $(TONE_CUT_STOP)$$" $(LEVER_DIR)/tone_cut.sp
	grep -q "^tran 100p $(TONE_CUT_STOP)$$" $(LEVER_DIR)/tone_cut_ref.sp
	! grep -q -e "reltol" -e "klu" $(LEVER_DIR)/tone_cut_ref.sp
	signoff sim benches/levers.toml tone_cut tone_cut_ref --corner $(LEVER_CORNER) -j 1 --out $(LEVER_DIR)/tone; \
	status=$$?; \
	$(PYTHON) benches/post/compare_logic.py --bench periods --codes $(LEVER_DIR)/tone_cut.codes \
	  --reference $(LEVER_DIR)/tone/spec/tone_cut_ref/$(LEVER_CORNER) \
	  --candidate $(LEVER_DIR)/tone/spec/tone_cut/$(LEVER_CORNER) || status=1; \
	exit $$status

# The settle deck at ss_cold with the CI settings and with Sparse 1.3, reltol 1e-4 and tran 10p
LEVER_SOLVER := -e '/^\* SOLVER/d' -e '/^\* KLU, reltol 1e-3/d' -e '/^\.option klu reltol=1e-3/d'

levers-settle: build
	mkdir -p $(LEVER_DIR)
	sed $(LEVER_SOLVER) -e 's/^tran 1n /tran 10p /' benches/settle.sp > $(LEVER_DIR)/settle_ref.sp
	! grep -q "option klu" $(LEVER_DIR)/settle_ref.sp
	signoff sim benches/levers.toml settle settle_ref --corner $(LEVER_CORNER) -j $(JOBS) --out $(LEVER_DIR)/run

# The settle deck at tt as in CI but with tran 10p, for the 511 to 512 glitch figures
glitch-10p: build
	mkdir -p $(LEVER_DIR)
	sed -e 's/^tran 1n 95.5n$$/tran 10p 95.5n/' benches/settle.sp > $(LEVER_DIR)/settle_10p.sp
	grep -q "^tran 10p 95.5n$$" $(LEVER_DIR)/settle_10p.sp
	signoff sim benches/levers.toml settle_10p --corner tt --out $(LEVER_DIR)/glitch

# LOGIC UNDER D_COSIM OUTSIDE CI
# The kit-cell logic against the RTL under d_cosim: the logic alone into the latches, the staircase cut to
# eight codes at tt and ss_hot and the full tone at tt. Whole-circuit runs peak near 6.5 GB, so one at a time
COSIM_DIR := build/cosim
COSIM_COMPARE := $(PYTHON) benches/post/compare_logic.py

cosim-compare: build
	$(PYTHON) benches/logic/cosim_decks.py
	signoff sim benches/cosim.toml timing_kit timing_cosim --corner tt -j 1 --out $(COSIM_DIR)/timing
	signoff sim benches/cosim.toml staircase8_kit staircase8_cosim --corner tt,ss_hot -j 1 --out $(COSIM_DIR)/staircase8
	signoff sim benches/cosim.toml tone_kit tone_cosim --corner tt -j 1 --out $(COSIM_DIR)/tone
	status=0; \
	for corner in tt ss_hot; do \
	  echo "staircase8 at $$corner"; \
	  $(COSIM_COMPARE) --bench staircase --codes $(COSIM_DIR)/staircase8.codes \
	    --reference $(COSIM_DIR)/staircase8/spec/staircase8_kit/$$corner \
	    --candidate $(COSIM_DIR)/staircase8/spec/staircase8_cosim/$$corner || status=1; \
	done; \
	echo "tone at tt"; \
	$(COSIM_COMPARE) --bench tone --codes benches/stim/tone.codes \
	  --reference $(COSIM_DIR)/tone/spec/tone_kit/tt --candidate $(COSIM_DIR)/tone/spec/tone_cosim/tt || status=1; \
	exit $$status

# REFUSED CASE
# The settle bench must refuse a run whose RST_N is high through the operating point
RESET_CASE := build/cases/settle_reset_at_zero

reset-case: build
	mkdir -p build/cases
	sed 's#benches/stim/settle.inc#tests/cases/settle_reset_at_zero.inc#' benches/settle.sp > $(RESET_CASE).sp
	! signoff sim benches/cases.toml settle_reset_at_zero --corner tt --out $(RESET_CASE)
	grep -q "RST_N is high at the operating point" $(RESET_CASE)/spec/settle_reset_at_zero/tt/post.log
	@echo "reset-case: the settle bench refused the run"

# The unit tests need one core and little memory, so they run beside the sign-off runs
test: build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) signoff; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== unit tests"; cat build/unit.log; \
	[ $$unit_status -eq 0 ] && [ $$status -eq 0 ]

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/dac_array.toml -j $(ARRAY_JOBS)
	signoff run signoff/dac.toml -j $(JOBS)

clean:
	rm -rf build
