PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dac_logic
export PLATFORM    = sky130hd

# SOURCES
# The stock Yosys front end reads the SystemVerilog through slang, as scripts/synth_logic.tcl does
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac_logic.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# The part runs from 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the cold ss library is the slower
# one (1.82 ns against 1.51 ns at 100 C from CKB to THERM on the synthesized netlist). The kit's
# highest voltage is 1.95 V, a little under the part's 1.98 V, and there the cold ff library gives
# the shorter flop-to-flop path (0.18 ns against 0.20 ns at 100 C). HOLD_SLACK_MARGIN covers the
# last 30 mV.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# PORT BUFFERS
# Left to itself, buffer_ports took clkdlybuf4s15_1 for the outputs, a delay cell that used 1.1 ns
# of the window at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# The SDC that the flow writes after each stage drops set_timing_derate. run_flow.py therefore
# gives the flow a platform view whose derate.tcl repeats the derate lines of constraint.sdc.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# DETAILED ROUTER SEED
export OR_SEED = 7
