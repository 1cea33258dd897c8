set clk_period 325.52

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [get_ports {rst_n test_mode therm[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# a switch buffer or an output pin with its wire
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# therm is held from 90 ns after a rising clk edge until 20 ns after the next one
set_input_delay -clock clk -max 90 [get_ports {therm[*]}]
set_input_delay -clock clk -min 20 [get_ports {therm[*]}]

# the tester moves rst_n and test_mode within 50 ns of a rising clk edge
set_input_delay -clock clk -max 50 [get_ports {rst_n test_mode}]
set_input_delay -clock clk -min 0 [get_ports {rst_n test_mode}]

# the tester strobes code at the rising edge, behind 20 ns of pin and board delay
set_output_delay -clock clk -max 20 [get_ports {code[*]}]
set_output_delay -clock clk -min 0 [get_ports {code[*]}]

# The DAC switch buffers act on sel 3 ns after the falling clk edge that launches it. The budget
# is counted back from the next falling edge, so the output delay is the period less those 3 ns.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 3.0}] [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {sel[*]}]
