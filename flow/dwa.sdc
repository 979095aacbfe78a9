current_design dwa

set period 651.04
set inputs [list [get_ports dwa_en] [get_ports rst_n] [get_ports therm*]]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 -setup [get_clocks clk]
set_clock_uncertainty 0.05 -hold [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# INPUTS
# The flash decides on the rising edge and settles within a few ns. The registers take
# therm on the falling edge, so half a period is left for the count and the rotation.
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# OUTPUTS
# sel must settle within 10 ns of the falling edge, because its delay adds to the loop's
# excess delay. The read-out code has until the next rising edge.
set_output_delay -clock clk -clock_fall -max [expr {$period - 10.0}] [get_ports sel*]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports sel*]
set_output_delay -clock clk -max 20.0 [get_ports code*]
set_output_delay -clock clk -min 0.0 [get_ports code*]
