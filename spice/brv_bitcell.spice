* asymmetric 6T cell, tuned for the stored-0 standby state (A low, B high)
.subckt brv_bitcell BL BLB WL VDD VSS

* A-side inverter
XPD_A A B VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ minimum l: the halo threshold raises the A-side trip point for the stored-1 lobe, longer l lowers it and leaks more; 0.20 um leaks less than 0.15 um (narrow-width effect)
XPU_A A B VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1 $ hv, off in stored-0 standby; wide for the A-side trip point and the write of 1, hv minimum l
XPG_A BL WL A VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 $ hv, off with BL high and A low; 24 uA per um in the stack at ss_cold (make size), so 19 uA against the 8 uA target

* B-side inverter
XPD_B B A VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2 $ hv, off in stored-0 standby; twice the width of the short PG_B's need at lv ff and hv ss, two fingers for a compact cell
XPU_B B A VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 $ on in stored-0 standby; long, so it leaks little while a 1 is stored and PG_B wins the write of 1
XPG_B BLB WL B VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 $ off with BLB high and B low while a 1 is stored. an lv device leaks less at minimum l (0.4 nA against 5 nA at 0.50 um, ff_hot), so it stays short and PD_B holds the read

.ends brv_bitcell
