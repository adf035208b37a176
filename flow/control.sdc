current_design control

# CLOCK
# refclk follows REF, 10 kHz in the fast range.
set period 100000.0
create_clock -name refclk -period $period [get_ports refclk]

# Hold takes no uncertainty, because the flow would pad every short path for a
# skew that a tree of a few registers does not have.
set_clock_uncertainty -setup 0.25 [get_clocks refclk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock refclk -max [expr 0.2 * $period] $inputs
set_input_delay -clock refclk -min 0.0 $inputs
set_output_delay -clock refclk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
