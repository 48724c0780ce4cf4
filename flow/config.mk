export DESIGN_NAME = musaro_ctrl
export DESIGN_NICKNAME = musaro_ctrl
export PLATFORM = sky130hd

MUSARO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MUSARO_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(MUSARO_FLOW)/../rtl/musaro_ctrl.sv
export SDC_FILE = $(MUSARO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(MUSARO_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(MUSARO_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.7

export POST_FINAL_REPORT_TCL = $(MUSARO_FLOW)/corner_slack.tcl
