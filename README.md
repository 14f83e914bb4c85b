# Brevane

Brevane is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the always-on configuration RAM of
a microcontroller. Its bit cell is an asymmetric 6T cell. The three devices that are off under bias while a
cell holds 0 in standby (the B-side pull-down, the A-side pull-up and the A-side pass gate) are thick-oxide
sg13_hv, and the other three are sg13_lv. A configuration pattern that is mostly zeros therefore leaks far
less than a plain sg13_lv array, and the macro still reads at 100 MHz. The periphery is static CMOS in
sg13_lv, and a synthesisable SystemVerilog sequencer times every access from a 400 MHz phase clock.

```
            CLK  RST_N  CEN  WE  ADDR[3:0]  DIN[15:0]
             |     |     |    |      |          |
        +----v-----v-----v----v------v----------v-----+
        | brv_sequencer (SystemVerilog)               |
        +--+-------+--------+-------+--------+--------+
       PRE_N  WLEN/ADDR_Q   ISO    SAE   WDEN/DIN_Q
           |       |          |      |        |
     brv_ctrl_driver (input inverters, line buffers, WLEN replica delay)
           |       |          |      |        |
           |  brv_row_decoder |      |        |
           |  brv_wl_driver x16      |        |
           |       | WL[15:0] |      |        |
   +-------v-------v----------v------v--------v------+
   | brv_column x16                                  |
   |   brv_precharge, brv_bitcell x16,               |
   |   brv_write_driver, brv_isolation, brv_sense_amp|
   +-------------------------+-----------------------+
                             |
                         DOUT[15:0]
```

## Results

The figures come from `signoff run signoff/brevane.toml` in the CI run of commit e35e099 on a clean clone
(8 cores, empty HOME), at the corner named. The circuits, RTL, layout script and decks are those of commit
0d27105, whose CI run gave the same figures. The column is drawn, and every bench that holds brv_column
simulates its extraction with wiring capacitance. The macro benches and the model bench run the routed
sequencer (`make flow`) as the kit's transistors. The row and control drivers, the decoder and the kit's
cells are simulated from their netlists. Corners are tt, ss_cold, ff_hot, sf_cold and fs_hot, and mismatch
rows take 30 samples at each corner. signoff labels every row of this configuration "on the schematic",
although the benches named below hold the extracted column.

| Row | Limit | Worst figure | At | Netlist | Status |
|---|---|---|---|---|---|
| macro_typical: zeros87 written and read back, errors of 256 | 0 | 0 | tt | extracted column | met |
| full_pattern: the same at every corner, each write flipping its cell | 0 | 0 | all five | extracted column | met |
| access_time: CLK edge to valid DOUT at 1.14 V | at most 4 ns | 3.202 ns | ss_cold | extracted column, routed sequencer | met (2.738 ns at tt, 2.415 ns at ff_hot) |
| access_time_stretch | at most 2.5 ns | 3.202 ns | ss_cold | extracted column | missed, stretch |
| bitline_split at SAE, 1.14 V, -40 C | at least 60 mV | 81.2 mV | ss_cold | extracted column, routed sequencer | met |
| sense_offset_sigma, untrimmed | at most 10 mV | 5.69 mV | ff_hot | extracted column | met |
| read_snm_0, mean minus 3 sigma | at least 50 mV | 259.5 mV | ff_hot | cell schematic | met |
| read_snm_1, mean minus 3 sigma | at least 50 mV | 184.8 mV | fs_hot | cell schematic | met |
| leakage_cut: per-bit standby leakage of zeros87 below an all-sg13_lv cell, 1.26 V, 85 C | at least 40 % | 99.67 % | ff_hot | cell schematic | met |
| leakage_cut_stretch | at least 60 % | 99.67 % | ff_hot | cell schematic | met |
| read_power: continuous reads at 100 MHz, the routed sequencer included | at most 500 uW | 497.3 uW | tt | extracted column | met |
| model_agreement: model against transistors on access time, 1.14 V | at most 10 % | 0.84 % | sf_cold | model and extracted column | met |
| sequencer_bench: Verilator bench around the model | 0 | 0 | - | RTL | met |
| sequencer_reset: unknown outputs after reset, Icarus | 0 | 0 | - | RTL | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 0.0069 ns, 0.0765 ns | slow, fast Liberty | routed gates | met |

The project's own rows, run in the same sign-off:

| Row | Limit | Worst figure | At |
|---|---|---|---|
| bitline_balance: C_BL against C_BLB in the read state, extracted | at most 2 % | 0.91 % | ff_hot |
| leakage_cut_plain_6t: zeros87 below a plain minimum-size sg13_lv 6T cell, 1.26 V, 85 C | at least 75 % | 86.63 % | ff_hot |
| read_current_0: stored-0 read current, fitted by the model bench | at least 8 uA | 17.5 uA | ss_cold |
| flow_addr_q_lead: earliest WLEN rise less the latest ADDR_Q change, routed | at least 0 ns | 0.020 ns | worse Liberty corner |
| sense_offset_high, sense_offset_low: offset mean plus and minus 3 sigma, extracted | within plus and minus 30 mV | 16.63, -17.50 mV | ff_hot |
| sense_offset_nominal: offset without mismatch, extracted | within plus and minus 6 mV | 0.91 mV | ss_cold |
| read_snm_0_lvfast, read_snm_1_lvfast: sg13_lv ff, sg13_hv ss | at least 50 mV | 397.2, 98.5 mV | fs_hot |
| read_snm_0_lvslow, read_snm_1_lvslow: sg13_lv ss, sg13_hv ff | at least 50 mV | 183.0, 310.6 mV | fs_hot |
| cell_write_0, cell_write_1: write over the opposite value | at most 1000 ps | 358.5, 576.0 ps | fs_hot, ss_cold |
| cell_write_0_skew_*, cell_write_1_skew_*: the same with the oxides apart | at most 1000 ps | 447.1, 531.0 ps | fs_hot, sf_cold |
| column_rw (signoff/brv_column.toml): the drawn column written and read, errors of 4 | 0 | 0 | all five |

The drawn column passes the kit's KLayout DRC with no error, and its LVS matches, in `make layout` of the
same CI run. The project's rule script finds no LU.b violation and no wide-metal spacing violation on
Metal1 to Metal5 and TopMetal2. The planted faults are all caught in that run. In signoff/brevane.toml:
one_finger_pull_down (a circuit slip: read_snm_1_lvfast 24.56 mV at fs_hot), long_pass_gate (a circuit
slip that moves the model: the fitted read current 4.27 uA at ss_cold, read_current_0), phase_count_binary
(a logic slip: 201 failed checks in the Verilator bench) and near_bitline_shield (a layout slip: bitline
imbalance 6.66 % at ss_cold). In signoff/brv_column.toml: sense_amp_ties and tied_input_gate.
The read power meets its row by 2.7 uW, so it has little margin at tt.

### Schematic against extracted

The three rows that the specification sets on the extracted column were run on the schematic column at
commit 35d9556, before the read-power rework, with the sequencer by d_cosim: access 1.999 ns against
2.588 ns extracted at ss_cold, split 475.5 mV against 218.8 mV at ss_cold, and offset sigma 6.20 mV against
8.31 mV at ff_hot. On the final design (commit d86e15a, `signoff sim ... --schematic`), sense_offset at
ff_hot with 30 samples gives a sigma of 4.78 mV on the schematic against 5.69 mV extracted, but a nominal
offset of -7.14 mV, outside the plus and minus 6 mV of sense_offset_nominal, against 0.91 mV (ss_cold,
worst) extracted. The cause of that shift was not looked into; the row is judged on the extracted column,
where it is met. macro_access could not run on the schematic column: its deck sets the cells' starting
state through the extracted column's flat net names (such as xcell0_a), which the schematic column does
not have, so ngspice stops on the .ic line. In the read state the drawn column carries 61 fF on BL at
1.14 V (the model bench's fit), against 29.7 fF for the schematic column, so the split at SAE is smaller
on the drawn column.

### Read power

Energy a read at tt, by supply, in macro_pattern of the same CI run. Each block has a supply of its own
in the bench.

| Part | Energy a read | Power at 100 MHz |
|---|---|---|
| Sense amplifiers, 16 | 1928 fJ | 192.8 uW |
| Control lines and their drivers | 1104 fJ | 110.4 uW |
| Sequencer, routed gates | 1046 fJ | 104.6 uW |
| Bitlines (precharge supply) | 464 fJ | 46.4 uW |
| Decoder and wordlines | 429 fJ | 42.9 uW |
| Array | 1 fJ | 0.1 uW |
| Total | 4973 fJ | 497.3 uW |

It took three attempts, recorded in doc/failures.rst (Sequencer): from 752.1 uW in the CI run of commit
63fb6c7 to 497.3 uW.
macro_pattern reads the words in order. Reads that step two to four address bits each draw 507.9 uW
at 1.2 V and 25 C (make sweeps, power record), above the limit; that case stays open in signoff/pending.

### Layout

![The drawn column, with its sense amplifier and one cell](doc/brv_column.png)

| Cell | Size | Area |
|---|---|---|
| brv_bitcell | 8.64 x 6.34 um | 65.06 um2 |
| brv_sense_amp | 8.64 x 46.50 um | 401.76 um2 |
| brv_column | 8.64 x 196.63 um | 1698.9 um2 |

The areas are signoff's CELL.area_um2 figures. The array of 16 columns is about 138 by 197 um before the
row drivers, decoder and sequencer are placed.

### CPU time

CPU minutes of the CI run of commit e35e099 on 8 cores, read from the times of each run's files in the
sign-off folder, against the plan's table. The command benches (model, sequencer, flow, snm_skew,
cell_write_skew) are not all in this count. The model bench's files span 5.3 to 6.2 minutes a corner in
that run, against an aim of 4 CPU minutes; it ran beside seven other simulations.

| Runs | Plan, all | This run, tt | This run, all |
|---|---|---|---|
| macro_pattern, 5 corners, routed sequencer as gates | 75 | 23.1 | 111.9 |
| macro_access, 5 corners, routed sequencer as gates | 15 | 7.3 | 36.1 |
| sense_offset, 155 runs | 30 | 0.20 | 41.8 |
| snm, 150 samples | 8 | | 1.2 |
| leakage, cell_write, column_balance, the skew benches | 15 | | 1.2 |
| planted faults, four (files of the run folders) | 20 | | 7.0 |
| brv_column's own sign-off (column_rw, faults) | | | 4.5 |
| Total counted | 183, about 25 minutes wall | | 203.7 |

The whole .ci/run took 38.3 minutes wall and 233.4 CPU minutes (user time of all it ran, from `time`),
of which make layout 1.2 minutes wall and the sign-off of the macro 35.3. That is longer than the plan's
25 minutes and the specification's aim of 30, because the macro benches run the routed sequencer as
transistors and the longest macro_pattern run sets the wall time. Both configurations give SIGNOFF PASS.

### Sweeps

`make sweeps` records, typical process, each run from a fresh clone (leakage and standby at commit d86e15a,
access, power and yield at commit 1746e1b; the design is the same in both). The datasheet has the tables.

- Leakage a bit of zeros87 at 1.26 V: 3.5, 7.1 and 41.2 pA at -40, 25 and 85 C. The cut against the
  specification's all-sg13_lv cell is 97.66, 99.55 and 99.79 %, against the plain minimum-size 6T cell
  44.8, 68.2 and 81.6 %.
- Whole macro idle at 1.26 V: 0.19, 0.33 and 0.79 uA with CLK stopped, 19.4 to 20.3 uA with the 400 MHz
  clock running.
- Access time at 25 C: 2.738, 2.564 and 2.410 ns at 1.14, 1.2 and 1.26 V; margin mode about 1.27 ns longer
  (4.010 ns at 1.14 V).
- Read power at 25 C with every read stepping two to four address bits: 449.2, 507.9 and 572.3 uW at 1.14,
  1.2 and 1.26 V. At 1.2 V that is 7.9 uW over the 500 uW of read_power, which macro_pattern's reads in
  word order meet (signoff/pending, read_power_address_order).
- Read-failure yield at ss_cold, 1.14 V, on the model: no failure in 4,096,000 bit reads of 8000 macros,
  a 95 % bound of 7.3e-7 a bit read; the margins are 15.1 and 15.2 sigma, and the Gaussian tail gives
  3.7e-52 a bit read.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | Access clock, one access each period, 100 MHz, high 40 % to 60 % of the period |
| RST_N | input | Asynchronous reset of the sequencer, active low; it ends any wordline, write and sense pulse at once |
| CEN | input | Access request, active low, sampled on the CLK rising edge |
| WE | input | Write when high, read when low, sampled with CEN |
| ADDR[3:0] | input | Word address, row 0 nearest the periphery |
| DIN[15:0] | input | Write data, bit j in column j |
| MARGIN | input | Static. High fires the sense amplifiers on a later replica tap, for a larger bitline split |
| DOUT[15:0] | output | Read data, held until the next read, unknown from power-up until the first read |
| VDD, VSS | supply | 1.14 V to 1.26 V, -40 C to 85 C |

CEN, WE, ADDR, DIN and MARGIN must be stable from 1.0 ns before the sampling edge until 1.2 ns after it, the
window that the sequencer's flow is timed with. A stored 0 means node A low and node B high. BL is on the A
side, so reading a 0 discharges BL.

## Access sequence

Each access takes one CLK period. While idle the bitlines and the replica bitline are precharged, the
isolation pair conducts, the sense amplifiers are reset and every wordline is low.

| Event | Read | Write |
|---|---|---|
| R, the rising edge | request sampled with the address held since before R, precharge off, WLEN high | the same, and the write driver on |
| WLEN at the rows | the selected wordline and the replica wordline rise | the selected wordline rises |
| replica trip | SAE high and the wordline off at once, ISO opens after SAE has risen | |
| F, the falling edge | SAE low, ISO closes, precharge on | wordline off, then write driver off, then precharge on |

In margin mode fewer replica cells pull, so the trip, SAE and the wordline's end come later and the split is
larger.

## Blocks

| Block | File | Contents |
|---|---|---|
| brv_bitcell | spice/brv_bitcell.spice | Asymmetric 6T cell |
| brv_bitcell_lv | spice/brv_bitcell_lv.spice | The same sizes in sg13_lv, the specification's leakage reference only |
| brv_bitcell_plain | spice/brv_bitcell_plain.spice | A plain minimum-size sg13_lv 6T cell, the second leakage reference only |
| brv_precharge | spice/brv_precharge.spice | Two precharge PMOS and an equaliser |
| brv_write_driver | spice/brv_write_driver.spice | Gated pull-downs and a cross-coupled pair, released while WDEN is low |
| brv_isolation | spice/brv_isolation.spice | A transmission gate on each bitline |
| brv_sense_amp | spice/brv_sense_amp.spice | StrongARM latch with an output equaliser, NAND SR latch and output buffer |
| brv_column | spice/brv_column.spice | 16 cells, the column periphery and the bitline balance device, drawn by tools/layout_column.py |
| brv_replica | spice/brv_replica.spice | Replica wordline driver and load, replica bitline with a column's load, eight replica cells (five of them off in margin mode), precharge and trip inverter |
| brv_row_decoder | spice/brv_row_decoder.spice | Two 2:4 NAND predecoders, a NOR a row and the replica row's gate |
| brv_wl_driver | spice/brv_wl_driver.spice | Two-stage wordline driver |
| brv_ctrl_driver | spice/brv_ctrl_driver.spice | Input inverters, line buffers, SAE from SENSE_ARM and the trip, the read's wordline end, the SAE-gated ISO and the write-end order |
| brv_macro | spice/brv_macro.spice | Everything above but the sequencer, typed out by tools/macro_netlist.py |
| brv_sequencer | rtl/brv_sequencer.sv | Kit clock gates behind one master gate for PRE_N, WLEN, WDEN and SENSE_ARM, address and write-data registers on the access's own edge |
| brv_macro_model | rtl/brv_macro_model.sv | Real-number model of brv_macro: bitline split, replica trip, sense offset and delays, access time, read failures, standby leakage |

## Use

The tools come with the machine's image: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command
`signoff`, which the project needs. The layout script needs gdstk, which
`requirements.txt` installs. `signoff run` prints a verdict on its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and write and read back the zeros87 pattern at
the typical corner, then pass the tests:

    python3 -m pip install -r requirements.txt && make macro PATTERN=zeros87
    make test

| Target | What it does |
|---|---|
| `make tables` | gm/ID, capacitance, FO4 and mismatch tables of sg13_lv and sg13_hv from ngspice sweeps, into tables/ |
| `make size` | prints the sizes that follow from the tables for the read current, split, offset and fan-out targets |
| `make gates` | synthesizes the sequencer to the kit's cells with Yosys and types the netlist out as SPICE |
| `make gds` | draws the column into build/layout/brv_column.gds |
| `make flow` | runs the sequencer through the stock OpenROAD flow at the slow and fast Liberty corners into build/flow |
| `make layout` | draws the column, runs `signoff run signoff/brv_column.toml` (DRC, LVS, extraction, column_rw) and the project's rule script |
| `make macro PATTERN=name` | writes and reads back tests/cases/name.txt at the typical corner (`CORNER=` for another), with a progress line each minute |
| `make benches` | types out the macro testbenches again from tools/macro_bench.py, and the read path bench from tools/read_path_bench.py |
| `make test` | the unit tests of the measurement code and generators |
| `make signoff` | the whole sign-off run |
| `make crossings` | each block's shortest bench at the crossing corners of benches/crossings.toml, by hand |
| `make sweeps` | leakage against pattern, temperature and supply, the idle macro's standby current, access time and read power against supply and temperature, and the read-failure yield on the model, into doc/sweeps/ (about 200 CPU minutes; `JOBS=` sets the parallel runs, and `python3 tools/sweeps.py PART JOBS` runs one part). The committed records name the commit of their run; the datasheet gives their figures |

Every figure of the specification is judged by `signoff run signoff/brevane.toml`, which runs the benches
below at the corners and mismatch samples of each row.

| Bench | Deck | Figures |
|---|---|---|
| macro_pattern | benches/macro_pattern.sp, CLK high 60 % | bit_errors |
| macro_power | benches/macro_power.sp, checkerboard reads stepping three or four address bits | read_power_uw, energy a read of each supply |
| macro_access | benches/macro_access.sp, CLK high 40 %, a reset in a write | access_ns, split_mv, bit_errors, reset_errors, wl_peak_mv, wl_off_after_sae_ns, bitline_low_mv |
| macro_access_margin | benches/macro_access_margin.sp, the same with MARGIN high | the same |
| macro_idle | benches/macro_idle.sp, CEN high, CLK running and then stopped | idle_running_uw, idle_stopped_na, each supply's share |
| read_path, read_path_skew | benches/read_path.sp (tools/read_path_bench.py), the second through tools/oxide_skew.py | split at SAE of each value and mode, trip and SAE times, lowest bitline, write-end order, read energy by supply |
| replica_load, replica_load_skew | benches/replica_load.sp | the replica cell's current against a real cell's, the replica bitline's load against the column's |
| leakage | benches/leakage.sp | leak_asym_pa, leak_lv_pa, cut_pct |
| snm | benches/snm.sp | read_snm0_mv, read_snm1_mv |
| sense_offset | benches/sense_offset.sp | offset_mv, sae_dout_ps, sa_energy_fj, sa_energy_toggle_fj |
| column_balance | benches/column_balance.sp | c_bl_ff, c_blb_ff, bitline_imbalance_pct |
| snm_skew | tools/oxide_skew.py on benches/snm.sp | read SNM with the oxides at opposite corners |
| cell_write, cell_write_skew | benches/cell_write.sp | write0_ps, write1_ps |
| model | tools/model_bench.py | the model's fitted parameters, access_model_ns, access_transistor_ns, access_error_pct |
| sequencer | tools/logic_benches.py (benches/sequencer_bench.sv in Verilator, benches/sequencer_reset.sv in Icarus) | failures, reset_unknown_outputs |
| flow | tools/flow.py report | route_violations, setup_slack_ns, hold_slack_ns, addr_q_lead_ns, the pins' setup and hold |

column_rw (one drawn column written and read) holds the row of signoff/brv_column.toml. Four benches of
signoff/brevane.toml hold no row, so `signoff run` does not run them; they run by hand with `signoff sim
signoff/brevane.toml NAME`: column_rw (the same bench, for design work), sequencer_cosim (macro_access with
the sequencer's RTL by d_cosim in place of its gates), sequencer_power (the routed sequencer alone, CEN high,
CLK running and stopped) and macro_pattern_skew (the whole macro with the oxides at opposite corners, skipped
in CI for its CPU time and listed in `signoff/pending`).

The design review's findings and the runs that cover them are in doc/design_review.rst, and the design
failures met on the way in doc/failures.rst. The runs at the crossing corners are in doc/crossings.rst.
