# sadring_logic on the stock ASAP7 flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM        = asap7
export DESIGN_NAME     = sadring_logic
export DESIGN_NICKNAME = sadring_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sadring_logic.sdc

# adders: the kit's adder map extracts full adders and lays every sum out as a
# ripple chain of them; without it synthesis keeps its parallel-prefix adders
# (Brent-Kung) and carry-save trees, which the one-cycle loop update needs
export ADDER_MAP_FILE =

# corners
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# run time
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl

# no static drop analysis at the end: no row reads it
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
