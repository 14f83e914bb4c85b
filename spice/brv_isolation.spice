.subckt brv_isolation ISO ISO_B BL BLB SA_P SA_N VDD VSS
* bitlines sit near vdd in a read, so the pmos carries the signal. the nmos completes each transmission
* gate at the narrowest contacted width: it conducts only after a write, and its gates load the iso_b line
XMP_P BL ISO SA_P VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN_P BL ISO_B SA_P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_N BLB ISO SA_N VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN_N BLB ISO_B SA_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
