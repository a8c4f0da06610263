# ----------------------------------------------------------------------------
# config.mk : sequencer on sky130hd through the stock flow
# ----------------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow guesses this from the SDC by pattern and took the name of the
# period variable, so it is given here (40 ns).
export ABC_CLOCK_PERIOD_IN_PS = 40000

# ============================================================================
# Corners
# ============================================================================
# Both corners are cold. At 1.60 V the kit's cells are slower at -40 C than
# at 100 C (temperature inversion), and on this block the ss view at -40 C
# left less setup slack than the one at 100 C. The kit has no 1.98 V view,
# so the fast corner is 1.95 V and the hold margin below covers the gap.

SKY130_HD_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan and repair
# ============================================================================
# The core is fixed rather than set by utilisation, so that the met4 and met5
# straps (27 um pitch) land at least twice on so small a block.

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.00
