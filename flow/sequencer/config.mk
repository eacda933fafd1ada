SEQUENCER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SEQUENCER_DIR)../../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_DIR)constraint.sdc

# room for two met4 and met5 straps of the power grid across the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# repair at both sign-off corners, with hold margin against the 5% derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
