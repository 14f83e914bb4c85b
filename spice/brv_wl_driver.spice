.subckt brv_wl_driver IN EN WL VDD VSS

* first stage, a nand of the row select and the enable line
XMN1A MID IN MID_S VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 $ select nearest the output, it arrives last; stack at fan-out 4 into the output stage
XMN1B MID_S EN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ the enable arrives first, but it still carries the stack's current when the select rises
XMP1A MID IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, so the weak nor stack sees little load
XMP1B MID EN VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 $ ends the pulse; a read's bitline swing runs on until the wordline falls

* output stage
XMN2 WL MID VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 $ holds unselected wl low, ends the pulse within about 70 ps at ss_cold
XMP2 WL MID VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 $ 59 fF wordline (cgg tables, make size) to 0.85 V within 0.6 ns at ss_cold

.ends brv_wl_driver
