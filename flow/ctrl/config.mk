# ----------------------------------------------------------------------------
# config.mk  ORFS settings for pigota_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------
# Paths count from the project root, where run_flow.sh starts make.

export DESIGN_NAME     = pigota_ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = rtl/pigota_ctrl.sv
export SDC_FILE           = flow/ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# One thread: the detailed router's result depends on the thread count, so
# the figures must not follow the machine's cores.
export NUM_CORES = 1

# ---- corners ----

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----

# The core ring takes 17.5 um on each side, and the stock grid needs a
# core wider than 53.6 um for its TopMetal1 straps.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid, so routing takes fewer iterations.
export MAKE_TRACKS   = flow/ctrl/make_tracks.tcl
export FASTROUTE_TCL = flow/ctrl/fastroute.tcl

# ---- clock tree ----

# Liberty limits every fanout to 8, the tree's leaves included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- fill ----

# Decap cells stay out of the fill, a known trap of this kit in the flow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
