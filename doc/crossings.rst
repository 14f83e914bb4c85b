Crossings
=========

The sign-off corners move the transistors, the supply, the temperature and the passives together. The
specification's ranges also allow their crossings, so each block's shortest bench was run once, without
mismatch, at more corners (``benches/crossings.toml``, ``make crossings``). They run by hand, outside
CI, and no row is judged at them that the sign-off run does not also judge at its own corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 1.14 V
     - 85 C
     - bcs
   * - ss_hot_wcs
     - ss
     - 1.14 V
     - 85 C
     - wcs

Cell and column
---------------

Runs of ``signoff sim`` with ``--samples 0`` on the tree of commit d913fd1 (cell, drawn and extracted
column). The oxide-skew benches set sg13_lv and sg13_hv apart themselves, so at ff_hot_low and ss_hot_bcs,
which share the supply and temperature, they give the same figures.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - snm, stored 0 and 1 (mV)
     - 286.1, 222.3
     - 307.8, 314.0
     - 347.1, 247.7
   * - snm_skew, sg13_lv fast, stored 0 and 1 (mV)
     - 426.5, 132.5
     - 457.4, 221.6
     - 426.5, 132.5
   * - snm_skew, sg13_lv slow, stored 0 and 1 (mV)
     - 214.0, 343.1
     - 239.9, 423.5
     - 214.0, 343.1
   * - cell_write, write of 0 and of 1 (ps)
     - 334.7, 318.7
     - 195.2, 224.2
     - 490.1, 534.3
   * - cell_write_skew, sg13_lv fast (ps)
     - 444.3, 495.2
     - 257.1, 354.3
     - 444.3, 495.2
   * - cell_write_skew, sg13_lv slow (ps)
     - 365.1, 364.4
     - 210.6, 260.7
     - 365.1, 364.4
   * - leakage, cut against the specification's reference and a plain 6T cell (%)
     - 99.68, 86.71
     - 98.39, 59.84
     - 99.85, 62.98
   * - column_balance, extracted (%)
     - 0.38
     - 0.39
     - 0.21
   * - column_rw, bit errors of 4, extracted
     - 0
     - 0
     - 0
   * - column_rw, split reading 1 and 0 (mV)
     - 853, 396
     - 1072, 702
     - 651, 241

Every block worked at every crossing. The cut against a plain 6T cell falls below 75 % at ff_cold_wcs and
ss_hot_bcs, where the zeros87 pattern leaks 10.2 and 5.9 pA a bit against 214 pA at ff_hot_low. The row
``leakage_cut_plain_6t`` is judged at ff_hot, where the leakage is largest, so the lower cut at these two
corners is listed here and judged by no row.

Sense path
----------

``sense_offset`` without mismatch on the extracted column, at commit 63fb6c7.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - offset (mV)
     - 0.29
     - 0.42
     - 0.32
   * - SAE to DOUT (ps)
     - 691
     - 531
     - 1099
   * - sense amplifier energy a read (fJ)
     - 203.8
     - 240.0
     - 155.4

The latch decided at all three corners, and the offset stays within the plus and minus 6 mV of
``sense_offset_nominal``.

Decoder, drivers and sequencer
------------------------------

``macro_access`` on the extracted column with the sequencer's RTL by d_cosim, at commit 63fb6c7. The rows
fix the supply at 1.14 V, so ff_cold_wcs runs there too. Every read returned its data.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - access time (ns)
     - 2.154
     - 2.132
     - 2.614
   * - bitline split at SAE (mV)
     - 337.2
     - 461.5
     - 171.4
   * - wordline fall after SAE (ps)
     - 61.8
     - 62.0
     - 89.4
   * - low bitline's minimum (mV)
     - 103.7
     - 12.7
     - 495.4
   * - worst unselected wordline (mV)
     - 4.0
     - 4.1
     - 2.9

The access time at ss_hot_bcs misses the 2.5 ns stretch row, as at ss_cold. At ff_cold_wcs the cells
drain the low bitline almost to ground before SAE, which costs bitline energy but no margin.

After the read-power rework
---------------------------

The sense amplifier, the isolation pair, the precharge and the control drivers were resized and redrawn
for read power (Design failures, Sequencer), so the column's and the macro's benches ran again at the three
crossings, with ``--samples 0``, on the tree of commit d5449f6. In that tree macro_access still ran the
sequencer through d_cosim, the WLEN driver's pull-up was 1.0 um and the sense amplifier's resets 0.5 um. The
later changes (the routed sequencer as gates in macro_access, the 1.5 um pull-up and the 0.3 um resets) ran
at these crossings in the section that follows. The cell is unchanged, so its benches were not
run again, and the leakage bench gave the figures above.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - column_rw, split of the read of 1 and of 0 (mV)
     - 893.1, 450.1
     - 1069.8, 790.0
     - 736.3, 275.6
   * - column_balance, C_BL against C_BLB (%)
     - 0.90
     - 0.92
     - 0.70
   * - sense_offset, nominal offset (mV)
     - 0.61
     - 0.76
     - 0.74
   * - sense_offset, SAE to DOUT at a 100 mV split (ps)
     - 590
     - 454
     - 986
   * - macro_access at 1.14 V, access time (ns)
     - 2.199
     - 2.180
     - 2.741
   * - macro_access at 1.14 V, bitline split at SAE (mV)
     - 250.3
     - 333.5
     - 79.5

column_rw wrote and read its two cells at every crossing. macro_access sets its supply to 1.14 V at every
corner, so ff_cold_wcs ran it at 1.14 V.

On the final design
-------------------

The column's and the macro's benches ran once more at the three crossings, with ``--samples 0``, on the
tree of commit d86e15a: the routed sequencer as the kit's gates in macro_access, the 1.5 um WLEN pull-up
and the 0.3 um resets of the sense amplifier. The cell benches (snm, snm_skew, cell_write,
cell_write_skew and leakage) ran again as well and gave the figures of the first table. ``make crossings``
then stopped at the leakage bench's listed miss of ``leakage_cut_plain_6t``, so the four benches below were
run by the same ``signoff sim`` command one by one; the target now runs every bench and names those that
missed at the end.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ff_cold_wcs
     - ss_hot_bcs
   * - column_rw, split of the read of 1 and of 0 (mV)
     - 893.1, 450.2
     - 1069.6, 790.0
     - 737.0, 275.9
   * - column_balance, C_BL against C_BLB (%)
     - 0.90
     - 0.92
     - 0.70
   * - sense_offset, nominal offset (mV)
     - 0.61
     - 0.75
     - 0.87
   * - sense_offset, SAE to DOUT at a 100 mV split (ps)
     - 588
     - 452
     - 982
   * - macro_access at 1.14 V, access time (ns)
     - 2.415
     - 2.398
     - 3.196
   * - macro_access at 1.14 V, bitline split at SAE (mV)
     - 235.6
     - 314.3
     - 67.4
   * - macro_access at 1.14 V, low bitline's minimum (mV)
     - 230.7
     - 139.9
     - 689.7
   * - macro_access at 1.14 V, wordline fall after SAE (ps)
     - 170.5
     - 170.8
     - 259.1
   * - macro_access at 1.14 V, worst unselected wordline (mV)
     - 2.0
     - 1.7
     - 1.3

Every block worked at every crossing, and macro_access read back every bit (``bit_errors`` 0). The split at
ss_hot_bcs, 67.4 mV, is the smallest seen at any corner or crossing: it meets the 60 mV of
``bitline_split`` by 7.4 mV, against 81.2 mV at ss_cold in the sign-off run.
The access time there, 3.196 ns, misses the 2.5 ns stretch row as at ss_cold and meets the 4 ns row.

One access clock and the replica read
-------------------------------------

The read path bench (control driver, decoder, wordline drivers, brv_replica and the drawn column extracted,
with the other 15 columns as their loads) ran once at each crossing with ``--samples 0``, on the tree of
commit ff94b35, and the crossing ss_hot_wcs (slow transistors, 1.14 V, 85 C, the heaviest passives) was
added for the replica, whose bitline load is the kit's cparasitic while the column's extraction does not
follow the passives corner. Access is from the sequencer's outputs, which the bench raises 0.2 ns after its
clock edge, to DOUT; the macro benches add the routed sequencer's own delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SAE, read of 0
     - Read of 1
     - Margin read of 0
     - Lowest bitline
     - Access
     - Read errors
   * - ff_hot_low
     - 131.8 mV
     - 373.7 mV
     - 229.9 mV
     - 502.1 mV
     - 1.495 ns
     - 0
   * - ff_cold_wcs
     - 191.7 mV
     - 437.4 mV
     - 328.0 mV
     - 509.8 mV
     - 1.214 ns
     - 0
   * - ss_hot_bcs
     - 129.9 mV
     - 380.4 mV
     - 245.4 mV
     - 517.1 mV
     - 2.252 ns
     - 0
   * - ss_hot_wcs
     - 142.0 mV
     - 415.1 mV
     - 274.6 mV
     - 487.1 mV
     - 2.329 ns
     - 0

Every read came out right, and the split at SAE stays above 100 mV at every crossing, as the project's row
``split_every_corner`` asks at the sign-off corners. The smallest, 129.9 mV at ss_hot_bcs, is where the
replica's load is lightest against the column's.

macro_access, the whole macro with the routed sequencer as the kit's transistors, CLK high 40 % and a reset in
a write, ran at the two slow and hot crossings on the same tree. Every bit was read right, word 0 kept its
data through the reset, and the split at SAE was 130.3 mV at ss_hot_bcs and 140.6 mV at ss_hot_wcs. The access
took 2.443 and 2.500 ns. The stretch row's 2.5 ns is judged at the sign-off corners only, where ss_cold gives
the longest access, and ss_hot_wcs reaches it exactly.

