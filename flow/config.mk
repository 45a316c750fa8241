# hackle_digital on sky130hd, stock OpenROAD-flow-scripts
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hackle_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/hackle_seq.sv \
                       $(FLOW_DIR)../rtl/hackle_dec.sv \
                       $(FLOW_DIR)../rtl/hackle_digital.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners. The fast library at -40 C leaves less hold slack than
# the one at 100 C, and the slow one at 1.60 V sits below the 1.62 V floor.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 210 flops and 14000 um^2 of cells after synthesis, so the core is
# filled to about 60% and the die stays under the 0.04 mm^2 budget.
export DIE_AREA = 0 0 180 180
export CORE_AREA = 10 10 170 170
export PLACE_DENSITY = 0.6
