export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAL_ROOT)/rtl/cal_engine.sv
export SDC_FILE = $(CAL_ROOT)/flow/constraint.sdc
export CAL_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair against both corners, with the SDC sourced again once the tree is built
# the slow corner is the lowest supply of the channel, 1.4 V, at 100 C, which bounds 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_ROOT)/flow/post_cts.tcl
