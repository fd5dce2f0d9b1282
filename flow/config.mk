export DESIGN_NAME = altshift_sequencer
export DESIGN_NICKNAME = altshift_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALTSHIFT_ROOT)/rtl/altshift_sequencer.sv
export SDC_FILE = $(ALTSHIFT_ROOT)/flow/constraint.sdc

export SYNTH_ARGS = -noabc
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED = 1
export SYNTH_HDL_FRONTEND = slang
