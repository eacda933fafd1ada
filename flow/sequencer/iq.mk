# the I/Q pair's sequencer, the same RTL with the decisions of both channels
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NICKNAME = sequencer_iq
export VERILOG_TOP_PARAMS = CHANNELS 2
