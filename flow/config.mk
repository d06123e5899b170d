export DESIGN_NAME = qualinea_seq
export DESIGN_NICKNAME = qualinea_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))/../rtl/qualinea_seq.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# Die
# The platform grid needs at least 54 um of core for its top-metal straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill
# Decap cells are left out because filling runs after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
