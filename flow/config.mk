# SISBAR controller, ORFS configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sisbar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sisbar_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/sisbar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the first -period in the SDC as picoseconds, which would ask ABC for 100 ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# slow and fast corners
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.50

# timing repair
# Timing repair after the clock tree runs in POST_CTS_TCL, once the SDC has been read again so that
# the port delays count from the built tree. SDC_FILE is erased by then, so the path goes as CTRL_SDC.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC = $(SDC_FILE)

# clock tree
# Only TCK gets a tree. TLATCH is also a level in the decode and enables, and a tree built on it
# buffers all of that logic as clock nets (1668 um2 of cells against 985 without it).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets TCK
