# twisq_ctrl_iq, the I/Q pair's control, with the settings of flow/config.mk
include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))config.mk

export DESIGN_NAME = twisq_ctrl_iq
export VERILOG_FILES = $(TWISQ_FLOW)/../rtl/twisq_ctrl.sv $(TWISQ_FLOW)/../rtl/twisq_ctrl_iq.sv
