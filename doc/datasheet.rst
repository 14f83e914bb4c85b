Brevane SRAM macro
==================

Brevane is a single-port SRAM macro of 16 words by 16 bits on IHP SG13G2, built as the always-on
configuration RAM of a microcontroller. Its bit cell is an asymmetric 6T cell tuned for the state that such
a RAM holds most of the time, a stored 0 in standby. In that state the B-side pull-down, the A-side pull-up
and the A-side pass gate are off under bias, and these three devices are thick-oxide sg13_hv. The other
three stay sg13_lv. A pattern that is mostly zeros therefore leaks far less than an all-sg13_lv array of
the same device sizes, while the macro still reads at 100 MHz. The periphery is static CMOS in sg13_lv.
A synthesizable SystemVerilog sequencer takes one access on each rising edge of CLK, and the read is timed
by a replica bitline, so the sense amplifiers fire at the same bitline split whatever the clock's duty
cycle.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Organisation
     - 16 words of 16 bits, one column per bit, row 0 nearest the periphery
   * - Process
     - IHP SG13G2, sg13_lv and sg13_hv devices
   * - Supply
     - 1.14 V to 1.26 V
   * - Temperature
     - -40 C to 85 C
   * - Access rate
     - one access each CLK period, 100 MHz, CLK high 40 % to 60 % of the period
   * - Read path
     - precharged bitlines, a replica bitline that fires the sense amplifiers and ends the wordline,
       transmission-gate isolation, StrongARM latch sense amplifier per column
   * - Write path
     - cross-coupled inverter write driver per column

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Access clock, one access each period, 100 MHz, high 40 % to 60 % of the period
   * - RST_N
     - input
     - Asynchronous reset of the sequencer, active low. It clears every register and ends any wordline,
       write and sense pulse at once. Its release is timed against CLK (recovery and removal).
   * - CEN
     - input
     - Access request, active low, sampled on the rising edge of CLK
   * - WE
     - input
     - Write when high, read when low, sampled with CEN
   * - ADDR[3:0]
     - input
     - Word address, sampled with CEN
   * - DIN[15:0]
     - input
     - Write data, bit j in column j, sampled with CEN on writes only
   * - MARGIN
     - input
     - Static. High fires the sense amplifiers on a later replica tap, for a larger bitline split.
   * - DOUT[15:0]
     - output
     - Read data, held until the next read, unknown from power-up until the first read
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V

The transistor netlist (brv_macro) brings VDD out as five pins (VDD for the array, the write drivers and the
isolation pairs, VDD_PRE, VDD_SA, VDD_CTRL and VDD_DEC), and the sequencer has a pin of its own. The
testbenches feed each from its own source at the same voltage so that a read's energy can be split by
block. An integrator ties them together.

A stored 0 means node A low and node B high. BL is on the A side and BLB on the B side, so reading a 0
discharges BL and reading a 1 discharges BLB.

Operation
---------

Each access takes one period of CLK. While idle, the bitlines and the replica bitline are precharged and
equalised (PRE_N low), the isolation pair conducts (ISO low), the sense amplifiers are reset (SAE low) and
every wordline is low. R is the rising edge of CLK that samples the request and F the falling edge after it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Event
     - Read
     - Write
   * - R
     - request sampled, ADDR_Q held, PRE_N high, WLEN high
     - request sampled, ADDR_Q held, DIN_Q taken, PRE_N high, WDEN high, WLEN high
   * - WLEN at the rows
     - the selected wordline and the replica wordline rise
     - the selected wordline rises
   * - replica trip
     - SAE high, the wordline falls at once, ISO opens once SAE has risen, DOUT follows the decision
     - (the replica wordline stays low)
   * - F
     - SAE and ISO low, PRE_N low
     - the wordline falls, then WDEN, then PRE_N

The sequencer's outputs are copies of CLK from the kit's clock-gate cell (sg13g2_lgcp_1). One master gate,
enabled by the request, gives PRE_N, and the gates behind it give WDEN (enabled by WE) and SENSE_ARM (enabled
by not WE). WLEN is CLK ANDed with an enable latch, which holds the request while CLK is high, and with
RST_N. The enables are decoded from the pins, so each pulse belongs to the access that opens it. ADDR and
MARGIN pass kit latches that shut at R and reopen a delay after F, once a write has ended, so the decoded
address has settled before any row is enabled. DIN is taken by flip-flops on a write's own gated edge.
Between accesses the address latches are open, so ADDR_Q follows the ADDR pins while CEN is high, and a
changing address then moves the decoder's inputs. The idle figures are taken with the pins held.

The replica column (brv_replica) carries a column's bitline load and replica cells of the bit cell's own
devices, each holding 0 with node A free, on a replica wordline driven like a real one. It discharges several
times faster than a real bitline, so when it crosses the trip point of a skewed inverter the read bitline has
moved a set fraction of that swing at every corner. SENSE_ARM and the trip give SAE, and the same trip ends
the wordline, so the low bitline swings about 150 to 250 mV and never reaches ground. In a margin read
(MARGIN high) fewer replica cells pull, so the trip and SAE come later and the split is larger.

The wordline rises through a replica of the address predecoder in the row decoder, so it always follows the
decoded address, and no other row is selected for a moment when the address changes. At the end of a write the
control driver holds WDEN until a replica of a wordline has fallen, and holds the precharge off until WDEN has
fallen, also when a reset ends the write.

Input timing
~~~~~~~~~~~~

CEN, WE, ADDR, DIN and MARGIN must be stable from 1.0 ns before the rising edge of CLK that samples them until
1.2 ns after it. These are the windows that the sequencer's flow is timed with, at the slow and fast Liberty
corners with a 5 % derate and CLK high 40 % and 60 % of the period. RST_N may be asserted at any time. Its
release must fall outside the same window, from 1.0 ns before a rising edge of CLK to 1.2 ns after it. The
testbenches change every input exactly at these
limits, in turn 1.0 ns before the edge that samples it and 1.2 ns after the edge before it, with 50 ps edges
through kit buffers (sg13g2_buf_2), and load each DOUT with an sg13g2_buf_1 input.

After reset every sequencer output is at its idle value, with ADDR_Q and DIN_Q at 0. The testbenches release
RST_N in a low half of CLK and sample the first request on the second rising edge after the release.
macro_access asserts RST_N 1.0 ns into a write of word 9 and then reads back word 0, where the cleared address
points.

Characteristics
---------------

Every row of the specification and of the project is judged by ``signoff run`` on
``signoff/brevane.toml`` and ``signoff/brv_column.toml`` at the five corners of the specification (tt,
ss_cold, ff_hot, sf_cold and fs_hot), with 30 fixed-seed mismatch samples where a row asks for them. The
table below is typed by ``python3 tools/plots.py rows`` from the reports of that run
(``build/signoff/brevane/report.json`` and ``build/signoff/brv_column/report.json``), and its title
names the run. The worst figure is given with the corner where it occurs, and the bench column names the
bench whose runs at that corner made it. The source column says what was simulated. "extracted column"
means that the bench holds the drawn column (brv_column) extracted with its wiring capacitance, while the
row and control drivers, the decoder, the sequencer and the kit's cells are simulated from their
netlists. "schematic" means that the bench holds schematic cells only. "model and extracted column" marks
the model bench, which fits the real-number model to runs of the extracted column, "RTL" the sequencer's
logic benches and "routed gates" the netlist of the OpenROAD flow. The same table in Markdown, for the
README, is printed by ``python3 tools/plots.py rows --markdown``.

.. include:: rows.rst
   :end-before: .. energy split

macro_access, macro_pattern and the model bench run the routed sequencer (``make flow``), clock tree
included, as the kit's transistors, so the access time is taken from the CLK pin through the sequencer's
own delay. The routed netlist carries no wiring capacitance of its own.

The design contains no feedback amplifier and no self-biased block, so no stability or start-up result is
shown. The sense amplifier is a clocked latch that is reset in every access.

Standby leakage per bit
~~~~~~~~~~~~~~~~~~~~~~~

Mean standby leakage a bit of the array at 1.26 V and the typical process corner, from ``make sweeps``
(leakage record, schematic cells, run from a fresh clone of commit d86e15a, doc/sweeps/leakage.csv). The
cell and its two references are unchanged since that run, which was not repeated. The
cuts compare the same pattern held in the specification's all-sg13_lv reference cell and in a plain
minimum-size sg13_lv 6T cell. The row ``leakage_cut`` is judged at ff_hot, 1.26 V, where the sign-off run
gives 99.67 %; the plain-cell cut falls below 75 % when cold, where no row judges it. With sg13_hv at its
fast corner and sg13_lv at its slow one, at 1.26 V and 85 C, a zeros87 bit leaks more than the plain
minimum-size cell, because the wide sg13_hv pull-down then leaks more than the plain cell's small sg13_lv
devices.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Temperature
     - Leakage a bit
     - Cut against all-sg13_lv
     - Cut against plain 6T
   * - zeros
     - -40 C
     - 3.99 pA
     - 88.71 %
     - 37.8 %
   * - zeros
     - 25 C
     - 6.85 pA
     - 99.56 %
     - 69.2 %
   * - zeros
     - 85 C
     - 26.28 pA
     - 99.88 %
     - 88.3 %
   * - zeros87
     - -40 C
     - 3.54 pA
     - 97.66 %
     - 44.8 %
   * - zeros87
     - 25 C
     - 7.08 pA
     - 99.55 %
     - 68.2 %
   * - zeros87
     - 85 C
     - 41.24 pA
     - 99.79 %
     - 81.6 %
   * - checkerboard
     - -40 C
     - 2.24 pA
     - 99.54 %
     - 65.1 %
   * - checkerboard
     - 25 C
     - 7.73 pA
     - 99.50 %
     - 65.2 %
   * - checkerboard
     - 85 C
     - 84.31 pA
     - 99.30 %
     - 62.3 %
   * - ones
     - -40 C
     - 0.49 pA
     - 99.95 %
     - 92.4 %
   * - ones
     - 25 C
     - 8.62 pA
     - 99.45 %
     - 61.2 %
   * - ones
     - 85 C
     - 142.34 pA
     - 94.14 %
     - 36.4 %

Idle current
~~~~~~~~~~~~

macro_idle holds zeros87 after reset with CEN high and the address and data pins still, first with CLK
running at 100 MHz and then with CLK stopped low. At tt, 25 C and 1.2 V the whole macro draws 3.04 uW with
CLK running, against the project's 5 uW row, and 36.1 nA with CLK stopped, against 40 nA. With CLK running,
the sequencer's master clock gate, its address latches' gate and the clock pins that they drive take almost
all of it. With CLK stopped, the sequencer (13.3 nA) and the row decoder (9.5 nA) draw about two thirds of the current,
and the VDD pin of the cells, the write drivers and the isolation pairs 2.9 nA. The record of ``make sweeps`` against temperature and supply was taken on the
phase-clock design and is not rerun on this one (``signoff/pending``, sweeps_records).

Read energy
~~~~~~~~~~~

The read power row is taken in macro_power at the typical corner: the checkerboard (5555 in even words,
aaaa in odd ones) written over its complement, then read in an order that flips address bit 0 and three or
four address bits in all on every read, so every DOUT changes on every read. Each block has a supply of its
own in that bench, so the energy of a read splits by block. The table comes from the run that the
characteristics table names.

.. include:: rows.rst
   :start-after: .. energy split

The energies are those of each block's supply over the 16 reads measured. The macro meets the
specification's 500 uW and misses the project's budget of 450 uW, which stands in ``signoff/pending`` with
the three attempts of Design failures. The sense amplifiers and the lines that run across the 16 drawn
columns (SAE, ISO, PRE_N and the wordlines) take most of it.

Access time and split
~~~~~~~~~~~~~~~~~~~~~

macro_access runs with CLK high 40 % of the period, a reset asserted in a write, and reads of both values in
every column after address steps of 0 to 15, 15 to 0, 5 to 10 and 10 to 5, at 1.14 V. Its margin copy runs
the same accesses with MARGIN high at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, default
     - Split at SAE
     - Access, margin read
     - Lowest drained bitline, margin read
   * - tt
     - 1.927 ns
     - 146.4 mV
     -
     -
   * - ss_cold
     - 2.439 ns
     - 159.6 mV
     - 3.024 ns
     - 134.5 mV
   * - ff_hot
     - 1.552 ns
     - 132.3 mV
     - 1.486 ns at 1.26 V
     - 296.4 mV
   * - sf_cold
     - 1.899 ns
     - 140.3 mV
     -
     -
   * - fs_hot
     - 1.967 ns
     - 153.4 mV
     -
     -

The access is taken from the CLK pin, through the routed sequencer as transistors, to the last DOUT bit at
half the supply. The split is the smallest of any column and read. The records of ``make sweeps`` against
supply and temperature and of the read-failure yield on the model were taken on the phase-clock design and
are not rerun on this one (``signoff/pending``, sweeps_records).

Area
~~~~

The column (brv_column) is drawn, and passes the kit's DRC and LVS in the sign-off run of
``signoff/brv_column.toml``. Its areas below are signoff's ``CELL.area_um2`` figures, which are the
bounding boxes of the drawn cells. The bit cell's box overlaps its neighbours, because rows are mirrored
so that they share contacts and wells, and in the array a cell takes a pitch of 8.64 by 6.34 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - brv_bitcell (box)
     - 8.64 x 7.53 um
     - 65.06 um2
   * - brv_bitcell (pitch in the array)
     - 8.64 x 6.34 um
     - 54.78 um2
   * - brv_sense_amp
     - 8.64 um wide
     - 363.0 um2
   * - brv_column
     - 8.64 x 192.14 um
     - 1660.1 um2

Only the column is drawn, so the area of the macro is an estimate. Sixteen columns abutted side by side
make an array of 138.2 by 192.1 um. The row decoder, the 16 wordline drivers and the control driver are
given the area per micrometre of channel width of the drawn column periphery (precharge, write driver,
isolation and sense amplifier), which is 11.75 um2 per um. The sequencer is counted at the area of its
synthesized cells. No wiring between the blocks and no supply ring is counted.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area
   * - Array of 16 columns
     - drawn
     - 26561 um2
   * - brv_row_decoder
     - by channel width
     - 2145 um2
   * - brv_wl_driver, 16
     - by channel width
     - 2857 um2
   * - brv_ctrl_driver
     - by channel width
     - 1939 um2
   * - brv_sequencer
     - synthesized cells (Yosys)
     - 1227 um2
   * - Macro
     - estimate
     - about 34700 um2 (0.035 mm2)

``python3 tools/plots.py area`` prints these figures from the drawn GDS (``make gds``), the schematics and
the synthesis report of ``make flow``. The routed sequencer of ``make flow`` sits on a die of 12639 um2,
because the flow places it at 25 % core utilisation, which a macro floorplan would not use.

.. figure:: brv_column.png

   The drawn column, with its sense amplifier and one cell (``tools/layout_column.py --png``).

Curves
------

.. figure:: plots/butterfly.png

   Read butterfly of the bit cell at fs_hot (1.14 V, 85 C), where the stored-1 lobe is smallest, from
   ``signoff sim signoff/brevane.toml snm --corner fs_hot --samples 0`` at commit e5d09b7. The nominal cell
   gives 296.2 mV for a stored 0 and 219.4 mV for a stored 1. The grey curves are the 30 mismatch samples
   of the same bench and corner, whose mean minus 3 sigma is 267.9 and 184.8 mV.

.. figure:: plots/read.png

   Timing of the slowest read of macro_access at ss_cold in the CI run of commit 4834b87 (1.14 V, -40 C, CLK
   high 40 %, extracted column, routed sequencer as gates): CLK, the wordline and SAE, the bitlines of the
   slowest column and its DOUT. The wordline rises one gate after CLK on the latched address, and SAE rises
   and the wordline falls at the replica's trip. That run gives an access time of 2.439 ns and a smallest
   split at SAE of 159.6 mV.

.. figure:: plots/offset.png

   Input offset of the sense path at the bitlines, 30 mismatch samples at ff_hot (1.26 V, 85 C), from the
   CI run of commit 4834b87 (extracted column, untrimmed). The samples give a mean of -0.60 mV and a
   sigma of 7.40 mV. The sign-off run holds the other four corners to the same rows.

.. figure:: plots/leakage.png

   Per-bit standby leakage against temperature at 1.26 V for four stored patterns, with the two reference
   cells holding zeros87, and the cut against the plain minimum-size sg13_lv 6T cell, from ``make sweeps``
   (leakage record, typical process, schematic cells). The caption line of the plot names its run.

Each plot is made by ``tools/plots.py`` from a run folder or a record of ``make sweeps``:

.. list-table::
   :header-rows: 1

   * - Plot
     - Command
   * - plots/butterfly.png
     - ``python3 tools/plots.py butterfly RUN/spec/snm/fs_hot --samples RUN_30/spec/snm``
   * - plots/read.png
     - ``python3 tools/plots.py read RUN/spec/macro_access/ss_cold_vdd_1.14``
   * - plots/offset.png
     - ``python3 tools/plots.py offset RUN/spec/sense_offset``
   * - plots/leakage.png
     - ``python3 tools/plots.py leakage``, which reads doc/sweeps/leakage.csv
   * - rows.rst
     - ``python3 tools/plots.py rows`` after ``signoff run`` on both configurations
