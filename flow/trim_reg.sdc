current_design trim_reg

# 5 MHz tester clock
set clk_period 200.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 1.0 [get_clocks tck]

# The tester drives its inputs from the falling edge of tck and samples tdo on the rising edge.
set inputs [get_ports {tdi shift load rst_n}]
set_input_delay -clock tck -max [expr {0.6 * $clk_period}] $inputs
set_input_delay -clock tck -min [expr {0.4 * $clk_period}] $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_output_delay -clock tck [expr {0.2 * $clk_period}] [all_outputs]
set_load 0.05 [all_outputs]
