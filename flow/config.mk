# March self-test engine on sky130hd through the stock flow
export DESIGN_NAME     = namra_bist
export DESIGN_NICKNAME = namra_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BIST_ROOT)/rtl/namra_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BIST_ROOT)/flow/namra_bist.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# slow and fast corners at the ends of the supply range
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES := $(shell nproc)
export OR_SEED   = 1
