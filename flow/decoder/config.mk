# Foudra decoder flow

export DESIGN_NAME = foudra_decoder
export PLATFORM = sky130hd

DECODER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DECODER_ROOT := $(abspath $(DECODER_FLOW_DIR)/../..)
DECODER_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the RTL through slang
# Yosys's own reader rejects the size casts in the RTL, so synthesis uses the
# read_slang frontend that is built into this Yosys.
export VERILOG_FILES = $(DECODER_ROOT)/rtl/foudra_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECODER_FLOW_DIR)/constraint.sdc

# Time slow and fast corners
# The slow corner is ss at 1.60 V and -40 C, because at this low supply the
# cells are slower cold than hot.
# The fast corner is ff at 1.95 V and -40 C, the kit's highest fast supply,
# 30 mV short of 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DECODER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DECODER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core corners sit on the unithd site grid of 0.46 by 2.72 um.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10.12 10.88 59.8 59.84
export PLACE_DENSITY = 0.45

# Repair with margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
