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

RESULTS_TABLE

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

The design review's findings and the runs that cover them are in doc/design_review.rst, and the design
failures met on the way in doc/failures.rst.
