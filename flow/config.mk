# fcal on sky130hd through the stock OpenROAD flow; LIAISON_ROOT is set by liaison/fcal_flow.py
export DESIGN_NAME     = fcal
export DESIGN_NICKNAME = fcal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LIAISON_ROOT)/rtl/fcal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LIAISON_ROOT)/flow/fcal.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The flow repairs hold at one corner unless it is given both.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
