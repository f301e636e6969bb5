# Skirl start-up logic on ASAP7

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export PLATFORM        = asap7
export DESIGN_NAME     = skirl_logic
export DESIGN_NICKNAME = skirl_logic

# Read the SystemVerilog with the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Leave the adders to ABC
# The platform's adder map builds the counters' three-bit increments of HAxp5 half adders, which
# left the fcount groups 2.3 ps short of the 288 ps period at the slow corner.
export ADDER_MAP_FILE =

# Synthesise at the slow corner and repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# Repair both corners with some margin, because the flow times them in one session and its final
# timing in one session a corner differs from it by some ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# Fix the router's seed
export OR_SEED = 1

# Leave two free sites on each side of every cell
# Abutting cells share their pin access search, which took 16 s of the global and 16 s of the
# detailed router's time, and their pins left the router markers that took extra iterations.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Skip the stages' metrics reports, because the bench times the routed block in sessions of its own
export SKIP_REPORT_METRICS = 1
