* plain minimum-size sg13_lv 6T cell, a second leakage reference, never placed in the macro
.subckt brv_bitcell_plain BL BLB WL VDD VSS

* A-side inverter
XPD_A A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPU_A A B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPG_A BL WL A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* B-side inverter
XPD_B B A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPU_B B A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPG_B BLB WL B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends brv_bitcell_plain
