export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENGINE_ROOT)/rtl/cal_engine.sv
export SDC_FILE = $(ENGINE_ROOT)/flow/cal_engine.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Repair at both corners with some hold margin. flow/engine_flow.py gives
# SLOW_LIB_FILES and FAST_LIB_FILES, so that its own timing reads the same files.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
