Design failures
===============

Each entry is a block that did not work as first built, with the cause and the fix. Figures are from the
schematic, at the corner named.

Bit cell
--------

Stored-1 lobe lost with lv fast and hv slow
   With sg13_lv at ff and sg13_hv at ss, 1.14 V and 85 C, the stored-1 read SNM of the first-cut cell was
   17.8 mV nominal and -10 mV at mean minus 3 sigma over 30 samples. The A-side inverter tripped near
   0.28 V while the fast lv PG_B lifted node B to 0.18 V, and in weak inversion the PD_A to PU_A ratio moves
   the trip point only logarithmically. PD_A was taken to minimum length (0.20/0.13), whose halo threshold
   lifts the trip point, and PG_B was made long and narrow (0.20/0.50). The case now gives 95 mV at mean
   minus 3 sigma, and it is kept as the rows ``read_snm_*_lvfast`` and ``read_snm_*_lvslow``.

A longer PD_A lowered the trip point
   The first-cut cell lengthened PD_A to raise the A-side trip point. In the kit's models the threshold falls as the
   length grows (reverse short-channel effect), so 0.20/0.50 gave 27.7 mV against 75.6 mV for 0.20/0.13 at
   the skewed corner. PD_A is at minimum length.

Minimum-width PG_B read worse than 0.20 um
   A 0.15 um PG_B gave a smaller stored-1 lobe than 0.20 um (37.6 against 40.7 mV), from narrow-width
   effects. PG_B is weakened by length instead.

Weak PG_B slowed the write of 1
   After the resize, a write of 1 took 1032 ps with lv fast and hv slow at 85 C, because node B is pulled
   down through the weak PG_B and node A then rises through the hv PU_A into the PD_B gate. PU_B has no
   effect on the stored-1 lobe, so it was made weak (0.15/0.20), PD_B went from 4.0 to 2.5 um and PU_A
   from 0.60 to 0.90 um. The worst write of 1 is now 553 ps.

A stored 1 leaked through the long PG_B
   Against a plain minimum-size sg13_lv 6T cell the zeros87 pattern leaked only 52.4 % less at ff_hot
   (833 against 1751 pA a bit), because a stored 1 leaked 5.9 nA. The long PG_B (0.20/0.50) carried most of
   it: an off sg13_lv NMOS of 0.20/0.50 leaks 5.1 nA at 1.26 V and 85 C, against 0.41 nA at 0.20/0.13. PG_B
   went back to 0.20/0.13 and PU_B to 0.15/0.30. With PD_B unchanged, the stored-1 lobe with lv ff and hv ss
   fell from 125.8 to 65.3 mV nominal at fs_hot. PD_B at 4.0 um with PG_B at 0.20/0.16 gave 106.5 mV
   and a cut of 85.0 %, and PD_B at 5.0 um gave 124.5 mV and 87.2 %. The cell keeps PD_B at 5.0/0.45 in two
   fingers, which gives a cut of 86.6 % (``leakage_cut_plain_6t``), 98.5 mV at mean minus 3 sigma for
   ``read_snm_1_lvfast``, and 576 ps for the slowest write.

A vanished lobe read as 0 mV
   The SNM measurement first reported a vanished lobe as about 0 mV, because both curves meet near the rail
   corner. The lobes are now split at the metastable crossing, and a lobe that is not there reads as minus
   its narrowest gap.

Column
------

Bitline balance lost after the cell resize
   The narrower PG_B put less drain junction on BLB, and C_BLB fell 3.7 % below C_BL at every corner. The
   balance device at the column foot was widened from 10.0 to 13.4 um, which gives 0.17 % or less at all
   five corners (``bitline_balance``).

Bitline balance lost in the drawn column
   The first extraction of the drawn column gave C_BLB 9.9 % above C_BL at tt (64.96 against 71.39 fF).
   Each cell put about the same capacitance on both bitlines. The excess of about 5 fF came from the
   periphery, mostly the write driver, where the WDEN track ran two slots from BLB and the gate stubs on
   BLB were long, and the balance device had been sized on the schematic. Strips and gate stubs now run
   past both bitlines, the slots beside the two bitlines match, a VSS track sits beside BLB in the cell,
   and the balance device went from 13.4 to 6.7 um on the extracted column, which gives 0.39 % or less at
   all five corners (``column_balance``, one corner a run).

Offset followed the last value read
   The SR latch loaded the two StrongARM outputs unequally, depending on the state it held, and the offset
   stayed beyond -40 mV at tt. An inverter of equal size on each latch output now isolates the SR latch.

Offset sigma of 17.7 mV
   With a 4.0/0.5 input pair and a 4.0/0.13 tail the pair ran at a high overdrive, so the mismatch of the
   1.0/0.13 latch NMOS reached the bitlines almost unattenuated. An 8.0/0.25 pair, a 1.0/0.13 tail and
   2.0/0.4 latch NMOS gave 6.9 mV at tt.

Latch mismatch reached the bitlines undivided at ff_hot
   With the control driver's SAE and ISO order the offset sigma was 15.9 mV at ff_hot and 10.6 mV at
   fs_hot. The inner nodes of the StrongARM fell to about 0.1 V within 100 ps of SAE while the outputs
   had split by only 16 mV, so the pair was in deep triode and the latch devices decided (latch PMOS
   9.4 mV and latch NMOS 6.8 mV of the total, one group of devices with mismatch at a time). Latch
   NMOS of 5.0/0.3 and latch PMOS of 4.0/0.2 give 9.4 mV at ff_hot. The tail went from 1.0 to 1.4 um
   to win back the 45 ps that the larger latch cost at ss_cold. The common-mode kickback of the tail,
   which pulls the inputs down by about 0.5 V, is not fixed and keeps the gain before the latch low.

Long latch PMOS gave a false offset
   With 1.0/0.4 latch PMOS both outputs hung near 0.5 V for hundreds of picoseconds, both SR inputs fell,
   and the latch read that as a 0 (5.5 mV of systematic offset). The latch PMOS are 1.5/0.13.

Read data changed the bitline load
   The first write driver gated its pull-downs from D alone, so during reads one bitline saw the floating
   footer node through an on NMOS. The pull-down gates are now WDEN and D, and WDEN and not D, from NOR
   gates, and both are low while WDEN is low.

Nominal offset of -8 to -11 mV in the drawn sense amplifier
   The first drawing of the sense amplifier gave a nominal offset of -8.15 mV at tt and -10.94 mV at ff_hot
   on the extracted column (30 samples at ff_hot: mean -10.35 mV, sigma 5.50 mV). OUT_P carried 0.70 fF
   more wire than OUT_N, mostly because the end fingers of the ABBA rows sat next to the SAE gates of the
   resets and the tail. Mirroring the two outputs' capacitances in the extracted netlist took the tt offset
   to -1.5 mV. The dummies at the row ends now carry Metal3 stubs tied to their supply, every strip near a
   pair net runs past both of its tracks, and the shield tracks beside the latch outputs gave way to empty
   slots. The two outputs now differ by 0.1 fF, and the nominal offset is +0.31 to +0.57 mV at the five
   corners (``sense_offset_nominal``).

Sense decision slowed by the drawn wire
   With the drawn column, SAE to DOUT took 1329 ps at ss_cold, against 548 ps on the schematic,
   because the output inverters and the SR latch's drivers saw 4 to 18 fF of wire. Output stages twice as
   wide and a shorter stack gave 1055 ps. The extracted column still reads 0.73 ns slower than the
   schematic one at ss_cold (access 2.73 against 2.00 ns), which leaves access_time met and the stretch
   row missed.

Hysteresis without the inner-node resets
   With the resets of the StrongARM's inner nodes removed for energy, the output that had fallen also charged
   its inner node through the latch, and was still 150 mV low 1.4 ns after SAE fell, so the next read repeated
   the last decision. A 0.4 um equaliser between the latch outputs fixed it.

The first NAND output latch was slow
   The NAND SR latch on the latch outputs, which replaced the output inverters and the NOR latch, first took
   1071 ps from SAE to DOUT on a read of 1 at ss_cold: Q's rise fought its nmos stack, and its pmos turned on
   late. Weak feedback devices, wide devices on the read-of-1 path and a 0.7 um tail brought it under 0.9 ns.

The tied-gate fault stopped being caught
   Pinning VDD to a fixed slot of the redrawn sense amplifier made the planted tied_input_gate drawing short
   VDD to TAIL. LVS then failed, the nets lost their names and column_rw's .ic line stopped the run, so the
   fault was not caught. The slots beside VDD are kept clear instead, which leaves the
   verified geometry unchanged.

Decoder and drivers
-------------------

CLK to WL of 0.80 ns at ss_cold
   The replica NAND's 1.0 um PMOS took 157 ps to pull up its 28 fF, and the extra inverter took 160 ps into
   60 fF of NOR inputs. The predecoder NANDs and their replica copies went to N 2.0 and P 3.0, the address
   buffers to 2/4, the extra inverter to N 6.0 and the wordline driver's output PMOS to 7.2 um, which gives
   0.554 ns.

Reads with falling address bits were slower
   The selected line's series NMOS pull-down finished close to the WLEN_B fall, and the replica copies only
   the pull-up edge. Widening the NAND NMOS from 1.5 to 2.0 um brought every read within 8 ps.

ISO came 335 ps after SAE at ss_cold
   The SAE line took 160 ps from 20 to 80 %, and the NAND that gates ISO needs SAE well above half. The SAE
   driver went to P 14 um behind a 2/3 input inverter, which gives ISO_B 176 ps and ISO 241 ps after SAE.

Sequencer
---------

A reset in a read pulsed WLEN
   The Verilator bench around the model counted one access out of sequence after RST_N fell during SAE: the
   reset cleared the sense latch, which held WLEN low, a moment before the phase register fell, so WLEN
   rose with the precharge already on. RST_N now gates WLEN itself.

Capture registers unknown after a power-up reset
   The capture registers are clocked through a clock gate, so they reset only on an RST_N edge. Icarus left
   20 outputs unknown when RST_N started low. Both clock gates are open while RST_N is low.

d_cosim added 1 ns to every sequencer output
   Without a ``delay`` parameter the d_cosim model delays its outputs by 1 ns, which would have added a
   nanosecond to the access time. The macro benches set it to 1 ps and give the bridges 50 ps edges and delays.

Read power over the limit with the sequencer counted
   With the sequencer's synthesized gates simulated as transistors and the extracted column, macro_pattern
   read 752.1 uW at tt against 500 uW in the CI run of commit 63fb6c7. Energy a read: sense amplifiers
   2899 fJ, sequencer 1868 fJ, control lines 1751 fJ, decoder and wordlines 441 fJ, bitlines 563 fJ. Two
   attempts did not close it. Ending the wordline with the sense edge took its fall to 74 ps after SAE at
   tt, and loading DIN_Q on writes only left 6 flip-flops and 2 latches on the 400 MHz clock. A shorter
   sense amplifier drawing took its energy from 210 to 205 fJ a column in the offset bench at tt, because
   most of it flows while the latch decides. The third attempt worked on every block at once, as the next
   four entries describe.

Run gate and flip-flops on the 400 MHz clock
   The run clock gate was open through every read, so its latch and the six registers behind it toggled at
   400 MHz for nothing (215 fJ a read in the gate alone). The phase counter now runs on CLK, every other
   element is clocked only at the edges where it can change, and the latches' windows take CLK through a
   plain o21ai input, because the kit's cells with an inverted input toggled an inner inverter on every edge
   (108 fJ a read). The sequencer took 1031 fJ a read in macro_pattern at tt, against 1868 fJ. Idle with the
   clock running rose from 6.3 to 21.7 uW, because the phase counter no longer stops.

A faster WLEN lengthened the wordline pulse
   With WLEN as a plain gate of the phase, the wordline opened 0.1 ns earlier, the low bitline discharged
   further (583 to 629 fJ a read on the bitlines against 546) and ADDR_Q led WLEN by only 2 ps. An
   instantiated kit delay cell on WLEN's rising path restores the pulse and gives ADDR_Q a lead of 0.14 ns
   at tt. A kept inverter pair did not serve, because Yosys merged the double inversion.

Control drivers sized for loads they no longer had
   The line drivers were sized before the column was drawn and for the first cut's precharge. Sized for the
   measured line loads, with the precharge devices at 0.4 um, a 3.0/1.0 um WLEN driver whose weak pull-up
   opens the wordline later, and lighter address buffers, the control lines took 1079 fJ a read against
   1797 fJ and the bitlines 405 fJ against 546 fJ on the short power deck at tt. The split at ss_cold fell
   from 218.8 to about 120 mV and the access time rose from 2.588 to about 2.8 ns, both still met.

Sense amplifier energy in its output stages and inner nodes
   Split by device group in the extracted netlist, a decision cost 166 fC at tt, of which the recharge of
   DI_P and DI_N was 64.5 fC. With every internal wire deleted the energy was still 123.5 fJ, so the
   drawing alone could not reach 100 fJ. A NOR latch driven straight from the output inverters replaced the
   set and reset drivers, the tail went from 1.4 to 0.6 um and the latch to 3.0/0.3 and 2.0/0.2, and SAE now
   crosses the leaf as one line (8.95 fF a column against 16.9 fF). The offset bench reads 149.9 fJ a
   decision at tt against 204.5 fJ, with sigma 6.84 mV at ff_hot. A smaller latch (2.2/0.3, 1.5/0.2) saved
   6 fJ more but put the mean plus 3 sigma at 25.96 mV, too close to 30 mV.

NOR latch offset from the SAE reset gate
   The first NOR latch drawings read 2.5 to 4.3 mV nominal offset at tt whatever the stored state, because
   the SAE reset gate beside the upper output inverter coupled 0.17 fF more to that side. Swapping the two
   inverters flipped the sign. The resets now sit above the PMOS latch, which gives 0.99 mV.

A 0.45 um tail left the latch undecided
   With the tail at 0.45 um the latch had not decided by 2.7 ns near zero split at ss_cold, which voids the
   offset run. The tail is 0.6 um.

Transmission gate against the isolation line's energy
   Without the isolation NMOS and its ISO_B line the macro read 468 uW on the short power deck at tt, but
   the specification asks for a transmission-gate pair. Narrow 0.3 um NMOS halves on a light two-stage
   ISO_B branch cost 295 fJ a read on the control supply (499.9 uW on the same deck). Driving ISO_B by one
   inverter from the ISO line saved 22 fJ there but let the NMOS conduct longer into the decision, so the
   sense amplifiers took 39 fJ more and the access time at ss_cold rose from 2.707 to 2.804 ns (501.6 uW),
   and it was not kept. A per-column inverter for the NMOS gates, tried before, cost 35 uW more.

The wordline window shut with the routed sequencer
   With the routed gates as transistors in macro_access in place of d_cosim, CLK to the wordline at ss_cold
   came 0.59 ns later and CLK fall to SAE only 0.41 ns later, so the wordline was open 0.19 ns before SAE
   against 0.38 ns, and the split fell to 39.8 mV against the 60 mV row. The WLEN driver's pull-up went from
   1.0 to 1.5 um, which gives 81.2 mV and an access of 3.20 ns at ss_cold. A 2.0 um pull-up gave 102.0 mV
   for 104 fJ more a read on the bitlines at tt.

Clock latency of the routed sequencer
   The clock tree builder balanced the latch windows against the registers with 16 delay buffers, 1.1 to
   1.4 ns of latency at the slow corner, and setup missed by 1.25 ns. The tree is built without insertion
   delay and on the write-data clock only, which leaves the phase registers and gates on CLK itself. The
   resizer also removed the WLEN delay cell as a buffer until it was marked dont_touch.

Read power with the routed netlist
   The routed netlist took 43 fJ a read more than the synthesized one, a first move of the write-data gate
   onto CLK 48 fJ more, and the stronger WLEN pull-up 71 fJ more on the bitlines (short power deck at tt,
   510.3 and then 519.1 uW). The write-data gate went back behind the capture gate, with DIN_Q allowed half
   the access because the write driver takes it until 2R, and the sense amplifier's four reset PMOS went
   from 0.5 to 0.3 um, which gives 507.9 uW on the short deck.

Read power above its limit when the address steps far
   The sign-off bench reads the words in order, so an access steps 1.7 address bits on average, and it
   reads 497.3 uW at tt. The power record of make sweeps (commit 1746e1b) reads addresses 0, 15, 5, 10, 3
   and 12, two to four bits a step, and reads 507.9 uW at 1.2 V and 25 C: the decoder, the sequencer
   and the control lines draw 136 fJ a read more. The row is now judged on macro_power, whose reads step
   three or four address bits and change every DOUT (Design review findings, E2).

A runt WDEN at the falling edge
   A first cut of the one-clock sequencer released its write pulse from a latch opened by PRE_N going low.
   That latch went high while the write gate's output was still falling, so WDEN could pulse for an
   instant at F. The Verilator bench caught it at zero delay, and it is a race in the gates as well. No such
   latch is left: RST_N enters the enable of a wordline gate, which holds it through CLK high.

Writes that never landed in the model
   PRE_N and WLEN fall in the same time step at F, and the model judged the precharge by PRE_N's level at
   that moment, so every write was void. The model now judges it by the time PRE_N last fell.

DIN_Q 0.45 ns late behind two gates and a clock tree
   With one data gate driving 16 flip-flops, the flow built a two-level clock tree, and DIN_Q arrived about
   1.45 ns after R at the slow Liberty corner. DIN is split across two data gates of 8 loads each, so no tree
   is built, and DIN_Q is given 1.5 ns; the write driver reaches the cells only once the wordline opens.

Hold repair of 17 delay cells on DIN
   The registers are clocked about 0.8 ns after R at the slow corner, so a 0.8 ns hold window made the
   flow add 17 delay cells. The input window is 1.2 ns after R, stated in the datasheet, and no repair cell
   remains.

Address flip-flops and a delay cell behind WLEN
   The plan took ADDR_Q and DIN_Q from latches open while CLK is low in a request, so that they settle
   before R. No gate of that window can be timed by the flow (CLK or CEN breaks the gating check), and a
   latch gated by PRE_N reopens at F about 0.5 ns before a write's wordline has closed, so the next DIN could
   reach the word being written. The first one-clock sequencer took them in flip-flops at the access's own
   edge, and WLEN rose through a second gate, a kit delay cell and an AND3, about 1.05 ns after CLK at the
   slow Liberty corner. That was most of the 1.55 ns from CLK to the wordline at ss_cold, and the access was
   3.116 ns there (macro_access, sign-off run of commit 95314b3) against the 2.5 ns stretch row.

Address latches that reopen after the write has ended
   ADDR_Q and MARGIN_Q now come from kit latches whose gate is the master gate's output ORed with its copy
   through two kit delay cells, so they shut at R and reopen about 0.74 ns after WLEN has fallen at the
   slow Liberty corner (addr_q_reopen_ns), after the write's end. WLEN is CLK ANDed with an enable latch and
   RST_N, one gate from CLK, with no delay cell. The access at ss_cold went to 2.473 ns. With the latches on
   the master gate in place of a gate of their own the access was 2.587 ns, and latches clocked from CLK
   itself drew 23.5 uW in the idle sequencer, about a microwatt a cell, so they run from the master gate and
   stay open between accesses. DIN_Q stays in flip-flops, which a write needs only once the wordline opens.

The address cleared before WLEN fell
   With WLEN behind the enable latch, the address latches' reset arc beat the AND: ADDR_Q cleared 0.215 ns
   (AND2) and then 0.123 ns (AND3) before WLEN fell in a reset at the fast corner, which opens row 0 for a
   moment. The latches now clear on RST_N or WLEN, which holds ADDR_Q until WLEN has fallen (reset_lead_ns
   0.122 ns).

Flow steps that the latches upset
   The delay cells and the OR on the master gate gave its net four sinks, and the tree builder stopped on the
   delay cell it may not touch (ODB-0370); it is now pointed at the one-sink net between the delay cells.
   The timing tool then took the latches' closing edge a delay late through the delayed input of the OR,
   and reported no minimum path to ADDR_Q; that arc is disabled, the reopening is timed on its own, and the
   report sessions give ADDR_Q a minimum output delay. Marking the cells on RST_N untouchable stopped the
   resizer buffering RST_N (RSZ-3006), so they are left free, and their names survive routing.

The cosim library could not take the reopening delay
   vlnggen builds the cosim library without --timing, so the RTL's 1 ns reopening delay failed to build. Under
   untimed Verilator the RTL takes the address at the access's edge, which the routed latches also hold
   from before R.

Replica and control driver
--------------------------

A slow wordline behind the light WLEN pull-up
   The wordline rose 1.14 ns after the inputs at ss_cold (bench read_path) against the plan's 0.8 ns. The
   WLEN line's 1.5 um pull-up, kept from the phase clock to hold the decoder's replica behind the address
   lines, took 0.28 ns. The address now settles before the rows are enabled, so the pull-up went to 10 um,
   and the enable NAND and the enable half of each wordline driver's stack were widened: 0.84 ns.

A margin tap that switched the wrong cells
   The first margin tap switched 2 of 6 replica cells off instead of leaving 2 on, so the margin split was
   only 1.25 times the default. Leaving 3 of 8 cells on gives 1.77 times.

Trip overshoot spread the oxide skews
   With 10 replica cells the replica bitline fell at about 4 V/ns, and was at 0.2 to 0.5 V by the time the
   trip inverter's output crossed mid-supply. The overshoot and the trip-to-SAE delay follow the sg13_lv
   corner, so the split with sg13_lv fast and sg13_hv slow was 110 mV against 180 mV the other way at
   fs_hot. Eight cells and a 4 um trip pmos raised the low side to 119 mV, and the spread remains.

A thick-oxide trip inverter
   An sg13_hv trip pmos was tried, to make the trip follow the thick-oxide pass gate. It tripped far too late
   (305 mV of split at ss_cold) and was taken out.

The read's wordline ended 0.38 ns after the trip
   At tt the wordline fell 0.38 ns after the trip, because the enable NAND's 1.4 um pmos drove the widened
   line driver, and a read of 1 took its bitline down to 374 mV. Wider devices there raised the low bitline
   to 515 mV and cut the column's bitline energy from 44 to 38 fJ a read.

The replica's load drifts with the passives corner
   The kit's cparasitic follows the corner's capacitance setting, while the extracted column's capacitors do
   not, so the replica bitline's load is 7.4 % heavier than the column's at ss_cold and 7.2 % lighter at
   ff_hot (bench replica_load). It is set equal at tt. The replica column is to be drawn beside the column,
   which removes the difference.

A half-size decoder made the wordline late
   Shrinking the predecoders, the address complements and their WLEN replica path to half size cut the
   decoder's energy at tt by 117 fJ a read (macro_power), but the wordline rose 104 ps later and the read
   path took 107 ps longer at ss_cold, because the replica path shrinks with the address path it copies.
   At 0.7 times the size, with three more replica cells, the read path is 15 ps faster than before, and
   macro_power reads 469.8 against 486.8 uW at tt.

Fourteen replica cells lost the split at the oxide skew
   The trip inverter is sg13_lv, so with sg13_lv fast and sg13_hv slow it trips early. With 14 replica cells the
   split at SAE fell to 97.2 mV at fs_hot (read_path_skew). Eleven cells gave 105.4 mV there, and ten, with
   the replica's wire reset for the redrawn column, give 107.0 mV.

The replica's load left its row after the column was redrawn
   The redrawn sense amplifier took the drawn column's C_BL from about 60.9 to 58.5 fF at ss_cold, while the
   replica stayed set to the old column, so replica_load read 11.9 % at ss_cold against 10 % (sign-off run of
   commit 95314b3). The replica's wire went from 44.9 to 42.0 fF, just under C_BL at tt, and the load reads
   -0.4, 6.5 and -7.1 % at tt, ss_cold and ff_hot. The planted fault's patch, written for eight replica cells,
   no longer applied after the count changed, and was typed again for ten.

Node A tied low moved the split too little to be caught
   The split at SAE has a large fixed part, the trip-to-SAE delay times the cell's discharge rate, about
   100 mV at ss_cold. Replica cells with node A tied low (a planted fault) moved the split at ss_cold from
   177 to 145 mV, which the 100 mV row cannot see. The row replica_current, the replica cell's current
   against a real cell's at 1.05 at most, catches it at all five corners (1.49 to 1.57).

Benches
-------

macro_access at three times its CPU line
   The first macro_access ran 14 accesses and took 10 CPU minutes a corner against the plan's 3. Ten
   accesses still give every address step in reads and in writes, each write flipping its word, and
   took 5.65 CPU minutes at tt (CI run of commit ecef713). The rest came from the solver: ngspice lowers
   trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and the d_cosim sequencer is
   one. ``set xtrtol=7`` keeps the analog default and took a third off. The deck of commit ecef713 run by
   hand at tt with trtol 1 and then 7 took 332 and 223 CPU seconds, gave access_ns 1.837 and 1.857 ns,
   and split_mv 529.5 and 522.6 mV. A tran step of 200 ps in place of 50 ps gained only 5 % and was not
   taken. The same option brought macro_pattern at tt
   to 10.1 CPU minutes, run alone (read_power 343.6 against 342.3 uW, no bit errors).

Initial conditions lost in the extracted column
   The macro decks set each cell's start on schematic node names (``xmacro.xcol0.xcell0.a``). The extracted
   column is flat, so the node is ``xcell0_a`` and ngspice stopped on the ``.ic`` line in every run. The
   generator writes the extracted names.

Every read counted wrong with the sequencer as gates
   The bit check sampled SAE 2.0 ns after the opening edge. The synthesized sequencer delays SAE by about
   0.6 ns, so the sample caught its rising edge at 0.41 V and all 256 reads failed at tt. The check takes
   SAE's peak over the access.

A planted fault that no longer applied
   The cell fault ``short_pass_gate`` drew PG_B at minimum length, which the cell rebalance for leakage made
   the design itself, so its patch no longer applied. It was replaced by ``one_finger_pull_down``, PD_B with
   one of its two fingers, which takes ``read_snm_1_lvfast`` at fs_hot to 24.6 mV against 50 mV.

An access plot that no sweep could feed
   tools/plots.py took the read power from the access record, which holds none; make sweeps writes it to
   the power record. The plot's test used a made-up record with both in one file, so it passed. The plot
   now reads both records, and its tests give it each.

macro_pattern_skew stopped on the routed sequencer
   The bench runs by hand only, so nothing ran it after the macro benches took the routed sequencer. Its
   cell list held the kit's two buffers and no other kit cell, so ngspice stopped on the first gate that
   the flow had chosen (unknown subckt). Its deck's include of the schematic column also stayed in beside
   the extracted one. tools/oxide_skew.py now includes the kit's standard-cell netlist when asked
   (--kit-cells) and leaves out an include whose cells the sign-off netlist already holds, as the sign-off
   tool does for a deck bench. Run by hand after the change, cell_write_skew at sf_cold gave the figures of the CI
   run of commit e35e099, and snm_skew at fs_hot without mismatch those of Crossings (Cell and column) at
   the same supply and temperature.

Macro decks held to a 50 ps step while idle
   ngspice caps its step at the print step, so the decks of ``.tran 50p`` spent most of their points where
   nothing switched: macro_idle took 8.4 CPU minutes at tt for 375 ns, mostly idle, and macro_power about 27.
   The idle, pattern and power decks now step up to 0.5, 0.2 and 0.2 ns, which took macro_idle to 2.5
   minutes (1.619 against 1.598 uW running, 36.03 against 36.04 nA stopped) and macro_power to 14.9
   minutes (533.6 against 534.4 uW), both at tt on the same netlists. The access decks keep 50 ps for the
   split and the access time.

The benches' inputs inside the hold window
   The first one-clock benches changed the next access's inputs 0.5 ns after R. The routed sequencer's flip-
   flops need WE for 0.73 ns and DIN for 0.85 ns after R at the slow corner, and the flow is constrained at
   1.2 ns, which the datasheet states. The benches now change every input exactly 1.0 ns before the edge
   that samples it, or exactly 1.2 ns after the edge before it, in turn.

A planted logic fault without its counter
   phase_count_binary patched the four-phase counter, which the one-clock sequencer does not have. The logic
   fault is now write_enable_captured, WDEN's gate enabled from a WE captured at R, so every write acts one
   access late; the Verilator bench counts 1026 failed checks with it.

A weak cell stopped the model bench instead of failing its row
   With the planted long pass gate, the replica, which has devices of its own, does not weaken with the
   cell, so a read of 0 reaches SAE with 24.6 mV at ss_cold and the latch decides it wrong. The model bench
   stopped on the missing DOUT edge, read_current_0 had no value, and the fault counted as not caught (sign-off
   run of commit 95314b3). The bench now fits the read current from the bitline's slope of such a read too,
   takes the sense and output delays only from the right reads, and counts the bits read wrong under the row
   model_reads; with any wrong bit it gives no access time.
