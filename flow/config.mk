# ============================================================================
# config.mk  stock-flow settings of the controller on sky130hd
# ============================================================================

export DESIGN_NAME   = fusvern_ctrl
export PLATFORM      = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/fusvern_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/fusvern_ctrl.sdc

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND     = slang

# The kit's full-adder cells make a ripple chain that misses 5 ns at the slow
# corner in the offset subtraction, so ABC maps the adders itself.
export ADDER_MAP_FILE        :=

# The flow reads the period from the SDC in its own unit (ns here) and hands
# it to ABC as picoseconds, so it is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Sign-off's own slow and fast Liberty for the kit, which the flow repairs
# against. At 1.60 V the ss corner is slower at -40 C than at 100 C, so
# run_flow.py also times the routed design at SLOW_COLD_LIB_FILES.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SLOW_COLD_LIB_FILES      = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
