# rx_logic on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, reset_sync.sv bbpd_vote.sv loop_filter.sv \
    pi_mapper.sv cdr_core.sv deser2.sv prbs_checker.sv sequencer.sv regs.sv rx_logic.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing-driven global placement aborts in OpenSTA (RequiredCmp::requiredsSave) while it removes
# buffers with word_clk declared on its port, so placement is driven by wire length alone.
export GPL_TIMING_DRIVEN = 0

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
