current_design brv_sequencer

# One access a period. The flow builds at a 50 % duty cycle, and the report reads this file again with
# BRV_DUTY set to 40 and to 60, the ends of the CLK high time that the macro allows.
set period 10.0
set duty 0.5
if {[info exists ::env(BRV_DUTY)]} {
  set duty [expr {$::env(BRV_DUTY) / 100.0}]
}
create_clock -name clk -period $period -waveform [list 0 [expr {$period * $duty}]] [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the bench's input buffers, and the macro's input inverters and lines
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The pins may change from request_hold_ns after R to request_setup_ns before the next R; the gates'
# latches and the registers must then meet their own setup and hold. RST_N is timed alike, at the
# registers (recovery and removal) and at the gates' enables; asserted elsewhere it ends an access at
# once, as intended, and released while CLK is high it waits for the next access.
set request_setup_ns 1.0
set request_hold_ns 1.2
set requests [get_ports {CEN WE MARGIN ADDR[*] DIN[*] RST_N}]
set_input_delay -max [expr {$period - $request_setup_ns}] -clock clk $requests
set_input_delay -min $request_hold_ns -clock clk $requests

# ADDR_Q and MARGIN_Q come from latches that are open before R, so they settle before R; that
# they also lead WLEN is checked corner by corner after routing
set_output_delay -max 0 -clock clk [get_ports {ADDR_Q[*] MARGIN_Q}]
set_min_delay 0 -to [get_ports {ADDR_Q[*] MARGIN_Q DIN_Q[*]}]

# The address latches' gate is the master gate's output ORed with its copy through two delay cells. It
# rises with the output itself, because the delayed copy is still low at R, and falls with the copy. Only the direct arc is timed, so that
# the closing edge is not taken a delay late; the report times the reopening on its own.
set_disable_timing -from B -to X [get_cells address_hold_gate]

# WLEN reaches the address latches' reset only to order a reset after the WLEN fall, and it falls
# there only with RST_N; the report times that order on its own
set_disable_timing -from B -to X [get_cells address_reset_gate]

# DIN_Q sits behind a second gate. The write drivers reach the cells only once the wordline opens,
# about 0.8 ns after WLEN, so DIN_Q is given 1.5 ns.
set_max_delay 1.5 -to [get_ports {DIN_Q[*]}]
