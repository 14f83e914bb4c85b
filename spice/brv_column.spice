.subckt brv_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N ISO ISO_B SAE WDEN D DOUT VDD VDD_PRE VDD_SA VSS

* array, row 0 nearest the periphery
XCELL0 BL BLB WL0 VDD VSS brv_bitcell
XCELL1 BL BLB WL1 VDD VSS brv_bitcell
XCELL2 BL BLB WL2 VDD VSS brv_bitcell
XCELL3 BL BLB WL3 VDD VSS brv_bitcell
XCELL4 BL BLB WL4 VDD VSS brv_bitcell
XCELL5 BL BLB WL5 VDD VSS brv_bitcell
XCELL6 BL BLB WL6 VDD VSS brv_bitcell
XCELL7 BL BLB WL7 VDD VSS brv_bitcell
XCELL8 BL BLB WL8 VDD VSS brv_bitcell
XCELL9 BL BLB WL9 VDD VSS brv_bitcell
XCELL10 BL BLB WL10 VDD VSS brv_bitcell
XCELL11 BL BLB WL11 VDD VSS brv_bitcell
XCELL12 BL BLB WL12 VDD VSS brv_bitcell
XCELL13 BL BLB WL13 VDD VSS brv_bitcell
XCELL14 BL BLB WL14 VDD VSS brv_bitcell
XCELL15 BL BLB WL15 VDD VSS brv_bitcell

* balance: 16 hv pg_a drains on bl against 16 lv pg_b drains on blb. gate and source at vss keep it off.
* sized on the extracted column with the column_balance bench, which reads within 0.4 % at all five corners
XMN_BAL BLB VSS VSS VSS sg13_hv_nmos w=6.7u l=0.45u ng=4 $ hv junction to track pg_a over corners

* periphery. precharge and sense amplifier have supplies of their own, so a read's energy splits by block
XPRE PRE_N BL BLB VDD_PRE brv_precharge
XWD WDEN D BL BLB VDD VSS brv_write_driver
XISO ISO ISO_B BL BLB SA_P SA_N VDD VSS brv_isolation
XSA SAE SA_P SA_N DOUT VDD_SA VSS brv_sense_amp
.ends
