sense path input offset by bisection

.param vdd=1.2
.param dv=0
.param vcm={vdd-0.05}
.csparam vdd_level={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0

* control lines from brv_ctrl_driver: the sequencer raises SAE and ISO on one edge, and the
* driver lets ISO open only after SAE has risen at the columns
VSAE_SRC sae_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
VISO_SRC iso_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
VPRE_SRC pre_src 0 {vdd}
VLOW_SRC low_src 0 0
XBSAE sae_in sae_src vdd vss sg13g2_buf_2
XBISO iso_in iso_src vdd vss sg13g2_buf_2
XBPRE pre_in pre_src vdd vss sg13g2_buf_2
XBLOW low_in low_src vdd vss sg13g2_buf_2
XCTRL pre_in low_in iso_in sae_in low_in low_in low_in low_in low_in
+ low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in
+ pre_n iso iso_b sae wden a0 a1 a2 a3 wlen_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss brv_ctrl_driver

* the other 15 columns on the control lines: their gates and the wire
XLSAE_N vss sae vss vss sg13_lv_nmos w=15u l=0.13u ng=15
XLSAE_P vdd sae vdd vdd sg13_lv_pmos w=30u l=0.13u ng=60
XLISO vdd iso vdd vdd sg13_lv_pmos w=30u l=0.13u ng=30
XLISO_B vss iso_b vss vss sg13_lv_nmos w=30u l=0.13u ng=30
XLPRE vdd pre_n vdd vdd sg13_lv_pmos w=45u l=0.13u ng=45
XLWDEN_N vss wden vss vss sg13_lv_nmos w=19.5u l=0.13u ng=30
XLWDEN_P vdd wden vdd vdd sg13_lv_pmos w=9u l=0.13u ng=15
XCSAE sae vss cparasitic c=12f
XCISO iso vss cparasitic c=12f
XCISO_B iso_b vss cparasitic c=12f
XCPRE pre_n vss cparasitic c=12f
XCWDEN wden vss cparasitic c=12f

* precharge and write driver held off as real bitline loads
XPRE pre_n bl blb vdd brv_precharge
XWD wden d0 bl blb vdd vss brv_write_driver

* rest of the column load: 16 cells, the balance device and the wire (c_bl 35.7 fF at tt in
* column_balance, of which the blocks above and the sense path bring 14.5 fF)
XCBL bl vss cparasitic c=21.2f
XCBLB blb vss cparasitic c=21.2f

* bitline split: both lines start at vdd and fall to vcm +- dv/2 through bench switches,
* which open before sae so the lines float as in a read
VSET_BL set_bl 0 pwl(0 {vdd} 0.2n {vdd} 0.8n {vcm+dv/2})
VSET_BLB set_blb 0 pwl(0 {vdd} 0.2n {vdd} 0.8n {vcm-dv/2})
VSET_IN set_in 0 pwl(0 0 1.05n 0 1.1n {vdd})
XBSET set_n set_in vdd vss sg13g2_buf_2
XMSET_BL bl set_n set_bl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMSET_BLB blb set_n set_blb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* sense path
XISO iso iso_b bl blb sa_p sa_n vdd vss brv_isolation
XSA sae sa_p sa_n dout vdd vss brv_sense_amp
XLOAD dout_load dout vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(bl) v(blb) v(sae) v(dout)

.control
setplot new
set search = $curplot
let vhalf = vdd_level / 2
set vh = "$&vhalf"
let lo = -0.04
let hi = 0.04
let k = 0

* eight halvings of +-40 mV leave the threshold within 0.3 mV
while k < 8
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 20p 3.6n
  set run = $curplot
  meas tran tsae when v(sae)=$vh rise=1
  let split = v(bl) - v(blb)
  meas tran split_at_sae find split at=tsae
  let dout_end = v(dout)[length(v(dout)) - 1]
  let high = dout_end gt $vh
  set last = "$&split_at_sae"
  set decided_high = "$&high"
  setplot $search
  let last_split = $last
  if $decided_high
    let hi = mid
  else
    let lo = mid
  end
  destroy $run
  let k = k + 1
end

let offset = 1000 * last_split
echo offset_mv = $&offset
.endc

.end
