Brevane SRAM macro
==================

Brevane is a single-port SRAM macro of 16 words by 16 bits on IHP SG13G2, built as the always-on
configuration RAM of a microcontroller. Its bit cell is an asymmetric 6T cell tuned for the state that such
a RAM holds most of the time, a stored 0 in standby. In that state the B-side pull-down, the A-side pull-up
and the A-side pass gate are off under bias, and these three devices are thick-oxide sg13_hv. The other
three stay sg13_lv. A pattern that is mostly zeros therefore leaks far less than a plain sg13_lv array,
while the macro still reads at 100 MHz. The periphery is static CMOS in sg13_lv. A synthesizable
SystemVerilog sequencer takes one access on each rising edge of CLK, and the read is timed by a replica
bitline, so the sense amplifiers fire at the same bitline split whatever the clock's duty cycle.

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
cuts compare the same pattern held in the specification's all-sg13_lv reference cell and in a plain
minimum-size sg13_lv 6T cell. The row ``leakage_cut`` is judged at ff_hot, 1.26 V, where the sign-off run
gives 99.67 %; the plain-cell cut falls below 75 % when cold, where no row judges it.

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

Standby current
~~~~~~~~~~~~~~~

The whole macro idle, with CEN high after reset and zeros87 stored, draws the currents below at the
typical process corner (``make sweeps``, standby record, extracted column, the routed sequencer as the
kit's gates, run from a fresh clone of commit d86e15a). With the clock running, the sequencer's clocked cells
draw nearly all of it. With CLK stopped low, the array, the periphery and the sequencer together draw well
under 1 uA.

.. list-table::
   :header-rows: 1

   * - CLK
     - -40 C, 1.26 V
     - 25 C, 1.26 V
     - 85 C, 1.26 V
   * - running at 400 MHz
     - 19.41 uA
     - 19.54 uA
     - 20.30 uA
   * - stopped low
     - 0.19 uA
     - 0.33 uA
     - 0.79 uA

Of the 0.79 uA at 85 C with CLK stopped, the sequencer draws 0.55 uA (its routed netlist carries 329 decap
cells), the decoder 0.096 uA, the sense amplifiers 0.049 uA, the control drivers 0.032 uA, the bitlines
0.032 uA and the array 0.024 uA. With the clock running, the two phase flip-flops and the capture gate see
every CLK edge and draw about 19 uA.

Read energy
~~~~~~~~~~~

The read power row is taken in macro_pattern at the typical corner with continuous reads at 100 MHz.
Each block has a supply of its own in that bench, so the energy of a read splits by block. The table comes
from the macro_pattern run at tt of the sign-off run that the characteristics table names.

.. include:: rows.rst
   :start-after: .. energy split

The read power depends on the order of the addresses. macro_pattern reads the 16 words in order, so an access
steps 1.7 address bits on average. ``make sweeps`` (power record, run from a fresh clone of
commit 1746e1b, doc/sweeps/power.csv) reads zeros87 at addresses 0, 15, 5, 10, 3 and 12, where each
access steps two to four address bits (3.2 on average over the five reads measured), and takes the
energy over the last five reads. At tt, 1.2 V and 25 C that order reads 507.9 uW, 10.6 uW more than the sign-off bench and 7.9 uW above the 500 uW of
``read_power``: the decoder draws 72 fJ a read more, the control lines 35 fJ and the sequencer 29 fJ. The
row is judged on macro_pattern's order and is met there; the higher figure of the stepping order is an open
item (``signoff/pending``, read_power_address_order). Every read of the sweep returned its data.

.. list-table::
   :header-rows: 1

   * - Mode
     - Temperature
     - Supply
     - Sense amplifiers
     - Control
     - Sequencer
     - Bitlines
     - Decoder
     - Read power
   * - default
     - 25 C
     - 1.14 V
     - 1723 fJ
     - 1026 fJ
     - 965 fJ
     - 324 fJ
     - 454 fJ
     - 449.2 uW
   * - default
     - 25 C
     - 1.2 V
     - 1916 fJ
     - 1139 fJ
     - 1075 fJ
     - 447 fJ
     - 501 fJ
     - 507.9 uW
   * - default
     - 25 C
     - 1.26 V
     - 2115 fJ
     - 1257 fJ
     - 1196 fJ
     - 588 fJ
     - 566 fJ
     - 572.3 uW
   * - default
     - -40 C
     - 1.2 V
     - 1863 fJ
     - 1137 fJ
     - 1066 fJ
     - 520 fJ
     - 498 fJ
     - 508.6 uW
   * - default
     - 85 C
     - 1.2 V
     - 1968 fJ
     - 1141 fJ
     - 1095 fJ
     - 403 fJ
     - 509 fJ
     - 511.7 uW
   * - margin
     - 25 C
     - 1.2 V
     - 1747 fJ
     - 1133 fJ
     - 1116 fJ
     - 1052 fJ
     - 505 fJ
     - 555.4 uW

The energies are those of each block's supply divided by the reads; the array's own supply draws less than
2 fJ a read either way and is left out. In margin mode SAE rises half a period later, so the bitlines
discharge further and draw more than twice the energy.

Access against supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweeps`` (access record, run from a fresh clone of commit 1746e1b, doc/sweeps/access.csv) runs
macro_access at the typical process corner over the supply range at 25 C and at both ends of the
temperature range at 1.2 V, in the default mode and with MARGIN held high. Every read returned its data.
The access time of the default mode at 1.14 V, 2.738 ns, equals that of the sign-off run at tt.

.. list-table::
   :header-rows: 1

   * - Mode
     - Temperature
     - Supply
     - Access time
     - Split at SAE
     - Low bitline's minimum
     - Wordline fall after SAE
   * - default
     - 25 C
     - 1.14 V
     - 2.738 ns
     - 158.1 mV
     - 416.5 mV
     - 213 ps
   * - default
     - 25 C
     - 1.2 V
     - 2.564 ns
     - 226.9 mV
     - 316.8 mV
     - 190 ps
   * - default
     - 25 C
     - 1.26 V
     - 2.410 ns
     - 296.4 mV
     - 222.4 mV
     - 174 ps
   * - default
     - -40 C
     - 1.2 V
     - 2.510 ns
     - 272.1 mV
     - 266.7 mV
     - 187 ps
   * - default
     - 85 C
     - 1.2 V
     - 2.588 ns
     - 199.2 mV
     - 365.2 mV
     - 194 ps
   * - margin
     - 25 C
     - 1.14 V
     - 4.010 ns
     - 563.8 mV
     - -90.5 mV
     - 173 ps
   * - margin
     - 25 C
     - 1.2 V
     - 3.837 ns
     - 680.3 mV
     - -96.2 mV
     - 158 ps
   * - margin
     - 25 C
     - 1.26 V
     - 3.679 ns
     - 793.6 mV
     - -107.6 mV
     - 142 ps
   * - margin
     - -40 C
     - 1.2 V
     - 3.790 ns
     - 768.0 mV
     - -97.8 mV
     - 154 ps
   * - margin
     - 85 C
     - 1.2 V
     - 3.847 ns
     - 609.9 mV
     - -90.6 mV
     - 158 ps

In margin mode SAE rises half a period later, so the access takes about 1.27 ns longer: 4.010 ns at
1.14 V and 25 C, just over the 4 ns of ``access_time``, which is judged in the default mode only. In margin
mode the low bitline's minimum reads about -0.1 V, below ground, in every run of the sweep; its cause was
not looked into, and no row judges the margin mode.

Read-failure yield
~~~~~~~~~~~~~~~~~~

``make sweeps`` (yield record, run from a fresh clone of commit 1746e1b, doc/sweeps/yield.csv) puts the
spread of the drawn column into the real-number model at the three corners with the 1.14 V supply. The
model bench fits the model at each of them on the extracted column. benches/read_current.sp gives the
spread of the cell's read current (30 mismatch samples of four cells, 120 draws a value and corner), and
sense_offset gives the offset's (30 samples at ss_cold, 10 at sf_cold and fs_hot). The margin of a read
is its split at SAE, less the mean offset, over the root sum of squares of the offset's sigma and the
split's own spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read current, stored 0 and 1
     - Offset sigma
     - Split at SAE, stored 0 and 1
     - Margin, stored 0 and 1
   * - ss_cold
     - 19.17 uA (4.4 %), 46.01 uA (6.2 %)
     - 4.20 mV
     - 84.0 mV, 213.7 mV
     - 15.1, 15.2 sigma
   * - sf_cold
     - 22.45 uA (4.1 %), 51.62 uA (5.6 %)
     - 5.56 mV
     - 163.6 mV, 403.5 mV
     - 18.8, 17.2 sigma
   * - fs_hot
     - 22.61 uA (3.3 %), 55.85 uA (3.7 %)
     - 6.37 mV
     - 163.1 mV, 446.3 mV
     - 19.5, 25.1 sigma

The percentages are the read current's sigma over its mean. ss_cold has the smallest margin. There the
transistor macro (macro_access, extracted column, the routed sequencer as gates) gives a smallest split of
81.2 mV, against the model's 84.0 mV for a stored 0. 8000 model macros with those spreads (seeds 1 to
8000), each reading every word holding all zeros and then all ones, made 4,096,000 bit reads over 128,000
columns with no read failure. With no failure in N trials the 95 % upper bound on the rate is 3/N:
7.3e-7 a bit read and 3.8e-4 a macro. The Gaussian tail at the two margins gives 3.7e-52 a bit read and
1.9e-49 a macro. The model's random draws reach about 6.6 sigma, so at a margin of 15 sigma none of its
trials can fail: the count bounds the rate and shows that the model's reads hold across the 8000 macros,
while the analytic figure rests on Gaussian offset and read current. The sweep took 42 CPU minutes.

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
     - 8.64 x 46.50 um
     - 401.8 um2
   * - brv_column
     - 8.64 x 196.63 um
     - 1698.9 um2

Only the column is drawn, so the area of the macro is an estimate. Sixteen columns abutted side by side
make an array of 138.2 by 196.6 um. The row decoder, the 16 wordline drivers and the control driver are
given the area per micrometre of channel width of the drawn column periphery (precharge, write driver,
isolation and sense amplifier), which is 11.3 um2 per um. The sequencer is counted at the area of its
synthesized cells. No wiring between the blocks and no supply ring is counted.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area
   * - Array of 16 columns
     - drawn
     - 27182 um2
   * - brv_row_decoder
     - 243 um of channel width
     - 2752 um2
   * - brv_wl_driver, 16
     - 234 um of channel width
     - 2647 um2
   * - brv_ctrl_driver
     - 111 um of channel width
     - 1258 um2
   * - brv_sequencer
     - synthesized cells (Yosys)
     - 1506 um2
   * - Macro
     - estimate
     - about 35300 um2 (0.035 mm2)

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

   The slowest read of macro_access at ss_cold in the CI run of commit e35e099 (1.14 V, -40 C, extracted
   column, routed sequencer as gates): the wordline, SAE, the bitlines of the slowest column and its DOUT.
   That run gives an access time of 3.202 ns and a smallest split at SAE of 81.2 mV.

.. figure:: plots/offset.png

   Input offset of the sense path at the bitlines, 30 mismatch samples at ff_hot (1.26 V, 85 C), from the
   CI run of commit e35e099 (extracted column, untrimmed). The samples give a mean of -0.44 mV and a sigma
   of 5.69 mV. The sign-off run holds the other four corners to the same rows.

.. figure:: plots/leakage.png

   Per-bit standby leakage against temperature at 1.26 V for four stored patterns, with the two reference
   cells holding zeros87, and the cut against the plain minimum-size sg13_lv 6T cell, from ``make sweeps``
   (leakage record, typical process, schematic cells). The caption line of the plot names its run.

.. figure:: plots/standby.png

   Standby current of the whole macro against temperature, with CLK running and stopped, from ``make
   sweeps`` (standby record). The caption line of the plot names its run.

.. figure:: plots/access.png

   Access time, bitline split at SAE and read power against supply, at 25 C and at -40 and 85 C at 1.2 V,
   typical process, from ``make sweeps`` (access and power records); the dotted lines are the limits of
   access_time, bitline_split and read_power. The caption line of the plot names both runs.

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
   * - plots/leakage.png, plots/standby.png, plots/access.png
     - ``python3 tools/plots.py leakage``, ``standby`` and ``access``, which read doc/sweeps/ (the access
       plot reads access.csv and power.csv)
   * - rows.rst
     - ``python3 tools/plots.py rows`` after ``signoff run`` on both configurations
