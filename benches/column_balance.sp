column_balance: bitline capacitance of brv_column in the read state
.include $ROOT/spice/brv_column.spice
.param vdd=1.2
vdd vdd 0 {vdd}
vpre pre_n 0 {vdd}
viso iso 0 0
viso_b iso_b 0 {vdd}
vsae sae 0 0
vwden wden 0 0
vd d 0 0
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n iso iso_b sae wden d dout vdd vdd vdd 0 brv_column
x_load load dout vdd 0 sg13g2_buf_1

* bitlines held at vdd by the test sources, as after precharge
vbl xcol.bl 0 dc {vdd} ac 1
vblb xcol.blb 0 dc {vdd} ac 0
.nodeset v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd}

.control
ac lin 1 100meg 100meg
let c_bl = 1e15 * imag(-i(vbl)) / (2 * pi * 1e8)
alter vbl acmag=0
alter vblb acmag=1
ac lin 1 100meg 100meg
let c_blb = 1e15 * imag(-i(vblb)) / (2 * pi * 1e8)
let imbalance = 100 * abs(ac1.c_bl - c_blb) / ac1.c_bl
echo "c_bl_ff = $&ac1.c_bl"
echo "c_blb_ff = $&c_blb"
echo "bitline_imbalance_pct = $&imbalance"
.endc
.end
