# ==============================================================================
# config.mk : ORFS settings of the SAR logic
# ==============================================================================

export DESIGN_NAME = rdc_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/rdc_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CELL_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The SDC is in ns, and the flow would read its period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 2000000

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.50

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The stock repair after the tree runs on ideal port budgets. It is skipped,
# and the post-tree hook reads the SDC again and repairs both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export RDC_SAR_SDC            = $(DESIGN_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.2
