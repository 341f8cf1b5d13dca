KARIS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = karis_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(KARIS_ROOT)/rtl/karis_sequencer.sv
export SDC_FILE = $(KARIS_ROOT)/flow/karis_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# The flow takes the ABC target from the SDC in ps while this SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
