Design review findings
======================

The plan of the macro was reviewed before design work started. Each finding below was worked through a
concrete case, and the plan was changed before any block was sized. Findings R1 to R9 come from that
review. S1 to S3 come from a second reading of the plan, which simulated nothing, and each was then run on
the blocks at the shortest bench that shows it. The last column names the bench, row
or test of this project that now covers the finding. A finding whose covering run is not built yet says so,
and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An 800 MHz phase clock with about 25 flip-flops clocked every phase costs 500 to 660 uW in the
       sequencer alone, and d_cosim draws no supply current, so ``read_power`` would never see it.
     - high
     - 400 MHz phase clock with half-period events from latches open only in the low halves where they
       can change, the address captured once per access through a clock gate and the write data on writes
       only. Only the two phase flip-flops and the capture gate see every CLK edge, so no run clock gate
       stops them while CEN is high (the idle macro draws 5.2 uW at tt with the clock running, sweeps).
       Revision 2 replaced the phase clock by one access a CLK period (E1 to E5).
     - ``read_power`` (macro_power at tt) runs the sequencer's gates as transistors on a supply of their
       own and prints their energy a read.
   * - R2
     - Reading a stored 1 at fs_hot with PD_B 2.0/0.45 lifts node B to about 0.18 V against a trip
       point near 0.35 V, so the stored-1 lobe falls under 50 mV at mean minus 3 sigma.
     - high
     - PD_B 4.0/0.45, PD_A 0.40/0.30, PU_A 0.60/0.40. Writes of 1 rechecked after the change.
     - ``read_snm_1`` (snm, 30 samples at five corners). Writes of both values over the opposite value in
       ``full_pattern`` and ``macro_access`` at every corner.
   * - R3
     - With ISO opened before SAE the StrongARM gates float, and charge sharing as the tail turns on leaves
       the pair only 0.2 to 0.35 of the split.
     - high
     - SAE rises while the isolation pair conducts and ISO opens one buffer delay later. C_BL and C_BLB
       balanced within 2 %. Offset budgeted at the bitlines.
     - ``sense_offset_sigma`` (sense path with the control driver's order and balanced loads, five
       corners), ``bitline_split`` and ``bitline_balance`` (column_balance on the extracted column, five
       corners), which the planted layout fault ``near_bitline_shield`` makes fail.
   * - R4
     - ADDR_Q and WLEN switch on one edge and the complement predecode lines lag by one inverter, so on a
       step from word 0 to word 15 every row NOR rises for a moment.
     - medium
     - WLEN reaches the row NOR through a replica of the predecoder path plus one inverter.
     - ``macro_access``: address steps 0 to 15, 15 to 0, 5 to 10 and 10 to 5 in reads and writes, with the
       peak of every unselected wordline printed.
   * - R5
     - Capture registers that load only on phase 0 stay unknown after RST_N. Verilator starts them at 0 and
       hides it.
     - medium
     - RST_N clears every register, and each output's value after reset is stated.
     - ``macro_access`` starts with a read of word 15 after reset. ``sequencer_reset`` (the Icarus reset
       test: RST_N held from power-up with no RST_N edge, and asserted in a read and in a write) counts every
       output bit that is unknown after reset.
   * - R6
     - The first CPU estimate of CI came to 266 CPU minutes against 240.
     - medium
     - Planted faults aim at short rows, the offset is found by bisection in one run a sample, and the
       plan carries a CPU table that counts faults.
     - The CPU time of each bench is recorded in the README from a whole sign-off run on 8 cores.
   * - R7
     - C_BL was taken as 20 fF and the sense window from WL at 50 %, so the 3.8 uA read current gave about
       90 mV, not the 150 mV target.
     - medium
     - C_BL 30 fF, window 0.6 ns, stored-0 read current target 8 uA at ss_cold, split target 160 mV.
     - ``bitline_split`` (macro_access at ss_cold, 1.14 V), and ``make size`` for the read current.
   * - R8
     - The SAE path was budgeted as 0.35 ns including the decision, which leaves the latch under 75 ps.
     - low
     - Separate budgets for the bridge and buffer chain (0.30 ns) and the decision (0.25 ns).
     - ``access_time`` and ``access_time_stretch`` (macro_access).
   * - R9
     - The power budget assumed 0.3 V of bitline swing, while at tt a bitline open for 1.25 ns swings
       about 0.9 V.
     - low
     - WLEN falls at SAE, and the budget counts swings up to 0.9 V on 30 fF.
     - ``read_power``.
   * - S1
     - macro_pattern started from reset, which does not set the cells. The cell favours 0 at power-up, so
       the 87 % of bits written to 0 would already hold 0, and a pass gate too weak to overwrite a 1 with a
       0 at sf_cold would never show as a bit error.
     - high
     - Every cell starts at the complement of its data by initial conditions, at every corner, so every
       write of macro_pattern flips its cell at no extra simulated time. macro_access writes both values
       over the opposite value in every column.
     - ``full_pattern`` and ``macro_typical`` (macro_pattern), ``macro_access``, and ``cell_write_0`` and
       ``cell_write_1`` at every corner.
   * - S2
     - The corners move sg13_lv and sg13_hv together, but the two oxides vary apart. With sg13_lv at ff
       and sg13_hv at ss, 1.14 V and 85 C, the stored-1 read SNM of the first-cut cell was 17.8 mV
       nominal and -10 mV at mean minus 3 sigma (snm bench with the oxide corners set apart, 30 samples).
     - high
     - The cell was resized (PD_A 0.20/0.13, PU_A 0.90/0.40, PD_B 2.5/0.45, PU_B 0.15/0.20, PG_B
       0.20/0.50), which gives 95 mV at mean minus 3 sigma there. The whole macro with the oxides apart
       (``macro_pattern_skew`` at sf_cold and fs_hot, each with sg13_lv ff and sg13_hv ss and the other way
       round, every write flipping its cell) read back all 256 bits in all four runs at commit 4cd0de9.
       It runs only by hand for its CPU time (pending ``macro_pattern_oxide_skew``).
     - ``read_snm_0_lvfast``, ``read_snm_1_lvfast``, ``read_snm_0_lvslow``, ``read_snm_1_lvslow`` and the
       ``cell_write_*_skew_*`` rows, at 1.14 V and both ends of the temperature range. The planted fault
       ``one_finger_pull_down`` (PD_B with one of its two fingers) fails ``read_snm_1_lvfast``.
   * - S3
     - In the routed sequencer ADDR_Q leaves from registers behind an extra clock gate, so it may lag
       WLEN. d_cosim gives both outputs at once, so no bench sees the skew. With 150 ps of lag a write
       could pulse the previous row's wordline.
     - medium
     - The replica delay tolerates about 180 ps of ADDR_Q lag at ss_cold before an unselected wordline
       rises above 0.3 V (sequencer_cosim with ADDR_Q delayed in a copy of the deck). The flow must
       constrain ADDR_Q to leave no later than WLEN, and macro_access must then take the routed output
       delays. An instantiated kit delay cell on WLEN's rising path gave ADDR_Q a lead of about 0.14 ns
       at tt in the synthesized gates. In revision 2 ADDR_Q comes from latches that shut at R, so it
       settles before WLEN rises (F2).
     - ``flow_addr_q_lead`` (bench flow: the earliest WLEN rise less the latest ADDR_Q change of the routed
       sequencer, worse of the slow and fast Liberty corners). macro_access runs the routed sequencer as
       gates, so ``access_time`` and ``bitline_split`` see its delays.

Review of the first cut
-----------------------

The landed first cut (commit e231268) was read with its netlists and the waveforms of its CI run. Each
finding below was shown by a simulation of the first cut at the corner named, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``read_power`` read 343.6 uW at tt because d_cosim draws no supply current. The sequencer clocked
       13 registers at 400 MHz and loaded 22 capture registers on every access, about 210 uW more by the
       kit's typical Liberty, so about 554 uW against 500 uW.
     - high
     - The sequencer is synthesized to the kit's cells (``make gates``) and runs as transistors in
       macro_pattern on a supply of its own. DIN_Q loads on writes only, through a clock gate of its own,
       and two flip-flops run on the 400 MHz clock. Budget 425 uW at tt. Three attempts were needed
       (Design failures, Sequencer), and the row reads 497.3 uW at tt with the routed sequencer.
     - ``read_power`` (macro_power at tt), which prints the energy a read of the array, the
       bitlines, the sense amplifiers, the control lines, the decoder and wordlines, and the sequencer.
   * - D2
     - The wordline fell about 0.9 ns after SAE at tt, so every read discharged the low bitline to about
       0.05 V and the high bitline lost 0.27 V of kickback at SAE.
     - high
     - WLEN ends with the sense edge and is gated at the wordline driver's last stage, while the address
       path and its replica still set the rising edge.
     - ``macro_access`` prints the delay from SAE to the wordline's fall and the low bitline's minimum,
       ``read_power``.
   * - D3
     - The offset bisection spanned plus and minus 40 mV, so a sample beyond it printed about 39.7 mV, and
       with XMN_INN's gate tied to VDD ``sense_offset_sigma`` read met at 0.44 mV.
     - high
     - The search spans plus and minus 200 mV to 0.2 mV, and a run whose interval keeps a bound, or whose
       latch decides nothing, prints an error line and is void. Rows on the mean plus and minus 3 sigma.
     - ``sense_offset_high``, ``sense_offset_low`` and ``sense_offset_nominal``. The planted fault
       ``tied_input_gate`` (the gate tied in the schematic and the drawing) fails ``column_rw`` on the
       drawn column, and in ``sense_offset`` the same slip voids every run with the search's error line.
   * - D4
     - ``sense_offset_sigma`` read 9.44 mV at ff_hot against 10 mV on the schematic, with no room for the
       drawn pair's asymmetry.
     - medium
     - The input pair was widened, so that its gain divides the latch mismatch further, and the offset is
       judged on the extracted column.
     - ``sense_offset_sigma`` on the extracted column, at five corners.
   * - D5
     - Against a plain minimum-size sg13_lv 6T cell the zeros87 cut was 52 % at ff_hot, because a stored 1
       leaked through the long PG_B, whose threshold falls as its length grows.
     - medium
     - PG_B 0.20/0.13, PD_B 5.0/0.45 in two fingers, PU_B 0.15/0.30, after three recorded attempts (Design
       failures, Bit cell). The plain cell is a reference subcircuit beside the specification's, never
       placed in the macro.
     - ``leakage_cut_plain_6t`` (leakage at ff_hot, at least 75 %), with the snm, oxide-skew and write rows.

Review of the landed macro (phase clock)
----------------------------------------

The macro of commit 902fbcf was read with its recorded figures, and E1 and E2 were run on it. Revision 2 of
the plan (one access clock and a self-timed read) answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - SAE was launched by the CLK fall and the wordline by the CLK rise, so the read window was the CLK
       high time. At ss_cold with CLK high 45 % of the period the split at SAE was 43.1 mV against 60 mV.
     - high
     - SAE fires when the replica bitline (brv_replica) crosses its trip point, and the wordline ends at
       the same trip. The CLK fall only resets. The datasheet states CLK high from 40 % to 60 %.
     - ``macro_access`` runs with CLK high 40 % at every corner: ``bitline_split``,
       ``split_every_corner`` (100 mV) and ``access_bit_errors``. ``macro_pattern`` runs with CLK high
       60 %, the shortest precharge.
   * - E2
     - ``read_power`` held only on in-order reads of mostly-zero data. Checkerboard words read with far
       address steps drew 559.4 uW at tt.
     - high
     - The row is judged on macro_power, checkerboard words each read stepping three or four address
       bits so that every DOUT changes. Budget 450 uW.
     - ``read_power`` and ``read_power_budget`` (macro_power at tt), which print the energy a read of each
       supply.
   * - E3
     - The idle macro drew 0.26 uA at 25 C with CLK stopped, mostly the sequencer's decap cells, and
       23 uW with CLK running and CEN high.
     - medium
     - No decap cells in the routed sequencer, one master clock gate ahead of the others. The sleep mode is
       later work and stands in ``signoff/pending``.
     - ``idle_running`` (5 uW) and ``idle_stopped`` (40 nA), bench macro_idle at tt, which ``make sweeps``
       also runs over temperature and supply.
   * - E4
     - MARGIN fired SAE half a period later: 4.010 ns at tt, 1.14 V, and the drained bitline floated below
       ground.
     - medium
     - MARGIN selects a later replica tap, and the wordline ends at that trip as in the default read.
     - ``margin_bit_errors``, ``margin_access_time`` (4 ns) and ``margin_bitline_low`` (-20 mV), bench
       macro_access_margin at ss_cold and ff_hot.
   * - E5
     - CI took 38 to 40 minutes against the aim of 30.
     - low
     - One access a CLK period cuts the routed gates' events fourfold, and the short bitline swing shortens
       each read.
     - The CPU table in the README, from the closing CI run.

Review of revision 2
--------------------

Revision 2 of the plan was read with the landed netlists, and a replica cell and one sleeping column were
simulated. The plan was changed before the blocks were built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit's clock gate has no reset and its latch is shut while CLK is high. RST_N asserted 1 ns into
       a write of word 9 would clear ADDR_Q and DIN_Q while WLEN and WDEN stay high, so word 0 is
       overwritten. Enables from a captured WE would act one access late.
     - high
     - Gate enables are decoded from the CEN and WE pins, and WLEN, WDEN and SENSE_ARM are ANDed with
       RST_N behind the gates.
     - ``reset_in_write`` (macro_access: the reset of a write of word 9, then word 0 read back),
       ``sequencer_bench`` (resets at every position of the period), ``sequencer_reset``.
   * - F2
     - Flip-flops at R would change ADDR_Q 0.31 to 0.37 ns after R at the slow Liberty corner, behind WLEN.
     - medium
     - ADDR_Q and MARGIN_Q come from kit latches that shut at R and reopen a delay after F, once a write has
       ended, and WLEN is one AND gate from CLK. DIN_Q stays in flip-flops at a write's own edge, which the
       write driver needs only once the wordline opens (Design failures, Sequencer).
     - ``flow_addr_q_lead`` (the flow also prints the latches' reopening after the WLEN fall),
       ``wordline_peak`` and ``reset_in_write`` (macro_access).
   * - F3
     - Sleep headers sized for the wake alone droop in an access, and the write drivers and isolation pairs
       left on the always-on rail leak more than the cells.
     - medium
     - The sleep mode is later work.
     - Not built. It stands in ``signoff/pending``.
   * - F4
     - Revision 2 was first budgeted at 400 uW of read power. Recomputed from the landed energy split it
       reads about 465 uW on checkerboard reads, and four disabled clock gates draw about 37 uW with CEN
       high.
     - medium
     - Read power budget 450 uW with the cut named in the sense amplifiers, one master clock gate ahead of
       the others, idle budget 40 nA with CLK stopped.
     - ``read_power_budget``, ``idle_running``, ``idle_stopped``.
   * - F5
     - A replica cell with node A tied low leaves PD_A out of its path and draws 26.2 uA against the real
       cell's 19.2 uA at ss_cold, so the split at the trip falls to about 80 mV.
     - medium
     - Replica cells hold node B high with node A free, with k and the trip set by simulation at both oxide
       skews.
     - ``split_every_corner`` and the replica's own rows, and the planted fault that ties node A low.
