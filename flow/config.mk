# ----------------------------------------------------------------------------
#  config.mk   ORFS settings of pips_ctrl on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME        = pips_ctrl
export DESIGN_NICKNAME    = pips_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PIPS_ROOT)/rtl/pips_ctrl.sv
export SDC_FILE           = $(PIPS_ROOT)/flow/pips_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
#  Corners
# ============================================================================
# The kit has no 1.7 V view, so the slow corner takes the 1.6 V one. These
# cells are slower at -40 C than at 100 C (setup slack 12.80 against 13.00 ns
# on one routed run), and faster for hold at -40 C and 1.95 V.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
#  Floorplan
# ============================================================================

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6
