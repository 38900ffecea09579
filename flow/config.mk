export DESIGN_NAME     = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dither_lfsr.sv $(PROJECT_ROOT)/rtl/calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# SYNTHESIS
# The 50 ns clock leaves ample slack, so ABC maps for area and adds no buffers.
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
# Small cells packed side by side leave Metal2 too few tracks to reach their pins, and the
# detailed router then spends iterations on shorts there. Two free sites each side let it converge in fewer passes.
export CORE_UTILIZATION                   = 40
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# SLOW AND FAST LIBERTY
# The flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree is held to it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid; these follow it and route about three times faster.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
