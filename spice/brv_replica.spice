.subckt brv_replica RSEL WLEN MARGIN PRE_N TRIP VDD VDD_PRE VDD_DEC VSS

* The replica cells are brv_bitcell's devices at its sizes, each holding 0 with node B tied to VDD and
* node A free, so the read current flows through PG_A and PD_A in series as in a real cell. Tying node A
* to VSS instead leaves PD_A out, and such a cell draws half as much again as a real cell at ss_cold.

* replica wordline
XRWL RSEL WLEN RWL VDD_DEC VSS brv_wl_driver
XC_RWL RWL VSS cparasitic c=23.9f $ 16 columns of drawn wordline wire, 1.495 fF each in the extraction

* the rest of a row's gates, 16 columns less the 10 replica cells
XL_RWL_PGA VSS RWL VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=6 $ pg_a gates with node a low
XL_RWL_PGB VDD RWL VDD VSS sg13_lv_nmos w=1.2u l=0.13u ng=6 $ pg_b gates with node b high

* margin tap: cells 3 to 9 leave the wordline in a margin read, so 3 of 10 cells pull
XMN_MI MARGIN_B MARGIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_MI MARGIN_B MARGIN VDD_DEC VDD_DEC sg13_lv_pmos w=0.6u l=0.13u
XMN_MT RWL MARGIN_B RWL_M VSS sg13_lv_nmos w=1.0u l=0.13u $ static pass gate, a few ps on seven cells' gates
XMP_MT RWL MARGIN RWL_M VDD_DEC sg13_lv_pmos w=2.0u l=0.13u
XMN_MO RWL_M MARGIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the cut-off gates low

* replica cells 0 to 2, always on the replica wordline
XPD_A0 A0 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A0 A0 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A0 RBL RWL A0 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B0 VDD A0 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B0 VDD A0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B0 VDD RWL VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A1 A1 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A1 A1 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A1 RBL RWL A1 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B1 VDD A1 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B1 VDD A1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B1 VDD RWL VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A2 A2 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A2 A2 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A2 RBL RWL A2 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B2 VDD A2 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B2 VDD A2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B2 VDD RWL VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* replica cells 3 to 9, off in a margin read
XPD_A3 A3 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A3 A3 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A3 RBL RWL_M A3 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B3 VDD A3 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B3 VDD A3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B3 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A4 A4 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A4 A4 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A4 RBL RWL_M A4 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B4 VDD A4 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B4 VDD A4 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B4 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A5 A5 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A5 A5 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A5 RBL RWL_M A5 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B5 VDD A5 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B5 VDD A5 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B5 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A6 A6 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A6 A6 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A6 RBL RWL_M A6 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B6 VDD A6 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B6 VDD A6 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B6 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A7 A7 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A7 A7 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A7 RBL RWL_M A7 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B7 VDD A7 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B7 VDD A7 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B7 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A8 A8 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A8 A8 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A8 RBL RWL_M A8 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B8 VDD A8 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B8 VDD A8 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B8 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPD_A9 A9 VDD VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU_A9 A9 VDD VDD VDD sg13_hv_pmos w=0.90u l=0.40u ng=1
XPG_A9 RBL RWL_M A9 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPD_B9 VDD A9 VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XPU_B9 VDD A9 VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPG_B9 VDD RWL_M VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* the other 6 positions of the column, pass gates off with node a low
XPG_A10 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPG_A11 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPG_A12 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPG_A13 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPG_A14 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
XPG_A15 RBL VSS VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1

* precharge, as the column's BL side
XMP_PRE RBL PRE_N VDD_PRE VDD_PRE sg13_lv_pmos w=0.4u l=0.13u ng=1

* the rest of the drawn column's bitline load in the read state: wire, write driver, isolation and the
* sense amplifier's input. cparasitic follows the passives corner and the extraction does not, so it is set
* just under C_BL at tt, which keeps the replica_load bench within 7 % at ss_cold and ff_hot
XC_RBL RBL VSS cparasitic c=42.0f

* trip inverter, skewed high: a wide pmos against a long nmos
XMP_TRIP TRIP RBL VDD_DEC VDD_DEC sg13_lv_pmos w=4.0u l=0.13u ng=2
XMN_TRIP TRIP RBL VSS VSS sg13_lv_nmos w=0.3u l=1.0u ng=1

.ends brv_replica
