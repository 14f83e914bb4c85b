.subckt brv_sense_amp SAE SA_P SA_N DOUT VDD VSS

* tail
* a narrower tail lowers the pair's overdrive and divides the latch mismatch further, but is
* slower. with the nor latch, 0.6 um took sae to dout to 907 ps at ss_cold on the extracted column,
* and at 0.45 um the latch had not decided by 2.7 ns near zero split there
XMN_TAIL TAIL SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ gain against latch mismatch, decision at ss_cold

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
* every read charges the inner nodes and one output through the latch gates, so the latch is as small
* as the 0.6 um tail's gain allows. at tt, 5.0/0.3 nmos with 4.0/0.2 pmos took 18 fJ more a read, and
* 2.2/0.3 with 1.5/0.2 saved 6 fJ but took the mean plus 3 sigma at ff_hot from 22.3 to 26.0 mV
XMN_LP OUT_N OUT_P DI_P VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 $ read energy against latch mismatch
XMN_LN OUT_P OUT_N DI_N VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 $ read energy against latch mismatch
* the fixed 2 nm length mismatch costs 1.5 % of current at l=0.13, and at l=0.4 the outputs hang
* near mid-rail
XMP_LP OUT_N OUT_P VDD VDD sg13_lv_pmos w=2.0u l=0.2u ng=1 $ read energy against latch mismatch
XMP_LN OUT_P OUT_N VDD VDD sg13_lv_pmos w=2.0u l=0.2u ng=1 $ read energy against latch mismatch

* reset while sae is low: outputs and both inner nodes to vdd
XMP_ROP OUT_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrowest contacted: resets in the low half, least load on sae
XMP_RON OUT_P SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrowest contacted: resets in the low half, least load on sae
XMP_RDP DI_P SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrowest contacted: resets in the low half, least load on sae
XMP_RDN DI_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrowest contacted: resets in the low half, least load on sae

* output inverters: equal loads on both latch outputs whatever the sr latch holds.
* twice the widths of the first cut took sae to dout at ss_cold from 1329 to 1080 ps, for 10 fJ more a
* read at tt
XMP_IP OUT_P_B OUT_P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on out_p_b, against energy
XMN_IP OUT_P_B OUT_P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on out_p_b, against energy
XMP_IN OUT_N_B OUT_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drawn wire on out_n_b, against energy
XMN_IN OUT_N_B OUT_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drawn wire on out_n_b, against energy

* nor sr latch on the inverter outputs, which are both low while the latch outputs are reset high.
* it replaced set and reset drivers into a nand latch, two stages fewer on a read of 1, for about
* 400 ps less from sae to dout at ss_cold and 17 fJ less a read at tt
XMP_Q1 PQ OUT_P_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, q rise on a read of 1
XMP_Q2 Q QB PQ VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, q rise on a read of 1
XMN_Q1 Q OUT_P_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN_Q2 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP_QB1 PQB OUT_N_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, qb rise on a read of 0
XMP_QB2 QB Q PQB VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, qb rise on a read of 0
XMN_QB1 QB OUT_N_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN_QB2 QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffer
XMP_OUT DOUT QB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
XMN_OUT DOUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
.ends
