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

export PRE_FLOORPLAN_TCL = $(BREVANE_ROOT)/flow/pre_floorplan.tcl

# The ports drive the macro's input inverters without port buffers, which cost 0.13 ns at the slow corner
# against the 1.0 ns that every output has.
export DONT_BUFFER_PORTS = 1

# Only data_clk, with the 16 DIN_Q registers, exceeds the kit's fanout limit of 8, so the tree is built on it alone
# and CLK and capture_clk drive their few sinks unbuffered. Without -no_insertion_delay the tool balanced the latch
# windows against the registers with 16 delay buffers, 1.1 ns of latency on every output at the slow corner.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -no_insertion_delay -clk_nets data_clk

export USE_FILL = 1
