# frovec logic on sky130hd, run by tools/flow/run_flow.py
FROVEC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = frovec_logic
export DESIGN_NICKNAME = frovec_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FROVEC_ROOT)/rtl/frovec_logic.sv \
                       $(FROVEC_ROOT)/rtl/ctrl_regs.sv \
                       $(FROVEC_ROOT)/rtl/phase_decoder.sv
export SDC_FILE = $(FROVEC_ROOT)/tools/flow/frovec_logic.sdc

# Repair at both corners
# The kit's slow and fast views lie outside 1.71 to 1.89 V and -40 to 85 C, on the safe side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5
