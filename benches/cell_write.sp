brv_bitcell write of 0 over 1 and of 1 over 0

.param vdd=1.2
.csparam supply={vdd}
.csparam wl_rise=1n
.csparam wl_fall=4n

vdd vdd 0 {vdd}

* stimulus: write driver pull-down gates first, then a 3 ns wordline pulse
vdrive drive_in 0 pwl(0 0 0.5n 0 0.55n {vdd} 4.5n {vdd} 4.55n 0)
vwl wl_in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xbuf_drive0 drive0 drive_in vdd 0 sg13g2_buf_2
xbuf_drive1 drive1 drive_in vdd 0 sg13g2_buf_2
xbuf_wl0 wl0 wl_in vdd 0 sg13g2_buf_2
xbuf_wl1 wl1 wl_in vdd 0 sg13g2_buf_2

* write 0: BL pulled low, BLB held high, cell starts at 1
xpull0 bl0 drive0 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xhold0 blb0 0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xcbl0 bl0 0 cparasitic c=30f
xcblb0 blb0 0 cparasitic c=30f
xcwl0 wl0 0 cparasitic c=20f
xcell0 bl0 blb0 wl0 vdd 0 brv_bitcell

* write 1: BLB pulled low, BL held high, cell starts at 0
xpull1 blb1 drive1 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xhold1 bl1 0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xcbl1 bl1 0 cparasitic c=30f
xcblb1 blb1 0 cparasitic c=30f
xcwl1 wl1 0 cparasitic c=20f
xcell1 bl1 blb1 wl1 vdd 0 brv_bitcell

* precharged bitlines and the opposite stored values
.ic v(bl0)={vdd} v(blb1)={vdd} v(xcell0.a)={vdd} v(xcell0.b)=0 v(xcell1.a)=0 v(xcell1.b)={vdd}

.options method=gear reltol=1e-4
.tran 2p 6n

.control
save v(wl0) v(wl1) v(xcell0.a) v(xcell0.b) v(xcell1.a) v(xcell1.b) v(bl0) v(blb1)
run

* a meas that finds no crossing keeps an old value, so each is checked against the final state
let half = supply / 2
meas tran t_wl0 when v(wl0)=half rise=1
meas tran t_a0 when v(xcell0.a)=half fall=1
meas tran t_wl1 when v(wl1)=half rise=1
meas tran t_a1 when v(xcell1.a)=half rise=1
let a0_end = v(xcell0.a)[length(v(xcell0.a)) - 1]
let b0_end = v(xcell0.b)[length(v(xcell0.b)) - 1]
let a1_end = v(xcell1.a)[length(v(xcell1.a)) - 1]
let b1_end = v(xcell1.b)[length(v(xcell1.b)) - 1]

if a0_end < 0.1 * supply and b0_end > 0.9 * supply and t_a0 > t_wl0 and t_a0 < wl_fall
  let write0_ps = (t_a0 - t_wl0) * 1e12
  echo write0_ps = $&write0_ps
else
  echo error: write 0 did not flip the cell
end
if a1_end > 0.9 * supply and b1_end < 0.1 * supply and t_a1 > t_wl1 and t_a1 < wl_fall
  let write1_ps = (t_a1 - t_wl1) * 1e12
  echo write1_ps = $&write1_ps
else
  echo error: write 1 did not flip the cell
end
.endc

.end
