.subckt brv_isolation ISO BL BLB SA_P SA_N VDD
* bitlines sit near vdd in a read, so a pmos pair passes the signal. an nmos would conduct
* only after a write, and the precharge restores the sense inputs through the pmos
XMP_P BL ISO SA_P VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP_N BLB ISO SA_N VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends
