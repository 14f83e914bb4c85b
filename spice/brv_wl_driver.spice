.subckt brv_wl_driver IN WL VDD VSS

* first stage, light load on the row nor
XMN1 MID IN VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ skewed for the select edge, fan-out 4 into the output stage
XMP1 MID IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, so the weak nor stack sees little load

* output stage
XMN2 WL MID VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ holds unselected wl low, ends the pulse
XMP2 WL MID VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 $ 59 fF wordline (cgg tables, make size) to 0.85 V within 0.6 ns at ss_cold

.ends brv_wl_driver
