export DESIGN_NAME = alcentro_sequencer
export DESIGN_NICKNAME = alcentro_sequencer
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/alcentro_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/alcentro_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow repairs every corner listed here, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CORE_UTILIZATION alone gives a floorplan too small for the met4 straps (PDN-0185)
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

export NUM_CORES = 2
export OR_SEED = 7
