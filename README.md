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
        | brv_sequencer (SystemVerilog, d_cosim)      |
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

All figures are from the schematic: no layout is drawn yet, and the limits that name the extracted column
are judged on the schematic until it is (pending `drawn_column`). Each comes from `signoff run
signoff/brevane.toml` in the CI run of commit b1babbf on a clean clone (8 cores), at the corner named,
unless the row says otherwise. Corners are tt, ss_cold, ff_hot, sf_cold and fs_hot; mismatch rows take
30 samples at each corner.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| macro_typical: zeros87 written and read back, errors of 256 | 0 | 0 | tt | met |
| full_pattern: the same at every corner, each write flipping its cell | 0 | 0 | all five | met |
| access_time: CLK edge to valid DOUT at 1.14 V | at most 4 ns | 1.968 ns | ss_cold | met (1.857 ns at tt) |
| access_time_stretch | at most 2.5 ns | 1.968 ns | ss_cold | met |
| bitline_split at SAE, 1.14 V, -40 C | at least 60 mV | 401.8 mV | ss_cold | met |
| sense_offset_sigma, untrimmed | at most 10 mV | 9.437 mV | ff_hot | met (7.02 mV at tt) |
| read_snm_0, mean minus 3 sigma | at least 50 mV | 294.2 mV | fs_hot | met (330.4 mV at tt) |
| read_snm_1, mean minus 3 sigma | at least 50 mV | 181.5 mV | fs_hot | met (230.2 mV at tt) |
| leakage_cut: per-bit standby leakage of zeros87 below an all-sg13_lv cell, 1.26 V, 85 C | at least 40 % | 97.95 % | ff_hot | met |
| leakage_cut_stretch | at least 60 % | 97.95 % | ff_hot | met |
| read_power: continuous reads at 100 MHz, the sequencer not counted | at most 500 uW | 343.6 uW | tt | met |
| model_agreement | at most 10 % | - | - | not built (pending) |
| sequencer_bench, sequencer_reset | 0 | - | - | not built (pending) |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | - | - | not built (pending) |

The project's own rows, run in the same sign-off:

| Row | Limit | Worst figure | At |
|---|---|---|---|
| bitline_balance: C_BL against C_BLB in the read state | at most 2 % | 0.169 % | ss_cold |
| read_snm_0_lvfast, read_snm_1_lvfast: sg13_lv ff, sg13_hv ss | at least 50 mV | 424.3, 95.4 mV | fs_hot |
| read_snm_0_lvslow, read_snm_1_lvslow: sg13_lv ss, sg13_hv ff | at least 50 mV | 207.4, 301.8 mV | fs_hot |
| cell_write_0, cell_write_1: write over the opposite value | at most 1000 ps | 241.9, 535.9 ps | ss_cold |
| cell_write_0_skew_*, cell_write_1_skew_*: the same with the oxides apart | at most 1000 ps | 302.4, 552.6 ps | fs_hot, lv ff and hv ss |

read_power counts the macro's transistors; the sequencer's share comes from the flow's power report, which
is not built yet (pending `sequencer_flow`). At tt the leakage cut is 98.80 % (`signoff sim
signoff/brevane.toml leakage --corner tt` at commit ecef713). The whole macro with the oxides at opposite
corners (bench macro_pattern_skew, run by hand for its CPU time) read back all 256 bits at sf_cold and
fs_hot, each with sg13_lv ff and sg13_hv ss and the other way round, with read power 298.9 to 310.8 uW
(commit 4cd0de9).

### CPU time

CPU minutes of one CI run on 8 cores, against the plan's table. A run's time is read from its files'
times in the sign-off folder, with every core busy.

| Runs | Plan, each | Plan, all | This run, tt | This run, all |
|---|---|---|---|---|
| macro_pattern, 5 corners | 15 | 75 | 10.7 | 52.7 |
| macro_access, 5 corners | 3 | 15 | 3.4 | 17.3 |
| model, 5 corners | 4 | 20 | not built | - |
| snm, 150 samples, and snm_skew, 60 samples | 0.05 | 8 | 0.006 a sample | 1.7 |
| sense_offset, 150 samples | 0.2 | 30 | 0.17 a sample | 24.8 |
| leakage (ff_hot), cell_write, cell_write_skew, column_balance; sequencer and flow not built | | 15 | | 0.4 |
| planted faults (short_pass_gate only so far) | | 20 | | 0.1 |
| Total | | 183, about 25 minutes wall | | 96.9 (the signoff run 96.6), 12.5 minutes wall for the whole .ci/run |

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | Phase clock, 4 periods an access (400 MHz for 100 MHz accesses) |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| CEN | input | Access request, active low, sampled on the CLK rising edge that opens phase 0 |
| WE | input | Write when high, read when low, sampled with CEN |
| ADDR[3:0] | input | Word address, row 0 nearest the periphery |
| DIN[15:0] | input | Write data, bit j in column j |
| MARGIN | input | Static. High fires the sense amplifiers half a phase later, for a larger bitline split |
| DOUT[15:0] | output | Read data, held until the next read, unknown from power-up until the first read |
| VDD, VSS | supply | 1.14 V to 1.26 V, -40 C to 85 C |

A stored 0 means node A low and node B high. BL is on the A side, so reading a 0 discharges BL.

## Access sequence

Each access takes four CLK periods of 2.5 ns. While idle the bitlines are precharged, the isolation pair
conducts, the sense amplifiers are reset and every wordline is low.

| Edge | Time | Read | Write |
|---|---|---|---|
| 0R | 0 | request captured, precharge off, wordline on | request captured, precharge off, wordline on, write driver on |
| 0F | 1.25 ns | SAE high and wordline off, ISO opens after SAE has risen | write continues |
| 1R | 2.5 ns | precharge on | write continues |
| 1F | 3.75 ns | SAE low, ISO closes | write continues |
| 2R | 5.0 ns | precharge | wordline off |
| 2F | 6.25 ns | precharge | write driver off, precharge on |

In margin mode SAE rises at 1R and the later read events move by half a period.

## Blocks

| Block | File | Contents |
|---|---|---|
| brv_bitcell | spice/brv_bitcell.spice | Asymmetric 6T cell |
| brv_bitcell_lv | spice/brv_bitcell_lv.spice | The same sizes in sg13_lv, the leakage reference only |
| brv_precharge | spice/brv_precharge.spice | Two precharge PMOS and an equaliser |
| brv_write_driver | spice/brv_write_driver.spice | Gated pull-downs and a cross-coupled pair, released while WDEN is low |
| brv_isolation | spice/brv_isolation.spice | A transmission gate on each bitline |
| brv_sense_amp | spice/brv_sense_amp.spice | StrongARM latch, NAND SR latch and output buffer |
| brv_column | spice/brv_column.spice | 16 cells, the column periphery, bitline wire and the bitline balance device |
| brv_row_decoder | spice/brv_row_decoder.spice | Two 2:4 NAND predecoders and a NOR a row |
| brv_wl_driver | spice/brv_wl_driver.spice | Two-stage wordline driver |
| brv_ctrl_driver | spice/brv_ctrl_driver.spice | Input inverters, line buffers, the WLEN replica and the SAE-gated ISO |
| brv_macro | spice/brv_macro.spice | Everything above but the sequencer, typed out by tools/macro_netlist.py |
| brv_sequencer | rtl/brv_sequencer.sv | Phase counter, capture registers and output registers |

## Use

The tools come with the machine's image: ngspice 45, Verilator, the IHP SG13G2 kit under `PDK_ROOT`, and the
sign-off command `signoff`, which the project needs. `signoff run` prints a verdict on its last line, and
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
| `make macro PATTERN=name` | writes and reads back tests/cases/name.txt at the typical corner (`CORNER=` for another) |
| `make benches` | types out the macro testbenches again from tools/macro_bench.py |
| `make test` | the unit tests of the measurement code and generators |
| `make signoff` | the whole sign-off run |
| `make layout`, `make sweeps` | not built yet |

Every figure of the specification is judged by `signoff run signoff/brevane.toml`, which runs the benches
below at the corners and mismatch samples of each row.

| Bench | Deck | Figures |
|---|---|---|
| macro_pattern | benches/macro_pattern.sp | bit_errors, read_power_uw |
| macro_access | benches/macro_access.sp | access_ns, split_mv, wl_peak_mv |
| leakage | benches/leakage.sp | leak_asym_pa, leak_lv_pa, cut_pct |
| snm | benches/snm.sp | read_snm0_mv, read_snm1_mv |
| sense_offset | benches/sense_offset.sp | offset_mv |
| column_balance | benches/column_balance.sp | c_bl_ff, c_blb_ff, bitline_imbalance_pct |
| snm_skew | tools/oxide_skew.py on benches/snm.sp | read SNM with the oxides at opposite corners |
| cell_write, cell_write_skew | benches/cell_write.sp | write0_ps, write1_ps |

Three more benches hold no row, so `signoff run` does not run them; they run by hand with `signoff sim
signoff/brevane.toml NAME`: column_rw (one column written and read, for design work), sequencer_cosim (the
sequencer by d_cosim driving the decoder and wordline drivers, for the ADDR_Q lag that the replica
tolerates) and macro_pattern_skew (the whole macro with the oxides at opposite corners, skipped in CI for
its CPU time and listed in `signoff/pending`).

The design review's findings and the runs that cover them are in doc/design_review.rst, and the design
failures met on the way in doc/failures.rst.
