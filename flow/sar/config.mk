# ------------------------------------------------------------------------------
# config.mk   trim search through the stock ihp-sg13g2 flow
# ------------------------------------------------------------------------------
export DESIGN_NAME     = zinap_trim_sar
export DESIGN_NICKNAME = zinap_trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SAR_ROOT)/rtl/zinap_trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_ROOT)/flow/sar/constraint.sdc

# timing at both library corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# clock tree: liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid
export MAKE_TRACKS   = $(SAR_ROOT)/flow/sar/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_ROOT)/flow/sar/fastroute.tcl
