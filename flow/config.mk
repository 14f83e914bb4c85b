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

# Every gate in the sequencer drives eight loads at most, so no clock tree is built. The tree builder
# takes the net between the two delay cells alone, which has one sink and is skipped; given CLK it
# would buffer CLK ahead of the WLEN gate, and given the gates' outputs it would buffer them.
export CTS_ARGS = -clk_nets clock_early

export USE_FILL = 1
# fill cells only: the decaps' gate leakage would set most of the idle macro's current
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
