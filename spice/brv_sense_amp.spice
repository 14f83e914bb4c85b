.subckt brv_sense_amp SAE SA_P SA_N DOUT VDD VSS

* tail: narrow, so the pair integrates at a low overdrive before the latch takes over.
* 1.4 um rather than 1.0 um buys back the 45 ps at ss_cold that the larger latch costs
XMN_TAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1

* input pair: A_VT 3.8 mV um (make tables) asks 1.0 um2 a device for 7 mV at the bitlines, and
* 2 um2 gives about 2.8 mV of threshold sigma. short and wide for gm/id, two fingers each for the abba row
XMN_INP DI_P SA_P TAIL VSS sg13_lv_nmos w=8.0u l=0.25u ng=2
XMN_INN DI_N SA_N TAIL VSS sg13_lv_nmos w=8.0u l=0.25u ng=2

* latch: out_n falls when sa_p is the higher input. the inner nodes collapse before the outputs
* split, so the latch mismatch reaches the bitlines almost undivided at ff_hot.
* nmos 1.5 um2 and w/l 17, to match and to take over the pair current early
XMN_LP OUT_N OUT_P DI_P VSS sg13_lv_nmos w=5.0u l=0.3u ng=1
XMN_LN OUT_P OUT_N DI_N VSS sg13_lv_nmos w=5.0u l=0.3u ng=1
* pmos at l=0.2: the fixed 2 nm length mismatch costs 1.5 % of current at l=0.13, and
* the width keeps them strong enough that the outputs do not hang near mid-rail as at l=0.4
XMP_LP OUT_N OUT_P VDD VDD sg13_lv_pmos w=4.0u l=0.2u ng=1
XMP_LN OUT_P OUT_N VDD VDD sg13_lv_pmos w=4.0u l=0.2u ng=1

* reset while sae is low: outputs and both inner nodes to vdd
XMP_ROP OUT_N SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RON OUT_P SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RDP DI_P SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_RDN DI_N SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters: equal loads on both latch outputs whatever the sr latch holds
XMP_IP OUT_P_B OUT_P VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_IP OUT_P_B OUT_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_IN OUT_N_B OUT_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_IN OUT_N_B OUT_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_SP SET_N OUT_N_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_SP SET_N OUT_N_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_SN RESET_N OUT_P_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_SN RESET_N OUT_P_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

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
