# OpenROAD-flow-scripts design configuration of the receive sequencer (sky130hd)

export DESIGN_NAME = rx_sequencer
export DESIGN_NICKNAME = rx_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(BEAWICK_ROOT)/rtl/rx_sequencer.sv
export SDC_FILE = $(BEAWICK_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA = 0 0 64 64
export CORE_AREA = 5.52 5.44 58.42 57.12
export PLACE_DENSITY = 0.6

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
