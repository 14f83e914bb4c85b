Brevane SRAM macro
==================

Brevane is a single-port SRAM macro of 16 words by 16 bits on IHP SG13G2, built as the always-on
configuration RAM of a microcontroller. Its bit cell is an asymmetric 6T cell tuned for the state that such
a RAM holds most of the time, a stored 0 in standby. In that state the B-side pull-down, the A-side pull-up
and the A-side pass gate are off under bias, and these three devices are thick-oxide sg13_hv. The other
three stay sg13_lv. A pattern that is mostly zeros therefore leaks far less than a plain sg13_lv array,
while the macro still reads at 100 MHz. The periphery is static CMOS in sg13_lv, and a synthesizable
SystemVerilog sequencer times every access from a 400 MHz phase clock.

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
     - one access every 4 CLK periods, 100 MHz at a 400 MHz CLK
   * - Read path
     - precharged bitlines, transmission-gate isolation, StrongARM latch sense amplifier per column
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
     - Phase clock, 4 periods per access (400 MHz for 100 MHz accesses)
   * - RST_N
     - input
     - Asynchronous reset of the sequencer, active low. It clears every register and holds the wordlines low.
   * - CEN
     - input
     - Access request, active low, sampled on a rising edge of CLK while the sequencer is idle or in the last
       period of an access
   * - WE
     - input
     - Write when high, read when low, sampled with CEN
   * - ADDR[3:0]
     - input
     - Word address, sampled with CEN
   * - DIN[15:0]
     - input
     - Write data, bit j in column j, loaded on writes only
   * - MARGIN
     - input
     - Static. High fires the sense amplifiers half a period later in reads, for a larger bitline split.
   * - DOUT[15:0]
     - output
     - Read data, held until the next read, unknown from power-up until the first read
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V

The transistor netlist (brv_macro) brings VDD out as five pins (VDD for the array, the write drivers and the
isolation pairs, VDD_PRE, VDD_SA, VDD_CTRL and VDD_DEC), and the sequencer has a pin of its own. The testbenches feed each
from its own source at the same voltage so that a read's energy can be split by block. An integrator ties
them together.

A stored 0 means node A low and node B high. BL is on the A side and BLB on the B side, so reading a 0
discharges BL and reading a 1 discharges BLB.

Operation
---------

Each access takes 4 periods of CLK (2.5 ns each at 400 MHz). Events fall on the rising (R) or falling (F)
edge of each period, numbered from the rising edge that samples the request (0R). While idle, the bitlines
are precharged and equalised (PRE_N low), the isolation pair conducts (ISO low), the sense amplifiers are
reset (SAE low) and every wordline is low. The table gives the sequencer's outputs as brv_sequencer drives
them.

.. list-table::
   :header-rows: 1
   :widths: 8 10 41 41

   * - Edge
     - Time
     - Read
     - Write
   * - 0R
     - 0
     - request sampled, PRE_N high, WLEN high
     - request sampled, PRE_N high, WLEN high, WDEN high
   * - 0F
     - 1.25 ns
     - SAE high and WLEN low, ISO opens at the columns once SAE has risen
     - write continues
   * - 1R
     - 2.5 ns
     - PRE_N low
     - write continues
   * - 1F
     - 3.75 ns
     - SAE and ISO low
     - write continues
   * - 2R
     - 5.0 ns
     - precharge
     - WLEN low
   * - 2F
     - 6.25 ns
     - precharge
     - WDEN low, PRE_N low
   * - 3R, 3F
     - 7.5 ns
     - precharge
     - precharge

In a margin read (MARGIN high) SAE rises at 1R instead of 0F, and WLEN falls with it. PRE_N then falls at
1F and SAE at 2R, so each later read event moves by half a period and the access grows by 1.25 ns. Writes
are the same in both modes.

The wordline rises through a replica of the address predecoder in brv_ctrl_driver, so it always follows
the decoded address and no other row is selected for a moment when the address changes. The wordline falls
with SAE through a short path of its own, which keeps the low bitline from discharging further once the
split has been sensed. DOUT changes only after SAE of a read.

An access may follow the last one directly. With CEN held low, the rising edge that ends the fourth period
opens the next access. CEN is not looked at on the rising edges inside an access.

Input timing
~~~~~~~~~~~~

The inputs (CEN, WE, ADDR, DIN and MARGIN) must change at a falling edge of CLK, half a period (1.25 ns at
400 MHz) before the rising edge that samples them, and must hold until at least the falling edge after it.
ADDR and DIN are taken by registers on the sampling edge through kit clock gates. WE and MARGIN pass a
latch that is open from the start of the last period up to that edge, so they need the same setup and
hold as ADDR. The testbenches change every input at the falling edge before an access and hold it for the
whole access, with 50 ps edges through kit buffers (sg13g2_buf_2), and load each DOUT with an
sg13g2_buf_1 input.

RST_N may be asserted at any time. After reset every sequencer output is at its idle value, with ADDR_Q
and DIN_Q at 0. The testbenches release RST_N in a low half of CLK and sample the first request on the second
rising edge after the release.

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

Standby current
~~~~~~~~~~~~~~~

The whole macro idle, with CEN high after reset and zeros87 stored, draws the currents below at the
typical process corner (``make sweeps``, standby record, extracted column, the routed sequencer as the
kit's gates, run at commit 8a04a08). With the clock running, the sequencer's clocked cells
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

   The slowest read of macro_access at ss_cold in the CI run of commit 0d27105 (1.14 V, -40 C, extracted
   column, routed sequencer as gates): the wordline, SAE, the bitlines of the slowest column and its DOUT.
   That run gives an access time of 3.202 ns and a smallest split at SAE of 81.2 mV.

.. figure:: plots/offset.png

   Input offset of the sense path at the bitlines, 30 mismatch samples at ff_hot (1.26 V, 85 C), from the
   CI run of commit 0d27105 (extracted column, untrimmed). The samples give a mean of -0.44 mV and a sigma
   of 5.69 mV. The sign-off run holds the
   other four corners to the same rows.

.. figure:: plots/leakage.png

   Per-bit standby leakage against temperature at 1.26 V for four stored patterns, with the two reference
   cells holding zeros87, and the cut against the plain minimum-size sg13_lv 6T cell, from ``make sweeps``
   (leakage record, typical process, schematic cells). The caption line of the plot names its run.

.. figure:: plots/standby.png

   Standby current of the whole macro against temperature, with CLK running and stopped, from ``make
   sweeps`` (standby record). The caption line of the plot names its run.

.. figure:: plots/access.png

   Access time, bitline split at SAE and read power against supply, from ``make sweeps`` (access record).
   The caption line of the plot names its run.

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
     - ``python3 tools/plots.py leakage``, ``standby`` and ``access``, which read doc/sweeps/
   * - rows.rst
     - ``python3 tools/plots.py rows`` after ``signoff run`` on both configurations
