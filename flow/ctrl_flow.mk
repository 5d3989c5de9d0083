# Control logic in the stock flow
# CTRL_ROOT and the run folders come from flow/ctrl_flow.tcl

export DESIGN_NAME = stebra_ctrl
export DESIGN_NICKNAME = stebra_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/stebra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_ROOT)/flow/ctrl_flow.sdc
export SYNTH_ARGS = -noabc

# Repair at both corners of the logic's supply
# The logic runs from 0.94 of VDD: about 1.52 V at ss (VDD 1.62 V) and 1.86 V at ff (1.98 V). The
# slow corner takes the kit's 1.40 V library, below that, and the fast one its 1.95 V library.
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: wide enough for two met4 straps of the power grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5
