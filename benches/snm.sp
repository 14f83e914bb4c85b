brv_bitcell read butterfly, both lobes

.param vdd=1.2
.csparam vmax={vdd}
.csparam vstep={vdd/240}

* read bias
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 brv_bitcell

* forcing sources on the inner nodes
* each sweep takes one node through 1 mohm and leaves the other on 1 tohm, because an element
* can't be removed between analyses and both sweeps must see the same mismatch draw
vforcea forcea 0 0
vforceb forceb 0 0
rforcea forcea xcell.a 1e-3
rforceb forceb xcell.b 1e12

.control
set wr_vecnames
set wr_singlescale
save v(xcell.a) v(xcell.b) v(vdd)

* node A forced, B recorded
dc vforcea 0 $&vmax $&vstep
wrdata snm_force_a.dat v(xcell.a) v(xcell.b) v(vdd)

* node B forced, A recorded
alter rforcea 1e12
alter rforceb 1e-3
dc vforceb 0 $&vmax $&vstep
wrdata snm_force_b.dat v(xcell.b) v(xcell.a) v(vdd)
.endc

.end
