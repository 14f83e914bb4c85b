# the delay cell sets ADDR_Q's lead over WLEN; the resizer would take it for a buffer and remove it
set_dont_touch [get_cells wordline_delay]
