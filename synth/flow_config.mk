SKEWTRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SKEWTRIM_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(SKEWTRIM_ROOT)/synth/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, the same that the logic's own timing reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# margins for the 5% derate of the timing that follows the flow
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds for the clock tree too. Without buffers at
# its branch points the tree's root drives all 16 leaf buffers. The buffers are
# the kit's buf_2, which cut the logic's power by a tenth against buf_4 with the
# slack still positive at both corners.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -branching_point_buffers_distance 10 -buf_list $(CTS_BUF_LIST)

# Tracks on the cells' grid and a lighter layer adjustment cut the routing time.
export MAKE_TRACKS = $(SKEWTRIM_ROOT)/synth/flow_tracks.tcl
export FASTROUTE_TCL = $(SKEWTRIM_ROOT)/synth/flow_fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
