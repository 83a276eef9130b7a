# SPDX-License-Identifier: Apache-2.0
current_design gain_decoder

# VIRTUAL CLOCK
# The decoder has no clock. The gain loop that drives the pins runs from the 125 MHz word clock of a
# 1.25 Gb/s 8b/10b link, so a pin change and the switch settling it starts are timed against that clock.
create_clock -name gain_clock -period 8.0

# PINS
# The outside takes 3 ns on each side, which leaves the decoder the 2 ns of the delay row.
set_input_delay -clock gain_clock -max 3.0 [all_inputs]
set_input_delay -clock gain_clock -min 0.0 [all_inputs]
set_output_delay -clock gain_clock -max 3.0 [all_outputs]
set_output_delay -clock gain_clock -min 0.0 [all_outputs]

# The gain loop's logic drives the pins. The analog decoder bench ramps them in 1 ns instead, slower than
# any cell, and checks the edges that follow.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each switch gate with its route is 60 fF. A 100 ps limit on every net from 20 to 80% keeps the 10 to 90% edge
# within 133 ps at the slow library, under the 150 ps of the edge row.
set_load 0.06 [all_outputs]
set_max_transition 0.1 [current_design]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
