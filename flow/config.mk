# ORFS design configuration of skew_detector on sky130_fd_sc_hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = skew_detector
export PLATFORM = sky130hd

# SystemVerilog through Yosys's built-in read_slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/skew_detector.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform's full-adder map turns every adder and comparator into a ripple
# chain of fa cells, 2.5 to 5 ns short of the period at the slow corner before
# placement, with or without -noabc. Without the map the adders become
# Kogge-Stone trees. ABC's area script then gave shorter paths than its speed
# script, and -noabc only added cells (2850 routed against 2480, same slack).
export ADDER_MAP_FILE :=
export SYNTH_ARGS :=
export ABC_AREA = 1
# ABC maps with no delay target, whatever period the SDC gives
export ABC_CLOCK_PERIOD_IN_PS :=

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# A site of space beside every cell leaves the router a quarter fewer
# violations to repair after its first pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair against both timing corners, with room for the extracted wires.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Pin access with one point a pin, found once at global route and reused by
# the detailed router.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -verbose 1 -no_pin_access -drc_report_iter_step 5

export OR_SEED = 1
export NUM_CORES = 2
