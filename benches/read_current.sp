read current of single cells into the bitline capacitance, four holding 0 and four holding 1

.param vdd=1.2
.param c_bl_ff=65

VDD vdd 0 {vdd}
VSS vss 0 0

* an ideal wordline, so the figure is the cell's alone
VWL wl 0 pwl(0 0 0.2n 0 0.25n {vdd})

X0_1 bl0_1 blb0_1 wl vdd vss brv_bitcell
X0_2 bl0_2 blb0_2 wl vdd vss brv_bitcell
X0_3 bl0_3 blb0_3 wl vdd vss brv_bitcell
X0_4 bl0_4 blb0_4 wl vdd vss brv_bitcell
X1_1 bl1_1 blb1_1 wl vdd vss brv_bitcell
X1_2 bl1_2 blb1_2 wl vdd vss brv_bitcell
X1_3 bl1_3 blb1_3 wl vdd vss brv_bitcell
X1_4 bl1_4 blb1_4 wl vdd vss brv_bitcell

* each read line alone on the column's capacitance, the other line held at the supply
C0_1 bl0_1 vss {c_bl_ff * 1f}
C0_2 bl0_2 vss {c_bl_ff * 1f}
C0_3 bl0_3 vss {c_bl_ff * 1f}
C0_4 bl0_4 vss {c_bl_ff * 1f}
C1_1 blb1_1 vss {c_bl_ff * 1f}
C1_2 blb1_2 vss {c_bl_ff * 1f}
C1_3 blb1_3 vss {c_bl_ff * 1f}
C1_4 blb1_4 vss {c_bl_ff * 1f}
VB0_1 blb0_1 0 {vdd}
VB0_2 blb0_2 0 {vdd}
VB0_3 blb0_3 0 {vdd}
VB0_4 blb0_4 0 {vdd}
VB1_1 bl1_1 0 {vdd}
VB1_2 bl1_2 0 {vdd}
VB1_3 bl1_3 0 {vdd}
VB1_4 bl1_4 0 {vdd}

.ic v(bl0_1)={vdd} v(bl0_2)={vdd} v(bl0_3)={vdd} v(bl0_4)={vdd}
.ic v(blb1_1)={vdd} v(blb1_2)={vdd} v(blb1_3)={vdd} v(blb1_4)={vdd}
.ic v(x0_1.a)=0 v(x0_1.b)={vdd} v(x0_2.a)=0 v(x0_2.b)={vdd} v(x0_3.a)=0 v(x0_3.b)={vdd} v(x0_4.a)=0 v(x0_4.b)={vdd}
.ic v(x1_1.a)={vdd} v(x1_1.b)=0 v(x1_2.a)={vdd} v(x1_2.b)=0 v(x1_3.a)={vdd} v(x1_3.b)=0 v(x1_4.a)={vdd} v(x1_4.b)=0

.options method=gear reltol=1e-4
.save v(bl0_1) v(bl0_2) v(bl0_3) v(bl0_4) v(blb1_1) v(blb1_2) v(blb1_3) v(blb1_4)
.csparam c_bl_value={c_bl_ff}

.control
tran 10p 1.2n
let c_bl = c_bl_value * 1e-15

* the mean current over the window the model bench fits the split in, 0.25 ns after the wordline
meas tran read0_1_start find v(bl0_1) at=0.5n
meas tran read0_1_end find v(bl0_1) at=1.0n
let read0_1_ua = c_bl * (read0_1_start - read0_1_end) / 0.5e-9 * 1e6
echo read0_1_ua = $&read0_1_ua
meas tran read0_2_start find v(bl0_2) at=0.5n
meas tran read0_2_end find v(bl0_2) at=1.0n
let read0_2_ua = c_bl * (read0_2_start - read0_2_end) / 0.5e-9 * 1e6
echo read0_2_ua = $&read0_2_ua
meas tran read0_3_start find v(bl0_3) at=0.5n
meas tran read0_3_end find v(bl0_3) at=1.0n
let read0_3_ua = c_bl * (read0_3_start - read0_3_end) / 0.5e-9 * 1e6
echo read0_3_ua = $&read0_3_ua
meas tran read0_4_start find v(bl0_4) at=0.5n
meas tran read0_4_end find v(bl0_4) at=1.0n
let read0_4_ua = c_bl * (read0_4_start - read0_4_end) / 0.5e-9 * 1e6
echo read0_4_ua = $&read0_4_ua
meas tran read1_1_start find v(blb1_1) at=0.5n
meas tran read1_1_end find v(blb1_1) at=1.0n
let read1_1_ua = c_bl * (read1_1_start - read1_1_end) / 0.5e-9 * 1e6
echo read1_1_ua = $&read1_1_ua
meas tran read1_2_start find v(blb1_2) at=0.5n
meas tran read1_2_end find v(blb1_2) at=1.0n
let read1_2_ua = c_bl * (read1_2_start - read1_2_end) / 0.5e-9 * 1e6
echo read1_2_ua = $&read1_2_ua
meas tran read1_3_start find v(blb1_3) at=0.5n
meas tran read1_3_end find v(blb1_3) at=1.0n
let read1_3_ua = c_bl * (read1_3_start - read1_3_end) / 0.5e-9 * 1e6
echo read1_3_ua = $&read1_3_ua
meas tran read1_4_start find v(blb1_4) at=0.5n
meas tran read1_4_end find v(blb1_4) at=1.0n
let read1_4_ua = c_bl * (read1_4_start - read1_4_end) / 0.5e-9 * 1e6
echo read1_4_ua = $&read1_4_ua
.endc

.end
