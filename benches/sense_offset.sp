sense path input offset by bisection

.param vdd=1.2
.param vcm={vdd-0.05}
.csparam vdd_level={vdd}

VDD vdd 0 {vdd}
VDD_SA vdd_sa 0 {vdd}
VSS vss 0 0

* control lines from brv_ctrl_driver: SENSE_ARM is high from the access's start, the replica's trip
* fires SAE, and the driver lets ISO open only after SAE has risen at the columns
VARM_SRC arm_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
VTRIP_SRC trip_src 0 pwl(0 0 0.8n 0 0.85n {vdd})
VPRE_SRC pre_src 0 {vdd}
VLOW_SRC low_src 0 0
XBARM arm_in arm_src vdd vss sg13g2_buf_2
XBTRIP trip trip_src vdd vss sg13g2_buf_2
XBPRE pre_in pre_src vdd vss sg13g2_buf_2
XBLOW low_in low_src vdd vss sg13g2_buf_2
XCTRL pre_in low_in low_in arm_in low_in low_in low_in low_in low_in
+ low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in trip
+ pre_n iso iso_b sae wden a0 a1 a2 a3 wlen arm_b margin
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss brv_ctrl_driver

* the other 15 columns on the control lines: their gates and the wire
XLSAE_N vss sae vss vss sg13_lv_nmos w=15u l=0.13u ng=15
XLSAE_P vdd sae vdd vdd sg13_lv_pmos w=30u l=0.13u ng=60
XLISO vdd iso vdd vdd sg13_lv_pmos w=24u l=0.13u ng=30
XLISO_B vss iso_b vss vss sg13_lv_nmos w=9u l=0.13u ng=30
XLPRE vdd pre_n vdd vdd sg13_lv_pmos w=18u l=0.13u ng=45
XLWDEN_N vss wden vss vss sg13_lv_nmos w=19.5u l=0.13u ng=30
XLWDEN_P vdd wden vdd vdd sg13_lv_pmos w=9u l=0.13u ng=15
XCSAE sae vss cparasitic c=12f
XCISO iso vss cparasitic c=12f
XCISO_B iso_b vss cparasitic c=12f
XCPRE pre_n vss cparasitic c=12f
XCWDEN wden vss cparasitic c=12f

* bitline split: both lines start at vdd and fall to vcm plus and minus half the split
* through bench switches, which open before sae so the lines float as in a read
VSET_BL set_bl 0 pwl(0 {vdd} 0.1n {vdd} 0.4n {vcm})
VSET_BLB set_blb 0 pwl(0 {vdd} 0.1n {vdd} 0.4n {vcm})
VSET_IN set_in 0 pwl(0 0 0.65n 0 0.7n {vdd})
XBSET set_n set_in vdd vss sg13g2_buf_2
XMSET_BL xcol.bl set_n set_bl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMSET_BLB xcol.blb set_n set_blb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* the column with every wordline low, the sense amplifier on a supply of its own for its energy
XCOL vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n iso iso_b sae wden d0 dout
+ vdd vdd vdd_sa vss brv_column
XLOAD dout_load dout vdd vss sg13g2_buf_1

* start from a stored 0, so a high decision takes the slower path through both nand gates
.ic v(xcol.xsa.q)=0 v(xcol.xsa.qb)={vdd}

* every operating point here falls back to gmin stepping, so noopiter starts there and saves 7 %
.options method=gear reltol=1e-4 noopiter
.save v(xcol.bl) v(xcol.blb) v(sae) v(dout) v(xcol.xsa.out_p) v(xcol.xsa.out_n) i(vdd_sa)

.control
setplot new
set search = $curplot
let vhalf = vdd_level / 2
let swing = 0.25 * vdd_level
let stop_level = 0.2 * vdd_level
let common = vdd_level - 0.05
set vh = "$&vhalf"
set stop_at = "$&stop_level"
set supply = "$&vdd_level"

* one read of a 100 mV split and its reset, for the delay and the energy
let line = common + 0.05
set at_bl = "$&line"
let line = common - 0.05
set at_blb = "$&line"
alter @vset_bl[pwl] = [ 0 $supply 0.1n $supply 0.4n $at_bl ]
alter @vset_blb[pwl] = [ 0 $supply 0.1n $supply 0.4n $at_blb ]
alter @vtrip_src[pwl] = [ 0 0 0.8n 0 0.85n $supply 1.9n $supply 1.95n 0 ]
tran 20p 2.6n
set run = $curplot
meas tran t_sae when v(sae)=$vh rise=1
meas tran t_dout when v(dout)=$vh rise=1
meas tran sa_charge integ i(vdd_sa) from=0.6n to=2.6n
set delay = "$&t_dout"
set start = "$&t_sae"
set charge = "$&sa_charge"
setplot $search
destroy $run
let sae_dout_ps = 1e12 * ($delay - $start)
let sa_energy_fj = -1e15 * vdd_level * $charge
echo sae_dout_ps = $&sae_dout_ps
echo sa_energy_fj = $&sa_energy_fj

* two reads of opposite values and their resets, so that dout rises and then falls, at 100 and at
* 150 mV of split. the figure is the energy a read when every read changes dout. the bench switches
* are slow against the bitline, so they hold the lines for at least 1.3 ns before each sae, which leaves
* the split at sae within 3 mV of the one set at ss_cold. each read is followed by 3 ns of reset, so that
* the inner nodes' slow charge through the latch is counted
alter @vtrip_src[pwl] = [ 0 0 1.7n 0 1.75n $supply 2.8n $supply 2.85n 0 5.8n 0 5.85n $supply 6.9n $supply 6.95n 0 ]
alter @vset_in[pwl] = [ 0 0 1.55n 0 1.6n $supply 2.95n $supply 3.0n 0 5.65n 0 5.7n $supply ]
foreach split_mv 100 150
  let line = common + $split_mv / 2000
  set above = "$&line"
  let line = common - $split_mv / 2000
  set below = "$&line"
  alter @vset_bl[pwl] = [ 0 $supply 0.1n $supply 0.4n $above 3.0n $above 3.3n $below ]
  alter @vset_blb[pwl] = [ 0 $supply 0.1n $supply 0.4n $below 3.0n $below 3.3n $above ]
  tran 20p 9.95n
  set run = $curplot
  meas tran t_zero when v(dout)=$vh fall=1
  meas tran toggle_charge integ i(vdd_sa) from=1.5n to=9.95n
  let last = length(v(dout)) - 1
  let settled = v(dout)[last]
  set charge = "$&toggle_charge"
  set toggled = "$&t_zero"
  set final = "$&settled"
  setplot $search
  destroy $run

  * dout must have risen on the first read, as it does above, and fallen on the second
  if $toggled gt 5.8e-9 and $final lt $stop_at
    let energy = -1e15 * vdd_level * $charge / 2
    if $split_mv eq 100
      echo sa_energy_toggle_fj = $&energy
    else
      echo sa_energy_toggle_150_fj = $&energy
    end
  else
    echo error: dout did not change on both reads at $split_mv mV of split
  end
end
alter @vset_in[pwl] = [ 0 0 0.65n 0 0.7n $supply ]
alter @vtrip_src[pwl] = [ 0 0 0.8n 0 0.85n $supply ]

* bisection over +-200 mV. eleven halvings leave an interval of 0.2 mV, and the figure is
* the mean of the splits at its two ends, which both ran unless an end is still a bound.
* each run stops once a latch output has fallen. within a fraction of a millivolt of the offset the latch
* regenerates slowly at ss_cold, and 2.7 ns left such runs undecided, so each run may take 4 ns.
let lo = -0.2
let hi = 0.2
let lo_ran = 0
let hi_ran = 0
let split_lo = 0
let split_hi = 0
let undecided = 0
let k = 0
while k < 11
  let mid = (lo + hi) / 2
  let line = common + mid / 2
  set at_bl = "$&line"
  let line = common - mid / 2
  set at_blb = "$&line"
  alter @vset_bl[pwl] = [ 0 $supply 0.1n $supply 0.4n $at_bl ]
  alter @vset_blb[pwl] = [ 0 $supply 0.1n $supply 0.4n $at_blb ]
  stop when v(xcol.xsa.out_n) < $stop_at
  stop when v(xcol.xsa.out_p) < $stop_at
  tran 20p 4.0n
  set run = $curplot
  meas tran tsae when v(sae)=$vh rise=1
  let split = v(xcol.bl) - v(xcol.blb)
  meas tran split_at_sae find split at=tsae
  let last = length(v(sae)) - 1
  let margin = v(xcol.xsa.out_p)[last] - v(xcol.xsa.out_n)[last]
  set split_run = "$&split_at_sae"
  set margin_run = "$&margin"
  setplot $search
  destroy $run
  delete all

  * one output low and the other well above it, or the run decides nothing
  if $margin_run gt swing
    let hi = mid
    let hi_ran = 1
    let split_hi = $split_run
  else
    if $margin_run lt -swing
      let lo = mid
      let lo_ran = 1
      let split_lo = $split_run
    else
      let undecided = undecided + 1
    end
  end
  let k = k + 1
end

if undecided > 0
  echo error: the latch had not decided by 4.0 ns in $&undecided runs
else
  if lo_ran and hi_ran
    let offset_mv = 500 * (split_lo + split_hi)
    echo offset_mv = $&offset_mv
  else
    echo error: the offset lies beyond the +-200 mV search, between $&lo and $&hi V
  end
end
.endc

.end
