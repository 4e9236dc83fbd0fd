# Control logic on sky130_fd_sc_hd, for the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mastip_ctrl
export DESIGN_NICKNAME = mastip_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mastip_mash.sv $(PROJECT_DIR)/rtl/mastip_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# The RTL's clock gates map to the kit's latch-based gate through the flow's own OPENROAD_CLKGATE.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_DIR)/mastip_ctrl.sdc

# Repair both corners
# The kit has no 125 C view: ss at 100 C and 1.60 V stands in for the specification's
# ss_125C_1v71, and ff at -40 C and 1.95 V for ff_m40C_1v89, each with the lower or higher supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Fixed floorplan
# The synthesized cells take about 96 000 um2, so a 460 um core holds them at about 46 % before
# placement repair, and a placement density of 0.5 spreads them evenly over it. A smaller die
# would shorten the clock trees, which draw half the power in lock, but was not tried.
export DIE_AREA = 0 0 480 480
export CORE_AREA = 10 10 470 470
export PLACE_DENSITY = 0.50
# One empty site beside every cell in detailed placement leaves its pins room for their vias.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing keeps met1 for pin access
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Three threads, the most this machine gives a flow run beside the analog benches. A run that
# must share fewer cores sets NUM_CORES in its environment.
export NUM_CORES ?= 3

# Timing repair effort
# Repair runs over every failing endpoint but skips its last gasp, which only trades run time for
# picoseconds. Hold repair and the margins are unchanged.
export SKIP_LAST_GASP = 1

# Synthesis
# Yosys's generic ABC mapping inside synth ran for over ten minutes (scorr), so it is skipped and
# the flow's own ABC pass maps to the kit's cells. State registers keep their RTL encoding, so
# that the lock case's activity maps onto them bit for bit.
export SYNTH_ARGS = -noabc -nofsm
