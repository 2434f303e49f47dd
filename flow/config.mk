export DESIGN_NAME     = tupref_trim
export DESIGN_NICKNAME = tupref_trim
export PLATFORM        = sky130hd

FLOW_SOURCE := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(FLOW_SOURCE)../rtl/tupref_trim.sv
export SDC_FILE           = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
