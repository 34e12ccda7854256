# Trim decoder through the kit's stock OpenROAD flow
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/trim_decoder.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/trim_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both ends of the kit's range. benches/flow.py gives the same libraries on its command
# line, so that its own timing of each corner reads the files that the flow repaired against.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's power ring needs a core of about 100 um, far more than 24 cells take.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# fill cells only, since the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
