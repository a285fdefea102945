# sequencer on sky130hd

export DESIGN_NAME = lna_seq
export DESIGN_NICKNAME = lna_seq
export PLATFORM = sky130hd

SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQ_ROOT)/rtl/lna_seq_core.sv $(SEQ_ROOT)/rtl/lna_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/lna_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# router seed and threads
export OR_SEED = 7
export NUM_CORES ?= 2
