.subckt brv_sense_amp SAE SA_P SA_N DOUT VDD VSS

* tail
* a narrower tail lowers the pair's overdrive and divides the latch mismatch further, but is
* slower. 1.0 um added 73 ps from sae to dout at tt on the extracted column
XMN_TAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ decision time at ss_cold

* input pair, short and wide for gm/id, two fingers each for the abba row. a_vt of 3.8 mV um
* (make tables) gives 2.2 mV of threshold sigma at 3 um2 a device.
* the pair's gain before the latch regenerates divides the latch mismatch. on the extracted column at
* ff_hot (30 samples), 12 um against 8 um gave a sigma of 5.5 against 5.9 mV and a mean minus 3 sigma
* of -26.8 against -29.0 mV, for 1.6 % more energy a read at tt, 20 ps more from sae to dout at
* ss_cold and 4.0 fF more on each bitline. 16 um widens the column past the 8.64 um cell pitch.
XMN_INP DI_P SA_P TAIL VSS sg13_lv_nmos w=12.0u l=0.25u ng=2 $ widest pair in the cell pitch
XMN_INN DI_N SA_N TAIL VSS sg13_lv_nmos w=12.0u l=0.25u ng=2 $ widest pair in the cell pitch

* latch: out_n falls when sa_p is the higher input. the inner nodes collapse before the outputs
* split, so the latch mismatch reaches the bitlines divided only by the pair's gain.
* the drawn outputs must match closely. in an earlier drawing 0.69 fF more on out_n moved the offset by
* 5 mV at tt, and out_p and out_n now differ by 0.1 fF.
XMN_LP OUT_N OUT_P DI_P VSS sg13_lv_nmos w=5.0u l=0.3u ng=1 $ 1.5 um2 to match, w/l 17 to take over the pair current early
XMN_LN OUT_P OUT_N DI_N VSS sg13_lv_nmos w=5.0u l=0.3u ng=1 $ 1.5 um2 to match, w/l 17 to take over the pair current early
* the fixed 2 nm length mismatch costs 1.5 % of current at l=0.13, and at l=0.4 the outputs hang
* near mid-rail. 7.5/0.3 nmos with 6.0/0.2 pmos widen the column past the cell pitch.
XMP_LP OUT_N OUT_P VDD VDD sg13_lv_pmos w=4.0u l=0.2u ng=1 $ length mismatch against strength
XMP_LN OUT_P OUT_N VDD VDD sg13_lv_pmos w=4.0u l=0.2u ng=1 $ length mismatch against strength

* reset while sae is low: outputs and both inner nodes to vdd
XMP_ROP OUT_N SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off while the latch decides, no offset term
XMP_RON OUT_P SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off while the latch decides, no offset term
XMP_RDP DI_P SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off while the latch decides, no offset term
XMP_RDN DI_N SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off while the latch decides, no offset term

* output inverters: equal loads on both latch outputs whatever the sr latch holds.
* an earlier drawing put 4 to 10 fF of wire on out_p_b and out_n_b and 14 to 18 fF on set_n and
* reset_n (now about 8 and 9 fF). these widths, twice those of the first cut, took sae to dout at
* ss_cold from 1329 to 1080 ps there, for 10 fJ more a read at tt (200 to 210 fJ). set and reset drivers three times as wide
* and 0.9 um nand pulldowns gained 78 ps more for another 4 fJ.
XMP_IP OUT_P_B OUT_P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on out_p_b, against energy
XMN_IP OUT_P_B OUT_P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on out_p_b, against energy
XMP_IN OUT_N_B OUT_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on out_n_b, against energy
XMN_IN OUT_N_B OUT_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on out_n_b, against energy
XMP_SP SET_N OUT_N_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on set_n, against energy
XMN_SP SET_N OUT_N_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on set_n, against energy
XMP_SN RESET_N OUT_P_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on reset_n, against energy
XMN_SN RESET_N OUT_P_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on reset_n, against energy

* nand sr latch: holds the decision while both latch outputs are reset high
XMP_Q1 Q SET_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_Q2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_Q1 Q SET_N NQ VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN_Q2 NQ QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP_QB1 QB RESET_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_QB2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_QB1 QB RESET_N NQB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN_QB2 NQB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffer
XMP_OUT DOUT QB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
XMN_OUT DOUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
.ends
