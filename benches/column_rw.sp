column write and read-back at 100 MHz

.param vdd=1.2
.include $ROOT/spice/brv_column.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* accesses at 2, 12, 22 and 32 ns: write 1 into row 3, write 0 into row 9, read row 3, read row 9
VPRE_IN pre_in 0 pwl(0 0 2.0n 0 2.05n {vdd} 8.25n {vdd} 8.30n 0 12.0n 0 12.05n {vdd} 18.25n {vdd} 18.30n 0 22.0n 0 22.05n {vdd} 24.5n {vdd} 24.55n 0 32.0n 0 32.05n {vdd} 34.5n {vdd} 34.55n 0)
VWDEN_IN wden_in 0 pwl(0 0 2.0n 0 2.05n {vdd} 8.25n {vdd} 8.30n 0 12.0n 0 12.05n {vdd} 18.25n {vdd} 18.30n 0)
VD_IN d_in 0 pwl(0 0 2.0n 0 2.05n {vdd} 12.0n {vdd} 12.05n 0)
VWL3_IN wl3_in 0 pwl(0 0 2.0n 0 2.05n {vdd} 7.0n {vdd} 7.05n 0 22.0n 0 22.05n {vdd} 23.25n {vdd} 23.30n 0)
VWL9_IN wl9_in 0 pwl(0 0 12.0n 0 12.05n {vdd} 17.0n {vdd} 17.05n 0 32.0n 0 32.05n {vdd} 33.25n {vdd} 33.30n 0)
VSAE_IN sae_in 0 pwl(0 0 23.25n 0 23.30n {vdd} 25.75n {vdd} 25.80n 0 33.25n 0 33.30n {vdd} 35.75n {vdd} 35.80n 0)
XBPRE pre_n pre_in vdd vss sg13g2_buf_2
XBWDEN wden wden_in vdd vss sg13g2_buf_2
XBD d d_in vdd vss sg13g2_buf_2
XBWL3 wl3 wl3_in vdd vss sg13g2_buf_2
XBWL9 wl9 wl9_in vdd vss sg13g2_buf_2

* sae first, iso and iso_b one buffer stage later
XBSAE sae sae_in vdd vss sg13g2_buf_2
XBISO1 iso_d sae_in vdd vss sg13g2_buf_2
XBISO2 iso iso_d vdd vss sg13g2_buf_2
XIISO iso_b iso_d vdd vss sg13g2_inv_2

XCOL vss vss vss wl3 vss vss vss vss vss wl9 vss vss vss vss vss vss pre_n iso iso_b sae wden d dout vdd vdd vdd vss brv_column
XLOAD dout_load dout vdd vss sg13g2_buf_1

* ac probes for the bitline balance, open circuits in the transient
IBL vss xcol.bl dc 0 ac 0
IBLB vss xcol.blb dc 0 ac 0

* row 3 starts at 0 and row 9 at 1, every other row at 0, dout at 0
.ic v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd} v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0
.ic v(xcol.xsa.q)=0 v(xcol.xsa.qb)={vdd}
.nodeset v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd} v(xcol.xcell1.a)=0 v(xcol.xcell1.b)={vdd} v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd} v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd} v(xcol.xcell4.a)=0 v(xcol.xcell4.b)={vdd} v(xcol.xcell5.a)=0 v(xcol.xcell5.b)={vdd} v(xcol.xcell6.a)=0 v(xcol.xcell6.b)={vdd} v(xcol.xcell7.a)=0 v(xcol.xcell7.b)={vdd} v(xcol.xcell8.a)=0 v(xcol.xcell8.b)={vdd} v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0 v(xcol.xcell10.a)=0 v(xcol.xcell10.b)={vdd} v(xcol.xcell11.a)=0 v(xcol.xcell11.b)={vdd} v(xcol.xcell12.a)=0 v(xcol.xcell12.b)={vdd} v(xcol.xcell13.a)=0 v(xcol.xcell13.b)={vdd} v(xcol.xcell14.a)=0 v(xcol.xcell14.b)={vdd} v(xcol.xcell15.a)=0 v(xcol.xcell15.b)={vdd}

.options method=gear reltol=1e-4
.csparam vdd_level={vdd}

.control
let vhalf = vdd_level / 2
set vh = "$&vhalf"

* bitline balance from the admittance at 100 MHz in the idle state. The precharge is on here
* because with it off the bitlines float to a leakage-defined level, so c_bl includes about
* 10 fF of precharge channel that a read does not see
alter ibl acmag=1
ac lin 1 100meg 100meg
let c_bl = 1e15 * imag(1 / v(xcol.bl)) / (2 * pi * 1e8)
alter ibl acmag=0
alter iblb acmag=1
ac lin 1 100meg 100meg
let c_blb = 1e15 * imag(1 / v(xcol.blb)) / (2 * pi * 1e8)
let c_balance = 100 * (c_blb - ac1.c_bl) / ac1.c_bl
echo c_bl_ff = $&ac1.c_bl
echo c_blb_ff = $&c_blb
echo c_balance_pct = $&c_balance
alter iblb acmag=0

save v(xcol.bl) v(xcol.blb) v(sae) v(dout) v(xcol.xcell3.a) v(xcol.xcell9.a)
tran 5p 42n

* stored values after each write
meas tran row3_a_after_write find v(xcol.xcell3.a) at=11n
meas tran row9_a_after_write find v(xcol.xcell9.a) at=21n

* split at sae and sense delay of each read
let split = v(xcol.bl) - v(xcol.blb)
meas tran sae_read1 when v(sae)=$vh rise=1
meas tran sae_read0 when v(sae)=$vh rise=2
meas tran split_read1 find split at=sae_read1
meas tran split_read0 find split at=sae_read0
meas tran dout_read1 find v(dout) at=32.0n
meas tran dout_read0 find v(dout) at=42n
let split_read1_mv = 1000 * abs(split_read1)
let split_read0_mv = 1000 * abs(split_read0)
let errors = (dout_read1 lt $vh) + (dout_read0 gt $vh) + (row3_a_after_write lt $vh) + (row9_a_after_write gt $vh)
echo split_read1_mv = $&split_read1_mv
echo split_read0_mv = $&split_read0_mv

* sense delays only where dout moved, so that a stuck output counts as bit errors and not as a void run
meas tran dout_at_sae1 find v(dout) at=sae_read1
meas tran dout_at_sae0 find v(dout) at=sae_read0
let rose = (dout_at_sae1 lt $vh) * vecmax((time gt sae_read1) * (time lt 25.75n) * (v(dout) gt $vh))
let fell = (dout_at_sae0 gt $vh) * vecmax((time gt sae_read0) * (time lt 35.75n) * (v(dout) lt $vh))
if rose gt 0.5
  meas tran dout_rise when v(dout)=$vh rise=1 from=sae_read1 to=25.75n
  let sense_delay_read1_ps = 1e12 * (dout_rise - sae_read1)
  echo sense_delay_read1_ps = $&sense_delay_read1_ps
end
if fell gt 0.5
  meas tran dout_fall when v(dout)=$vh fall=1 from=sae_read0 to=35.75n
  let sense_delay_read0_ps = 1e12 * (dout_fall - sae_read0)
  echo sense_delay_read0_ps = $&sense_delay_read0_ps
end
echo dout_read1 = $&dout_read1
echo dout_read0 = $&dout_read0
echo bit_errors = $&errors
.endc

.end
