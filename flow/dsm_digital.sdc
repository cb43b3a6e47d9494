# Output logic, CLK at 20 MHz

create_clock -name clk -period 50 [get_ports clk]

# ports
set thermometer [get_ports {t[*]}]
set outputs [get_ports {code[*] ovl}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# The analog macro switches T 3 to 7 ns after CLK, so T is valid from 8 ns to the next edge.
# The minimum keeps half a nanosecond below the earliest change.
set_input_delay -clock clk -max 8 $thermometer
set_input_delay -clock clk -min 2.5 $thermometer
set_input_delay -clock clk -max 10 [get_ports rst]
set_input_delay -clock clk -min 0 [get_ports rst]
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95
