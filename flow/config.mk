# Output logic on sky130hd, for the stock ORFS flow (make -C $FLOW_HOME DESIGN_CONFIG=...)

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = dsm_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/dsm_digital.sv
export SDC_FILE = $(project)/flow/dsm_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# repair corners
# The stock flow repairs a single corner unless it is given both, so the hold fix at fast
# would otherwise go unseen. The margin keeps the fast corner's hold slack clear after routing.
# Both files are at -40 C, because ss at 1.60 V is slower cold than hot (temperature inversion)
# and ff is fastest cold.
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
