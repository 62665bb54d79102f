export DESIGN_NAME = himara_ctrl
export PLATFORM    = ihp-sg13g2

HIMARA := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(HIMARA)/rtl/himara_ctrl.sv $(HIMARA)/rtl/himara_clock_gate.sv \
  $(HIMARA)/rtl/himara_capture_gate.sv
export SDC_FILE      = $(HIMARA)/flow/himara_ctrl.sdc
export HIMARA_SDC    = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# a die of about 110 x 110 um: the core rings need CORE_MARGIN on every side
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLK's seven sinks (the three phase registers, the two kit gates and the capture gate's latch and
# NAND) hang on CLK itself, which the core's clock buffer drives. flow/post_cts.tcl removes the
# buffers that CTS places, and CTS runs on clk alone and without dummy loads, so that it places
# none behind the gates.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -clk_nets clk -no_insertion_delay -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HIMARA)/flow/post_cts.tcl

# Tracks on the cells' grid, and fillers without decaps placed before detailed routing: the
# platform's tracks miss the grid, and fillers placed after routing are never checked.
export MAKE_TRACKS   = $(HIMARA)/flow/tracks.tcl
export FASTROUTE_TCL = $(HIMARA)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HIMARA)/flow/fill.tcl

# Only the inputs are buffered, so that each Q carries one cell's pin, as the LAT to Q deck
# assumes. Each output's register or gate drives its pin itself.
export BUFFER_PORTS_ARGS = -inputs

export SKIP_REPORT_METRICS = 1
