export DESIGN_NAME = dwa
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dwa.sv
export SDC_FILE      = $(DESIGN_DIR)/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads this in ps, and the SDC's period is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 651040

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
