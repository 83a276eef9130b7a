# SPDX-License-Identifier: Apache-2.0
export DESIGN_NAME = gain_decoder
export DESIGN_NICKNAME = gain_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/gain_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/gain_decoder.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
# The stock power ring needs a core of 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
