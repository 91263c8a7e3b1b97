# smitick logic on sky130hd through the stock OpenROAD flow
SMITICK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SMITICK_ROOT := $(patsubst %/,%,$(dir $(SMITICK_FLOW)))
SMITICK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = smitick_top
export DESIGN_NICKNAME = smitick
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(SMITICK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the tree is built, and post_cts.tcl reads the
# constraints again from SMITICK_SDC.
export SDC_FILE = $(SMITICK_FLOW)/smitick_top.sdc
export SMITICK_SDC = $(SMITICK_FLOW)/smitick_top.sdc

# The SDC sets its periods from variables, so synthesis gets the fb period here.
export ABC_CLOCK_PERIOD_IN_PS = 4500

# The kit's adder map builds the fb count's incrementer as a ripple of half adders,
# 14 deep and 1 ns too slow at ss for fb. Left to ABC, it is mapped for the period.
export ADDER_MAP_FILE :=

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SMITICK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SMITICK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SMITICK_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SMITICK_FLOW)/corners.tcl

export NUM_CORES ?= 2
