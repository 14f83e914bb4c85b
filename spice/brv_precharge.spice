.subckt brv_precharge PRE_N BL BLB VDD
* 0.4/0.13: 65 fF from a written 0 back to vdd well inside the 2.5 ns precharge phase at ss_cold
XMP_BL BL PRE_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMP_BLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* equaliser: same size, removes the residual split after a write
XMP_EQ BL PRE_N BLB VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends
