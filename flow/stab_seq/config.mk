# FLOW_ROOT is the project's root, set by flow/run.sh
export DESIGN_NAME     = stab_seq
export DESIGN_NICKNAME = stab_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/stab_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/stab_seq/constraint.sdc
# SDC_FILE is unset by the CTS step: the post-CTS script reads this name instead
export STAB_SDC           = $(FLOW_ROOT)/flow/stab_seq/constraint.sdc

# a tiny block: a fixed die that carries two met4 and two met5 straps of the stock grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# the flow repairs both corners; the 5 % derate is in the SDC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# port budgets follow the built tree: timing is repaired after CTS by our own step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/stab_seq/post_cts.tcl

export EQUIVALENCE_CHECK = 0
