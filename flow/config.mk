# hokku-clock: the logic (rtl/pll_control.sv) through the kit's stock
# OpenROAD-flow-scripts on asap7. Read by benches/flow.py, which passes
# HOKKU_ROOT (the project's root) and WORK_HOME (the run folder).
export PLATFORM          = asap7
export DESIGN_NAME       = pll_control
export DESIGN_NICKNAME   = pll_control

export VERILOG_FILES     = $(sort $(wildcard $(HOKKU_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(HOKKU_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(HOKKU_ROOT)/flow/constraint.sdc

# Synthesis maps on the slow Liberty; placement, the tree and routing repair
# at both corners (signoff help closing, asap7): setup at SS, hold at FF.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
# 20 ps of hold margin at the fast corner, against the tree's skew
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# A few hundred flip-flops and their logic: a small square core, half full,
# so that routing closes without detours on M2 to M7.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export SKIP_LAST_GASP    = 1
