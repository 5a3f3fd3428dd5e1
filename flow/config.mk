# twisq_ctrl on sky130hd: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk
TWISQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = twisq_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TWISQ_FLOW)/../rtl/twisq_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export TWISQ_CTRL_SDC = $(TWISQ_FLOW)/twisq_ctrl.sdc
export SDC_FILE = $(TWISQ_CTRL_SDC)

# ABC would otherwise read the SDC's period in ns as ps
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Both library corners are repaired. At 1.60 V the cold slow library is the slower one.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree in post_cts.tcl, against port budgets taken from the built tree.
# The flow drops SDC_FILE before that step, so post_cts.tcl reads TWISQ_CTRL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TWISQ_FLOW)/post_cts.tcl

# the reset synchroniser's tie cell
export PRE_DETAIL_PLACE_TCL = $(TWISQ_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(TWISQ_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TWISQ_FLOW)/tie_padding.tcl

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

export NUM_CORES = 2
