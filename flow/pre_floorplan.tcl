# the delay cells set how long ADDR_Q holds after the CLK fall; the resizer would take them for buffers
# and remove them
set_dont_touch [get_cells {reopen_delay_0 reopen_delay_1 address_hold_gate}]
