export DESIGN_NAME = brv_sequencer
export DESIGN_NICKNAME = brv_sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BREVANE_ROOT)/rtl/brv_clock_gate.sv $(BREVANE_ROOT)/rtl/brv_sequencer.sv
export SDC_FILE = $(BREVANE_ROOT)/flow/brv_sequencer.sdc

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# repair at both Liberty corners, with a hold margin for the derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the kit's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
