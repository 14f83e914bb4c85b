replica bitline load against the extracted column's bitline, both in the read state

* both bitlines start precharged with every cell off, and 5 uA pulls each down for 1 ns
vdd VDD 0 {vdd}
vbench vbench 0 {vdd}
v_high high_src 0 {vdd}
v_low low_src 0 0
x_high high high_src vbench 0 sg13g2_buf_2
x_low low low_src vbench 0 sg13g2_buf_2

* column: precharge off, isolation pair on, sense amplifier reset, write driver released
XK low low low low low low low low low low low low low low low low high low high low low low dout VDD VDD VDD 0 brv_column
x_load load dout vbench 0 sg13g2_buf_1

* replica: wordline low, default read, precharge off, trip into the control driver's wire
XREP low low low high trip VDD VDD VDD 0 brv_replica
XC_TRIP trip 0 cparasitic c=3.4f

i_bl xk.bl 0 pwl(0 0 0.5n 0 0.51n 5u 1.51n 5u 1.52n 0)
i_rbl xrep.rbl 0 pwl(0 0 0.5n 0 0.51n 5u 1.51n 5u 1.52n 0)
.ic v(xk.bl)={vdd} v(xk.blb)={vdd} v(xrep.rbl)={vdd}

.save v(xk.bl) v(xrep.rbl)
.tran 10p 2n
.control
run
wrdata replica_load.txt v(xk.bl) v(xrep.rbl)
.endc
.end
