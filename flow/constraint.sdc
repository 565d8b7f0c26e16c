current_design tabrel_control

# CLOCK
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]

# SETTINGS AND RESET
set settings [list [get_ports rst_n] [get_ports gain*] [get_ports osr*] [get_ports shunt]]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $settings

# COMPARATOR DECISION
# d is launched by the strobe that the falling edge raises, through the level shifter and the
# latch, so it is timed from that edge. Regeneration may take half of the half cycle.
set_input_delay -max [expr {0.25 * $clk_period}] -clock clk -clock_fall [get_ports d]
set_input_delay -min 2 -clock clk -clock_fall [get_ports d]

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
