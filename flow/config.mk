# =============================================================================
# config.mk -- OpenROAD flow settings of the controller
# =============================================================================

JM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
JM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME            = jm_ctrl
export DESIGN_NICKNAME        = jm_ctrl
export PLATFORM               = sky130hd

export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(JM_ROOT)/rtl/jm_plan.sv \
                                $(JM_ROOT)/rtl/jm_fbcount.sv \
                                $(JM_ROOT)/rtl/jm_ctrl.sv
export SDC_FILE               = $(JM_ROOT)/flow/constraint.sdc

# The kit's full adder cells are slow at ss and sit in the longest path
# (count times N), so adders are left to ABC.
export ADDER_MAP_FILE        :=

# The stock rule reads the first -period of the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# -----------------------------------------------------------------------------
# Corners and repair
# -----------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(JM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(JM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.2

# The platform keeps resized cells on their footprint, which starves the
# repair of the count-times-N path.  Its setting is read after this file,
# hence the override.
override export MATCH_CELL_FOOTPRINT = 0

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.45

# With the stock margin the met3 pads of the last power stripe lie beside
# the pins on the die edge and break met3 spacing.
export CORE_MARGIN            = 4

# -----------------------------------------------------------------------------
# Hooks
# -----------------------------------------------------------------------------
# Port budgets count from the built tree, so the SDC is read again after
# clock tree synthesis and timing is repaired there.  SDC_FILE is unset in
# that step, hence a name of its own.
export JM_SDC                 = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JM_ROOT)/flow/post_cts.tcl

export PRE_DETAIL_PLACE_TCL   = $(JM_ROOT)/flow/padding.tcl
export PRE_CTS_TCL            = $(JM_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(JM_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(JM_ROOT)/flow/padding.tcl
