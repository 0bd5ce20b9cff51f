# ------------------------------------------------------------------------------
# config.mk    ORFS set-up of the start-up FSM
# ------------------------------------------------------------------------------

BAOREAD_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = baoread_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BAOREAD_FLOW)/../rtl/baoread_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BAOREAD_FLOW)/constraint.sdc

# floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# The port delays count from the mean clock arrival at the registers, which
# only exists once the tree is built. The stock repair after CTS is replaced by
# one that sources the constraints again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(BAOREAD_FLOW)/post_cts.tcl
export BAOREAD_SDC        = $(SDC_FILE)
