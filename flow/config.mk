# Gemsaf calibration logic, OpenROAD-flow-scripts configuration
# GEMSAF_ROOT is the project root; flow/run_flow.py sets it.

export DESIGN_NAME     = gemsaf_cal
export DESIGN_NICKNAME = gemsaf_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(GEMSAF_ROOT)/rtl/gemsaf_cal.sv
export SDC_FILE           = $(GEMSAF_ROOT)/flow/gemsaf_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# about 200 cells; the rings need the platform's core margin
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# two cores of the shared eight
export NUM_CORES = 2

# 16 MHz clock
export ABC_CLOCK_PERIOD_IN_PS = 62500
