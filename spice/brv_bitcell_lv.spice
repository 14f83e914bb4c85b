* all-sg13_lv reference of brv_bitcell for the leakage cut, never placed in the macro
.subckt brv_bitcell_lv BL BLB WL VDD VSS

* A-side inverter
XPD_A A B VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ same sizes as brv_bitcell
XPU_A A B VDD VDD sg13_lv_pmos w=0.90u l=0.40u ng=1
XPG_A BL WL A VSS sg13_lv_nmos w=0.80u l=0.45u ng=1

* B-side inverter
XPD_B B A VSS VSS sg13_lv_nmos w=5.0u l=0.45u ng=2
XPU_B B A VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B BLB WL B VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

.ends brv_bitcell_lv
