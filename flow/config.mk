# ============================================================================
# config.mk  lesca_ctrl through the stock OpenROAD flow on ihp-sg13g2
# ============================================================================
# LESCA_ROOT is the project's root, set by flow/run.sh.
export DESIGN_NAME     = lesca_ctrl
export DESIGN_NICKNAME = lesca_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(LESCA_ROOT)/rtl/*.sv))
export SDC_FILE           = $(LESCA_ROOT)/flow/lesca_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The flow repairs both corners, with the kit's own Liberty, so that its slack is the
# one the flow bench reads. A hold margin of 50 ps covers the difference between the
# flow's parasitics and the final extraction.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- floorplan and place
# About 5,000 cells. 40% utilisation leaves room for the repair buffers and a core well
# over the 100 um that the power ring needs.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export OR_SEED          = 1

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 binds the tree: 8 sinks a leaf buffer at most, and a
# buffer every 100 um from the root. Left to itself the tree builder takes its largest
# buffer at every level (buf_16, or buf_8 from a list), which doubles the logic's power
# for a 10 ns clock, so the root, tree and leaf buffers are named.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -buf_list {sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8} \
                  -root_buf sg13g2_buf_8 -tree_buf sg13g2_buf_4 -sink_clustering_buffer sg13g2_buf_2

# ---------------------------------------------------------------- route and finish
export MAKE_TRACKS   = $(LESCA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LESCA_ROOT)/flow/fastroute.tcl
# Fill cells alone: the kit's decap cells break rule M1.b.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
