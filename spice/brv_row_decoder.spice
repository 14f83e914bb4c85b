.subckt brv_row_decoder A0 A1 A2 A3 WLEN ARM_B SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 RSEL VDD VSS

* WLEN reaches the row gates through a copy of the address path from the address line on, so
* every predecoded line has settled before a row is enabled. The wordline drivers take WLEN
* directly, so the pulse ends without waiting for the copy.

* address complements
XMN_A0 A0_B A0 VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ drives two nand inputs, fan-out 3
XMP_A0 A0_B A0 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_A1 A1_B A1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP_A1 A1_B A1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_A2 A2_B A2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP_A2 A2_B A2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_A3 A3_B A3 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP_A3 A3_B A3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u

* low predecoder, LO<k>_B low when A1 A0 = k
XMN_L0A LO0_B A1_B L0S VSS sg13_lv_nmos w=1.4u l=0.13u $ series pair, falls as fast as the pmos pulls up
XMN_L0B L0S A0_B VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_L0A LO0_B A1_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u $ a deselected line must rise as fast as a selected one falls
XMP_L0B LO0_B A0_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_L1A LO1_B A1_B L1S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_L1B L1S A0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_L1A LO1_B A1_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_L1B LO1_B A0 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_L2A LO2_B A1 L2S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_L2B L2S A0_B VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_L2A LO2_B A1 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_L2B LO2_B A0_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_L3A LO3_B A1 L3S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_L3B L3S A0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_L3A LO3_B A1 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_L3B LO3_B A0 VDD VDD sg13_lv_pmos w=2.1u l=0.13u

* high predecoder, HI<k>_B low when A3 A2 = k
XMN_H0A HI0_B A3_B H0S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_H0B H0S A2_B VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_H0A HI0_B A3_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_H0B HI0_B A2_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_H1A HI1_B A3_B H1S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_H1B H1S A2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_H1A HI1_B A3_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_H1B HI1_B A2 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_H2A HI2_B A3 H2S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_H2B H2S A2_B VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_H2A HI2_B A3 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_H2B HI2_B A2_B VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_H3A HI3_B A3 H3S VSS sg13_lv_nmos w=1.4u l=0.13u
XMN_H3B H3S A2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_H3A HI3_B A3 VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_H3B HI3_B A2 VDD VDD sg13_lv_pmos w=2.1u l=0.13u

* predecoded line wire, 16 row pitches of 6.34 um on metal3 at 0.17 fF/um
XC_L0 LO0_B VSS cparasitic c=17f
XC_L1 LO1_B VSS cparasitic c=17f
XC_L2 LO2_B VSS cparasitic c=17f
XC_L3 LO3_B VSS cparasitic c=17f
XC_H0 HI0_B VSS cparasitic c=17f
XC_H1 HI1_B VSS cparasitic c=17f
XC_H2 HI2_B VSS cparasitic c=17f
XC_H3 HI3_B VSS cparasitic c=17f

* replica: complement inverter, predecoder nand and predecoded line, each with its loads
XMN_RC REP_C WLEN VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ copy of an address complement inverter
XMP_RC REP_C WLEN VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_RL VSS REP_C VSS VSS sg13_lv_nmos w=1.4u l=0.13u $ dummy nand input, as on a complement line
XMP_RL VDD REP_C VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMN_RNA REP_P VDD REP_S VSS sg13_lv_nmos w=1.4u l=0.13u $ predecoder nand copy, late input at the bottom
XMN_RNB REP_S REP_C VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XMP_RNA REP_P VDD VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XMP_RNB REP_P REP_C VDD VDD sg13_lv_pmos w=2.1u l=0.13u
XC_RP REP_P VSS cparasitic c=17f $ same wire as a predecoded line
XMN_RR1 VSS REP_P VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ four dummy row nor inputs, as on a predecoded line
XMP_RR1 VDD REP_P VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_RR2 VSS REP_P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_RR2 VDD REP_P VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_RR3 VSS REP_P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_RR3 VDD REP_P VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_RR4 VSS REP_P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_RR4 VDD REP_P VDD VDD sg13_lv_pmos w=1.4u l=0.13u

* the extra inverter, active low into the 16 row gates
XMN_RO WLEN_B REP_P VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 $ about 50 fF of row gates and wire, falls to enable
XMP_RO WLEN_B REP_P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ rises after the wordline drivers have ended the pulse
XC_WLEN_B WLEN_B VSS cparasitic c=17f $ wire along the 16 row gates

* row nor gates, SEL<r> = nor(HI<r/4>_B, LO<r%4>_B, WLEN_B). The pmos stack has WLEN_B
* nearest the output, because it is the last input to arrive.
XMN_R0A SEL0 HI0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ nmos of every row gate, pull-down of three parallel
XMN_R0B SEL0 LO0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R0C SEL0 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R0A R0P1 HI0_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ pmos of every row gate, three in series into the driver input
XMP_R0B R0P2 LO0_B R0P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R0C SEL0 WLEN_B R0P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R1A SEL1 HI0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R1B SEL1 LO1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R1C SEL1 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R1A R1P1 HI0_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R1B R1P2 LO1_B R1P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R1C SEL1 WLEN_B R1P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R2A SEL2 HI0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R2B SEL2 LO2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R2C SEL2 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R2A R2P1 HI0_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R2B R2P2 LO2_B R2P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R2C SEL2 WLEN_B R2P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R3A SEL3 HI0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R3B SEL3 LO3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R3C SEL3 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R3A R3P1 HI0_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R3B R3P2 LO3_B R3P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R3C SEL3 WLEN_B R3P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R4A SEL4 HI1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R4B SEL4 LO0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R4C SEL4 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R4A R4P1 HI1_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R4B R4P2 LO0_B R4P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R4C SEL4 WLEN_B R4P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R5A SEL5 HI1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R5B SEL5 LO1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R5C SEL5 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R5A R5P1 HI1_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R5B R5P2 LO1_B R5P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R5C SEL5 WLEN_B R5P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R6A SEL6 HI1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R6B SEL6 LO2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R6C SEL6 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R6A R6P1 HI1_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R6B R6P2 LO2_B R6P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R6C SEL6 WLEN_B R6P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R7A SEL7 HI1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R7B SEL7 LO3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R7C SEL7 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R7A R7P1 HI1_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R7B R7P2 LO3_B R7P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R7C SEL7 WLEN_B R7P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R8A SEL8 HI2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R8B SEL8 LO0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R8C SEL8 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R8A R8P1 HI2_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R8B R8P2 LO0_B R8P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R8C SEL8 WLEN_B R8P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R9A SEL9 HI2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R9B SEL9 LO1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R9C SEL9 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R9A R9P1 HI2_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R9B R9P2 LO1_B R9P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R9C SEL9 WLEN_B R9P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R10A SEL10 HI2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R10B SEL10 LO2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R10C SEL10 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R10A R10P1 HI2_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R10B R10P2 LO2_B R10P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R10C SEL10 WLEN_B R10P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R11A SEL11 HI2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R11B SEL11 LO3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R11C SEL11 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R11A R11P1 HI2_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R11B R11P2 LO3_B R11P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R11C SEL11 WLEN_B R11P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R12A SEL12 HI3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R12B SEL12 LO0_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R12C SEL12 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R12A R12P1 HI3_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R12B R12P2 LO0_B R12P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R12C SEL12 WLEN_B R12P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R13A SEL13 HI3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R13B SEL13 LO1_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R13C SEL13 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R13A R13P1 HI3_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R13B R13P2 LO1_B R13P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R13C SEL13 WLEN_B R13P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R14A SEL14 HI3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R14B SEL14 LO2_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R14C SEL14 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R14A R14P1 HI3_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R14B R14P2 LO2_B R14P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R14C SEL14 WLEN_B R14P2 VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_R15A SEL15 HI3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R15B SEL15 LO3_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_R15C SEL15 WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_R15A R15P1 HI3_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R15B R15P2 LO3_B R15P1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_R15C SEL15 WLEN_B R15P2 VDD sg13_lv_pmos w=1.4u l=0.13u

* replica row for the replica wordline: a row gate with arm_b for its predecoded inputs, so rsel rises
* with a selected row in a read and stays low in a write
XMN_RSA RSEL ARM_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_RSB RSEL VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_RSC RSEL WLEN_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_RSA RSP1 ARM_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_RSB RSP2 VSS RSP1 VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_RSC RSEL WLEN_B RSP2 VDD sg13_lv_pmos w=1.4u l=0.13u

.ends brv_row_decoder
