# ORFS configuration of kobrel_ctrl (the qualification logic) on sky130hd.
# Read by flow/run.py, which passes DESIGN_CONFIG as an absolute path and
# WORK_HOME=build/flow, so every output lands outside the source tree.

KOBREL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KOBREL_ROOT     := $(abspath $(KOBREL_FLOW_DIR)/..)

export DESIGN_NAME     = kobrel_ctrl
export DESIGN_NICKNAME = kobrel_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KOBREL_ROOT)/rtl/kobrel_ctrl.sv
export SDC_FILE      = $(KOBREL_FLOW_DIR)/constraint.sdc

# About 40 cells: a fixed 60 x 60 um die leaves room for the power straps
# (met4 pitch about 27 um) and the eight pins.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Time and repair the slow and fast corners together (the stock flow
# repairs only one corner otherwise). Synthesis maps with the typical
# LIB_FILES of the platform. The two corners are those signoff uses for
# sky130hd: ss_100C_1v60 and ff_n40C_1v95.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns above zero at both corners, so that the
# 5% early derate and extraction differences leave it positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Seed for the placers and the router, so that runs repeat.
export OR_SEED = 1
