* asymmetric 6T cell, tuned for the stored-0 standby state (A low, B high)
.subckt brv_bitcell BL BLB WL VDD VSS

* A-side inverter
XPD_A A B VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ minimum l: the halo threshold raises the A-side trip point for the stored-1 lobe, longer l lowers it
XPU_A A B VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1 $ hv, off in stored-0 standby; wide for the A-side trip point and the write of 1, hv minimum l
XPG_A BL WL A VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 $ hv, off with BL high and A low; 24 uA per um in the stack at ss_cold (make size), so 19 uA against the 8 uA target

* B-side inverter
XPD_B B A VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 $ hv, off in stored-0 standby; holds node B low in a read of 1 with lv ff and hv ss, kept small for the write of 1
XPU_B B A VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 $ on in stored-0 standby; weak so that PG_B wins the write of 1
XPG_B BLB WL B VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 $ no bias in stored-0 standby; weak to keep the stored-1 read disturb low with lv ff and hv ss

.ends brv_bitcell
