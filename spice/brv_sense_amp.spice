.subckt brv_sense_amp SAE SA_P SA_N DOUT VDD VSS

* tail
* a narrower tail lowers the pair's overdrive and divides the latch mismatch further, but is
* slower. at 0.45 um the latch had not decided by 2.7 ns near zero split at ss_cold. with the nand
* latch and 98 mV of split at ss_cold, 0.6 um took sae to dout to 912 ps on a read of 1 and 0.7 um
* to 841 ps
XMN_TAIL TAIL SAE VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ decision at ss_cold against latch mismatch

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
* every read discharges both inner nodes and one output through the latch, so the latch is as small
* as the offset allows. 5.0/0.3 nmos with 4.0/0.2 pmos took 18 fJ more a read at tt than 3.0/0.3 with
* 2.0/0.2. on the extracted column with the nand latch, 2.4/0.3 with 1.6/0.2 took 5 fJ less a read at
* tt than 3.0/0.3 with 2.0/0.2 (reads that change dout, each followed by 1.4 ns of reset or more),
* for a sigma at ff_hot of 6.5 against 5.8 mV (30 samples)
XMN_LP OUT_N OUT_P DI_P VSS sg13_lv_nmos w=2.4u l=0.3u ng=1 $ read energy against latch mismatch
XMN_LN OUT_P OUT_N DI_N VSS sg13_lv_nmos w=2.4u l=0.3u ng=1 $ read energy against latch mismatch
* the fixed 2 nm length mismatch costs 1.5 % of current at l=0.13, and at l=0.4 the outputs hang
* near mid-rail
XMP_LP OUT_N OUT_P VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=1 $ read energy against latch mismatch
XMP_LN OUT_P OUT_N VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=1 $ read energy against latch mismatch

* reset while sae is low. the inner nodes have no reset of their own and charge through the latch
* nmos to about a threshold below vdd, for 13 fJ less a read at tt than with a reset to vdd (reads
* that change dout, each followed by 1.4 ns of reset, when the inner nodes are still charging).
* without the equaliser the output that had fallen, which also charges its inner node, was still
* 150 mV below the other 1.4 ns after sae fell at tt, and the next read repeated the last decision
XMP_ROP OUT_N SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ out_n, and di_p through the latch, back up before the next read
XMP_RON OUT_P SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ out_p, and di_n through the latch, back up before the next read
XMP_EQ OUT_N SAE OUT_P VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ evens the outputs before the inner nodes charge

* nand sr latch straight on the latch outputs, which are both high in reset. it replaced output
* inverters into a nor latch, whose inverter outputs rose on every read, for 14 fJ less a read at tt
* in the same reads.
* a read of 0 takes two stages and a read of 1 three (q, qb, dout), so the devices on that path are
* wide and those that fight it narrow. the gates on out_p and out_n match, and the nmos on each
* output sits at vss, so that its gate load is the same whatever the latch holds. q still switches
* against its output as that output falls, and a stored 1 moved the offset by -0.5 mV at tt and by
* -1.2 mV at ff_hot against the stored 0 that sense_offset starts from
XMP_Q Q OUT_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ q rise on a read of 1
XMP_QF Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds q only
XMN_Q1 NQ OUT_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ matches xmn_qb1 on the other output
XMN_Q2 Q QB NQ VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ q fall is off the dout path, weak against xmp_q
XMP_QB QB OUT_P VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ matches xmp_q on the other output
XMP_QBF QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds qb only, weak against the qb fall
XMN_QB1 NQB OUT_P VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ qb fall on a read of 1
XMN_QB2 QB Q NQB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ qb fall on a read of 1

* output buffer
XMP_OUT DOUT QB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
XMN_OUT DOUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on qb, 17 ps off the sense delay
.ends
