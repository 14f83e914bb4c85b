current_design brv_sequencer

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# requests change at the falling edge before the rising edge that samples them
set_input_delay 0.1 -clock clk -clock_fall [get_ports {CEN WE MARGIN ADDR[*] DIN[*]}]
set_input_delay 0 -clock clk [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# the macro's input inverters and lines, about a kit buffer input each
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]

# each event reaches the macro within 80 % of the half period after the edge that launches it; that ADDR_Q
# leaves no later than WLEN is checked after routing, corner by corner
set_max_delay 1.0 -to [all_outputs]
set_min_delay 0 -to [all_outputs]
