# ==============================================================================
# config.mk -- ORFS design settings of the control logic
# ==============================================================================

export DESIGN_NAME        = rmsdet_ctrl
export DESIGN_NICKNAME    = rmsdet_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(RMSDET_ROOT)/rtl/rmsdet_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RMSDET_ROOT)/flow/rmsdet_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------
# The stock grid's TopMetal straps need a core of about 60 um a side.
export DIE_AREA           = 0 0 120 120
export CORE_AREA          = 18.24 18.90 101.76 101.22
export PLACE_DENSITY      = 0.65
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS = 1

# The SDC names its period in a variable, which the platform does not parse.
export ABC_CLOCK_PERIOD_IN_PS = 100000
