CONTROL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CONTROL_RTL := $(CONTROL_FLOW)/../../rtl
CONTROL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rigtank_control
export DESIGN_NICKNAME = rigtank_control
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CONTROL_RTL)/rigtank_sequencer.sv $(CONTROL_RTL)/rigtank_tracker.sv \
	$(CONTROL_RTL)/rigtank_control.sv
export VERILOG_INCLUDE_DIRS = $(CONTROL_FLOW)/../../model
export SDC_FILE = $(CONTROL_FLOW)/constraint.sdc
export CONTROL_SDC = $(CONTROL_FLOW)/constraint.sdc

# abc reads its target in ps, and would take the 100 from the SDC's period
export ABC_CLOCK_PERIOD_IN_PS = 100000

export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95

# repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CONTROL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CONTROL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The events get no clock tree. Their clocks are dropped before clock tree synthesis, which then
# finds no root, and are read again for the timing repair that follows.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(CONTROL_FLOW)/pre_cts.tcl
export POST_CTS_TCL = $(CONTROL_FLOW)/post_cts.tcl
