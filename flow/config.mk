export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
library := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(project)/rtl/trim_sar.sv
export SDC_FILE      = $(project)/flow/constraint.sdc

# the flow repairs only the corners it loads; the kit's Liberty has no 1.62 V or 1.98 V view, so the
# nearest views stand in: ss at 1.60 V and 100 C, slower than any point of the range, and ff at
# 1.95 V and -40 C, the fastest view it has
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(library)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(library)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 90 cells at half utilisation
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
