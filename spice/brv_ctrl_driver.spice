.subckt brv_ctrl_driver PRE_N_IN WLEN_IN WDEN_IN SENSE_ARM_IN MARGIN_IN A0_IN A1_IN A2_IN A3_IN
+ D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN D8_IN D9_IN D10_IN D11_IN D12_IN D13_IN D14_IN D15_IN TRIP
+ PRE_N ISO ISO_B SAE WDEN A0 A1 A2 A3 WLEN ARM_B MARGIN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS

* sense arm, high through clk high in a read
XMN_AI ARM_B SENSE_ARM_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ also the decoder's replica row input
XMP_AI ARM_B SENSE_ARM_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_AO ARM ARM_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_AO ARM ARM_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* sense enable, sae = arm and trip, into 16 strongarm tails
XMN_SA SAE_X TRIP SAE_S VSS sg13_lv_nmos w=4.0u l=0.13u $ trip arrives last, nearest the output
XMN_SB SAE_S ARM VSS VSS sg13_lv_nmos w=4.0u l=0.13u
XMP_SA SAE_X TRIP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMP_SB SAE_X ARM VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_SO SAE SAE_X VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 370 fF of tails, resets and wire
XMP_SO SAE SAE_X VDD VDD sg13_lv_pmos w=12.0u l=0.13u ng=6 $ sharp rising edge, the tails switch together

* isolation lines, taken from the sae line so the pair opens only after the tails conduct
XMN_IG ISO_G SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ falls fast, about 4 fF on the sae line
XMP_IG ISO_G SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_IS ISO ISO_G VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ one stage, 32 pmos pass gates and wire
XMP_IS ISO ISO_G VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 $ opens the pair about 0.15 ns after sae at tt
XMN_IB1 ISO_B1 ISO_G VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ iso_b branch, two light stages
XMP_IB1 ISO_B1 ISO_G VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_IB2 ISO_B ISO_B1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ about 100 fF of wire and 32 narrow nmos gates
XMP_IB2 ISO_B ISO_B1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u

* wordline enable, wlen = wlen_in and not sae_x, so a read ends its wordline at the replica trip
XMN_LA WLEN_X WLEN_IN WLEN_S VSS sg13_lv_nmos w=2.0u l=0.13u
XMN_LB WLEN_S SAE_X VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XMP_LA WLEN_X WLEN_IN VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP_LB WLEN_X SAE_X VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN_LO WLEN WLEN_X VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 $ 65 fF line, ends the pulse at the wordline drivers
XMP_LO WLEN WLEN_X VDD VDD sg13_lv_pmos w=10.0u l=0.13u ng=4 $ the address lines settle before clk rises, so the rise can be fast

* Write end. wden is set by wden_in and held by an echo of the wordline, so it falls only after the
* wordlines; pre_n is held by wden. Both orders hold when a reset drops wlen_in and wden_in together.

* wordline echo, a third of a wordline driver and its row, high in a write only
XMN_EA ECHO_M WDEN ECHO_S VSS sg13_lv_nmos w=0.7u l=0.13u
XMN_EB ECHO_S WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_EA ECHO_M WDEN VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMP_EB ECHO_M WLEN VDD VDD sg13_lv_pmos w=0.35u l=0.13u $ the pull-up that ends a wordline
XMN_EO ECHO ECHO_M VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMP_EO ECHO ECHO_M VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XL_ECHO_PGA VSS ECHO VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=5 $ a third of a row's pass gates
XL_ECHO_PGB VDD ECHO VDD VSS sg13_lv_nmos w=1.0u l=0.13u ng=5
XC_ECHO ECHO VSS cparasitic c=8f

* write enable line, 16 write drivers; wden_x = not (wden_in or (echo and wden))
XMN_WA WDEN_X WDEN_IN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMN_WB WDEN_X ECHO WDEN_S VSS sg13_lv_nmos w=1.0u l=0.13u
XMN_WC WDEN_S WDEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMP_WA WDEN_X WDEN_IN WDEN_P VDD sg13_lv_pmos w=2.0u l=0.13u
XMP_WB WDEN_P ECHO VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMP_WC WDEN_P WDEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMN_WO WDEN WDEN_X VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 $ 85 fF line
XMP_WO WDEN WDEN_X VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2

* precharge line, 48 pmos gates across 16 columns; pre_n_x = not (pre_n_in or wden)
XMN_PA PRE_N_X PRE_N_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_PB PRE_N_X WDEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_PA PRE_N_X PRE_N_IN PRE_N_P VDD sg13_lv_pmos w=2.0u l=0.13u
XMP_PB PRE_N_P WDEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMN_PO PRE_N PRE_N_X VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 $ 90 fF line, precharge on within 0.1 ns
XMP_PO PRE_N PRE_N_X VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ off well before the wordline rises

* margin, static, into the replica's tap
XMN_MI MARGIN_X MARGIN_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_MI MARGIN_X MARGIN_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_MO MARGIN MARGIN_X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_MO MARGIN MARGIN_X VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* address lines, each into one inverter and two nand inputs of the predecoder
XMN_A0I A0_X A0_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ input inverter
XMP_A0I A0_X A0_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_A0O A0 A0_X VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ address buffer, fan-out 7 into the predecoder
XMP_A0O A0 A0_X VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_A1I A1_X A1_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A1I A1_X A1_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_A1O A1 A1_X VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_A1O A1 A1_X VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_A2I A2_X A2_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A2I A2_X A2_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_A2O A2 A2_X VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_A2O A2 A2_X VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_A3I A3_X A3_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A3I A3_X A3_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_A3O A3 A3_X VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_A3O A3 A3_X VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* write data, one write driver each
XMN_D0I D0_X D0_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter of every data bit
XMP_D0I D0_X D0_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D0O D0 D0_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ data buffer, one write driver input
XMP_D0O D0 D0_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D1I D1_X D1_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D1I D1_X D1_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D1O D1 D1_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D1O D1 D1_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D2I D2_X D2_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D2I D2_X D2_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D2O D2 D2_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D2O D2 D2_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D3I D3_X D3_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D3I D3_X D3_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D3O D3 D3_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D3O D3 D3_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D4I D4_X D4_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D4I D4_X D4_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D4O D4 D4_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D4O D4 D4_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D5I D5_X D5_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D5I D5_X D5_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D5O D5 D5_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D5O D5 D5_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D6I D6_X D6_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D6I D6_X D6_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D6O D6 D6_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D6O D6 D6_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D7I D7_X D7_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D7I D7_X D7_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D7O D7 D7_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D7O D7 D7_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D8I D8_X D8_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D8I D8_X D8_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D8O D8 D8_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D8O D8 D8_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D9I D9_X D9_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D9I D9_X D9_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D9O D9 D9_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D9O D9 D9_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D10I D10_X D10_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D10I D10_X D10_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D10O D10 D10_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D10O D10 D10_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D11I D11_X D11_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D11I D11_X D11_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D11O D11 D11_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D11O D11 D11_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D12I D12_X D12_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D12I D12_X D12_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D12O D12 D12_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D12O D12 D12_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D13I D13_X D13_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D13I D13_X D13_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D13O D13 D13_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D13O D13 D13_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D14I D14_X D14_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D14I D14_X D14_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D14O D14 D14_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D14O D14 D14_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D15I D15_X D15_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D15I D15_X D15_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_D15O D15 D15_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D15O D15 D15_X VDD VDD sg13_lv_pmos w=1.0u l=0.13u

.ends brv_ctrl_driver
