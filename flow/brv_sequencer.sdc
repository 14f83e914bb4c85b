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

# each event reaches the macro within 80 % of the half period after the edge that launches it, and none
# moves before that edge; that ADDR_Q leaves no later than WLEN is checked after routing, corner by corner
set_max_delay 1.0 -to [all_outputs]
set_min_delay 0 -to [all_outputs]

# DIN_Q comes from behind two clock gates; the write driver takes it until the wordline closes at 2R, so it
# has half the access
set_max_delay 2.5 -to [get_ports {DIN_Q[*]}]

# The mode latches move only in the last phase, where the phase terms hold every output they feed and keep the
# sense and extend windows shut. WDEN takes the mode at the capture edge, half a period after the latches open,
# while WLEN, SAE and ISO take it only when phase[1] rises one period later. The windows open one period after
# the latches.
set mode_latches [get_cells {write_mode* margin_mode*}]
set window_latches [get_cells {sense* extend*}]
set_max_delay 1.25 -from $mode_latches -to [get_ports WDEN]
set_max_delay 3.75 -from $mode_latches -to [get_ports {WLEN SAE ISO}]
set_multicycle_path -setup 2 -from $mode_latches -to $window_latches
set_multicycle_path -hold 1 -from $mode_latches -to $window_latches
