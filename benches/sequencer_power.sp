sequencer_power: the routed sequencer alone, CLK running with CEN high, then CLK stopped
.param vdd=1.2
.include $ROOT/build/gates/brv_sequencer_gates.spice

* supplies; the bench's own buffers and loads are on vbench, which no figure counts
vdd_seq vdd_seq 0 {vdd}
vbench vbench 0 {vdd}

* CLK at 100 MHz, half high, stopped low from 302 ns by a kit gate
v_clk_pulse clk_pulse 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
v_clk_run clk_run 0 pwl(0 {vdd} 302n {vdd} 302.05n 0)
x_clk_stop clk_src clk_pulse clk_run vbench 0 sg13g2_and2_1
x_clk_drive clk clk_src vbench 0 sg13g2_buf_2

* RST_N released in a low half; CEN high throughout; the other pins held low
v_rst_n rst_n_src 0 pwl(0 0 32n 0 32.05n {vdd})
x_rst_n_drive rst_n rst_n_src vbench 0 sg13g2_buf_2
v_cen cen_src 0 {vdd}
x_cen_drive cen cen_src vbench 0 sg13g2_buf_2
v_low low_src 0 0
x_low_drive low low_src vbench 0 sg13g2_buf_2

x_sequencer low low low low addr_q0 addr_q1 addr_q2 addr_q3 cen clk
+ low low low low low low low low low low low low low low low low
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ low margin_q pre_n rst_n sense_arm wden low wlen vdd_seq 0 brv_sequencer_gates

* each output loaded by a kit input and the 10 fF that the flow's constraints assume
x_load_addr_q0 load_addr_q0 addr_q0 vbench 0 sg13g2_buf_1
x_wire_addr_q0 addr_q0 0 cparasitic c=10f
x_load_addr_q1 load_addr_q1 addr_q1 vbench 0 sg13g2_buf_1
x_wire_addr_q1 addr_q1 0 cparasitic c=10f
x_load_addr_q2 load_addr_q2 addr_q2 vbench 0 sg13g2_buf_1
x_wire_addr_q2 addr_q2 0 cparasitic c=10f
x_load_addr_q3 load_addr_q3 addr_q3 vbench 0 sg13g2_buf_1
x_wire_addr_q3 addr_q3 0 cparasitic c=10f
x_load_din_q0 load_din_q0 din_q0 vbench 0 sg13g2_buf_1
x_wire_din_q0 din_q0 0 cparasitic c=10f
x_load_din_q1 load_din_q1 din_q1 vbench 0 sg13g2_buf_1
x_wire_din_q1 din_q1 0 cparasitic c=10f
x_load_din_q2 load_din_q2 din_q2 vbench 0 sg13g2_buf_1
x_wire_din_q2 din_q2 0 cparasitic c=10f
x_load_din_q3 load_din_q3 din_q3 vbench 0 sg13g2_buf_1
x_wire_din_q3 din_q3 0 cparasitic c=10f
x_load_din_q4 load_din_q4 din_q4 vbench 0 sg13g2_buf_1
x_wire_din_q4 din_q4 0 cparasitic c=10f
x_load_din_q5 load_din_q5 din_q5 vbench 0 sg13g2_buf_1
x_wire_din_q5 din_q5 0 cparasitic c=10f
x_load_din_q6 load_din_q6 din_q6 vbench 0 sg13g2_buf_1
x_wire_din_q6 din_q6 0 cparasitic c=10f
x_load_din_q7 load_din_q7 din_q7 vbench 0 sg13g2_buf_1
x_wire_din_q7 din_q7 0 cparasitic c=10f
x_load_din_q8 load_din_q8 din_q8 vbench 0 sg13g2_buf_1
x_wire_din_q8 din_q8 0 cparasitic c=10f
x_load_din_q9 load_din_q9 din_q9 vbench 0 sg13g2_buf_1
x_wire_din_q9 din_q9 0 cparasitic c=10f
x_load_din_q10 load_din_q10 din_q10 vbench 0 sg13g2_buf_1
x_wire_din_q10 din_q10 0 cparasitic c=10f
x_load_din_q11 load_din_q11 din_q11 vbench 0 sg13g2_buf_1
x_wire_din_q11 din_q11 0 cparasitic c=10f
x_load_din_q12 load_din_q12 din_q12 vbench 0 sg13g2_buf_1
x_wire_din_q12 din_q12 0 cparasitic c=10f
x_load_din_q13 load_din_q13 din_q13 vbench 0 sg13g2_buf_1
x_wire_din_q13 din_q13 0 cparasitic c=10f
x_load_din_q14 load_din_q14 din_q14 vbench 0 sg13g2_buf_1
x_wire_din_q14 din_q14 0 cparasitic c=10f
x_load_din_q15 load_din_q15 din_q15 vbench 0 sg13g2_buf_1
x_wire_din_q15 din_q15 0 cparasitic c=10f
x_load_margin_q load_margin_q margin_q vbench 0 sg13g2_buf_1
x_wire_margin_q margin_q 0 cparasitic c=10f
x_load_pre_n load_pre_n pre_n vbench 0 sg13g2_buf_1
x_wire_pre_n pre_n 0 cparasitic c=10f
x_load_sense_arm load_sense_arm sense_arm vbench 0 sg13g2_buf_1
x_wire_sense_arm sense_arm 0 cparasitic c=10f
x_load_wden load_wden wden vbench 0 sg13g2_buf_1
x_wire_wden wden 0 cparasitic c=10f
x_load_wlen load_wlen wlen vbench 0 sg13g2_buf_1
x_wire_wlen wlen 0 cparasitic c=10f

.save vdd_seq#branch
.tran 100p 1302n

* 20 periods with CLK running, and the last 500 ns of the microsecond with CLK stopped
.meas tran running_a avg i(vdd_seq) from=95n to=295n
.meas tran stopped_a avg i(vdd_seq) from=802n to=1302n
.meas tran running_uw param='-running_a*vdd*1e6'
.meas tran stopped_na param='-stopped_a*1e9'
.end
