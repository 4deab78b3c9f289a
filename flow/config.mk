ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = et_seq
export DESIGN_NICKNAME = et_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/et_seq.sv
export SDC_FILE = $(ROOT)/flow/et_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the stock flow repairs one corner unless it is given both; the slow one is the cold library, as
# the flow script times it
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25
