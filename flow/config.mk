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
# The platform's adder map turns the 12-bit fcount increment into a ripple of half adders, 528 ps
# from clock to D at the slow corner after synthesis, against a period of 288 ps.
export ADDER_MAP_FILE =

# Synthesise at the slow corner and repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Offer super-low-threshold cells for the fcount counter
# ABC still maps its 12-bit increment to a chain of seven gates, 415 ps from clock to D at the slow
# corner after routing on regular cells, against a period of 288 ps.
export ASAP7_USE_VT = RVT SLVT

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
